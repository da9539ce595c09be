// Lock and loss-of-lock detection from the fine code's update directions.
module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic clear,      // restart the history, drop lock
    input  logic update,     // a tracking update this cycle
    input  logic down,       // its direction, 1 = more delay
    input  logic carry,      // the update was a coarse carry
    input  logic saturated,  // coarse code at 0 or 15 and asked to go further
    output logic lock,
    output logic lost        // one-cycle pulse at a loss of lock
);

  localparam int WINDOW = 8;
  localparam int REVERSALS = 4;
  localparam int RUN_LIMIT = 8;

  // DIRECTION HISTORY
  logic [WINDOW-2:0] history;  // the window's older updates
  logic [WINDOW-2:0] filled;
  logic [WINDOW-1:0] history_next;
  logic [WINDOW-1:0] filled_next;
  logic [3:0] reversals;

  assign history_next = {history, down};
  assign filled_next  = {filled, 1'b1};

  always_comb begin
    reversals = '0;
    for (int i = 0; i < WINDOW - 1; i++)
      if (filled_next[i+1] && (history_next[i] != history_next[i+1])) reversals = reversals + 4'd1;
  end

  // RUN IN ONE DIRECTION
  logic [3:0] run;
  logic run_out;

  assign run_out = update && !carry && filled[0] && (history[0] == down) && (run == 4'(RUN_LIMIT - 1));

  // HISTORY CLOCK
  logic clk_history;

  clock_gate u_gate_history (
      .clk   (clk),
      .rst_n (rst_n),
      .enable(update || clear),
      .gated (clk_history)
  );

  always_ff @(posedge clk_history or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      run     <= '0;
      lock    <= 1'b0;
    end else begin
      if (clear) begin
        history <= '0;
        run     <= '0;
        lock    <= 1'b0;
      end else if (update) begin
        history <= history_next[WINDOW-2:0];

        if (carry) run <= '0;
        else if (filled[0] && history[0] == down) run <= (run == 4'd15) ? run : run + 4'd1;
        else run <= 4'd1;

        if (saturated || run_out) lock <= 1'b0;
        else if (reversals >= 4'(REVERSALS)) lock <= 1'b1;
      end
    end
  end

  // WINDOW FILL
  // The fill mask is full after the first window in tracking and then holds.
  logic clk_filled;

  clock_gate u_gate_filled (
      .clk   (clk),
      .rst_n (rst_n),
      .enable((clear && (filled != '0)) || (update && (filled != '1))),
      .gated (clk_filled)
  );

  always_ff @(posedge clk_filled or negedge rst_n) begin
    if (!rst_n) filled <= '0;
    else if (clear) filled <= '0;
    else if (update) filled <= filled_next[WINDOW-2:0];
  end

  // LOSS PULSE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lost <= 1'b0;
    else lost <= !clear && update && (saturated || run_out) && lock;
  end

endmodule
