// Watchdog that flags a lost reference from a clk_ctl toggle seen on clk_reg.
module ref_watchdog (
    input  logic clk_ctl,
    input  logic clk_reg,
    input  logic rst_n,
    output logic ref_lost
);

  localparam int GAP_LIMIT = 6;   // clk_reg cycles without an edge
  localparam int RETURN_EDGES = 4;

  // TOGGLE ON CLK_CTL
  // Only rst_n resets the toggle. ref_lost holds the rest of the clk_ctl
  // domain in reset, and the toggle must keep running to release it.
  logic half;
  logic beat;

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      half <= 1'b0;
      beat <= 1'b0;
    end else begin
      half <= ~half;
      if (half) beat <= ~beat;
    end
  end

  // EDGE DETECT ON CLK_REG
  logic beat_sync;
  logic beat_last;
  logic edge_seen;

  sync2 u_sync_beat (
      .clk  (clk_reg),
      .rst_n(rst_n),
      .d    (beat),
      .q    (beat_sync)
  );

  always_ff @(posedge clk_reg or negedge rst_n) begin
    if (!rst_n) beat_last <= 1'b0;
    else beat_last <= beat_sync;
  end

  assign edge_seen = beat_sync ^ beat_last;

  // LOSS AND RETURN
  logic [2:0] gap;
  logic [2:0] edges;
  logic       gap_full;
  logic       clk_loss;  // runs only while the reference is lost or a gap runs out

  assign gap_full = (gap == 3'(GAP_LIMIT - 1));

  always_ff @(posedge clk_reg or negedge rst_n) begin
    if (!rst_n) gap <= '0;
    else if (edge_seen || gap_full) gap <= '0;
    else gap <= gap + 3'd1;
  end

  clock_gate u_gate_loss (
      .clk   (clk_reg),
      .rst_n (rst_n),
      .enable((edge_seen && ref_lost) || (!edge_seen && gap_full)),
      .gated (clk_loss)
  );

  always_ff @(posedge clk_loss or negedge rst_n) begin
    if (!rst_n) begin
      edges    <= '0;
      ref_lost <= 1'b0;
    end else if (edge_seen) begin
      if (ref_lost) begin
        if (edges == 3'(RETURN_EDGES - 1)) begin
          ref_lost <= 1'b0;
          edges    <= '0;
        end else begin
          edges <= edges + 3'd1;
        end
      end
    end else if (gap_full) begin
      // A return that stalls again must count its edges afresh.
      edges    <= '0;
      ref_lost <= 1'b1;
    end
  end

endmodule
