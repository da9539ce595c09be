// Controller netlist brought to lock on a behavioural line, with a VCD over two tracking updates.
`timescale 1ps / 1ps

module controller_power_tb;

  // DUT
  logic        clk_ctl = 1'b0;
  logic        clk_reg = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd_q = 1'b0;
  logic        guard_q = 1'b0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] wdata = 16'h0;
  logic        we = 1'b0;
  logic [8:0]  mcode_a;
  logic [8:0]  mcode_b;
  logic [8:0]  scode;
  logic        sld;
  logic        park;
  logic        en;
  logic [15:0] rdata;
  logic        locked;
  logic        ref_lost;
  logic        cal_fail;

  sabrik_ctrl dut (.*);

  // SETTINGS
  int    period = 1250;          // ref period, ps
  int    reg_period = 10_000;    // clk_reg at 100 MHz
  int    reg_offset = 3_300;     // keeps clk_reg edges off clk_ctl edges
  int    settle_updates = 8;     // tracking updates between locked and the window
  int    window_updates = 2;
  int    lock_limit = 4096;      // clk_ctl cycles
  string vcd_file = "controller_power.vcd";

  // LINE MODEL
  // Typical segment, D(k, f) = F + k tc + R s(f) in ps, on the shape of the
  // controller's own table. The master is two segments on each code.
  real line_fixed = 150.0;
  real line_coarse = 38.0;
  real line_range = 75.0;
  real guard_offset = 22.0;

  function automatic int gray_to_bin(input logic [4:0] gray, input int bits);
    int value;
    value = 0;
    for (int i = bits - 1; i >= 0; i--) value = (value << 1) | ((value & 1) ^ int'(gray[i]));
    return value;
  endfunction

  function automatic real segment_of(input logic [8:0] code);
    int coarse;
    int fine;
    coarse = gray_to_bin({1'b0, code[8:5]}, 4);
    fine   = gray_to_bin(code[4:0], 5);
    return line_fixed + coarse * line_coarse + line_range * (62.0 / (31.0 + fine) - 1.0);
  endfunction

  // A delayed copy of ref sampled at a rising edge of ref, at 50% duty.
  function automatic bit sample(input real delay);
    real turns;
    turns = delay / period;
    return (turns - $floor(turns)) > 0.5;
  endfunction

  // DETECTOR AND RANGE GUARD
  // Both decisions are held from the last ref cycle before clk_ctl rises,
  // which is five ref cycles after the edge that launched the codes.
  always @(posedge clk_ctl) begin
    #(5 * period);
    pd_q    = sample(2.0 * segment_of(mcode_a) + 2.0 * segment_of(mcode_b));
    guard_q = sample(2.0 * segment_of(mcode_a) + guard_offset);
  end

  // CLOCKS
  // Started after the rates are read, so that no edge runs on the defaults.
  task automatic start_clocks();
    fork
      forever begin
        #(4 * period);
        clk_ctl = ~clk_ctl;
      end
      begin
        #(reg_offset);
        forever begin
          #(reg_period / 2);
          clk_reg = ~clk_reg;
        end
      end
    join_none
  endtask

  // RUN
  // enable comes out of reset set, so the loop starts without a register
  // write and the bus stays idle through the window.
  int         cycles;
  int         code_changes;
  int         pd_high;
  logic [8:0] last_code;
  realtime    window_start;

  initial begin
    void'($value$plusargs("ref_period_ps=%d", period));
    void'($value$plusargs("reg_period_ps=%d", reg_period));
    void'($value$plusargs("vcd=%s", vcd_file));
    start_clocks();

    repeat (4) @(posedge clk_reg);
    @(negedge clk_reg);
    rst_n = 1'b1;

    cycles = 0;
    while (locked !== 1'b1 && cycles < lock_limit) begin
      @(posedge clk_ctl);
      cycles++;
    end
    if (locked !== 1'b1) $fatal(1, "no lock within %0d clk_ctl cycles (cal_fail %b)", lock_limit, cal_fail);
    $display("lock_ns = %0.3f", $realtime / 1000.0);
    $display("lock_cycles = %0d", cycles);

    // Updates come every second clk_ctl cycle in lock, so the window is two
    // cycles an update. It opens and closes 400 ps before a rising edge of
    // clk_ctl, where no net of either domain moves.
    repeat (2 * settle_updates) @(posedge clk_ctl);
    #(8 * period - 400);
    window_start = $realtime;
    $dumpfile(vcd_file);
    // Depth 2 takes the ports of every cell, because OpenSTA annotates
    // activity on pins and skips the nets of a flat netlist.
    $dumpvars(2, dut);

    code_changes = 0;
    pd_high      = 0;
    last_code    = mcode_b;
    repeat (2 * window_updates) begin
      @(posedge clk_ctl);
      pd_high += int'(pd_q);
      #(period);
      if (mcode_b !== last_code) code_changes++;
      last_code = mcode_b;
    end
    #(7 * period - 400);
    $dumpflush;

    if (locked !== 1'b1 || park !== 1'b0) $fatal(1, "lock lost or strobe parked in the window");
    $display("window_start_ns = %0.3f", window_start / 1000.0);
    $display("window_ns = %0.3f", ($realtime - window_start) / 1000.0);
    $display("window_updates = %0d", code_changes);
    $display("window_pd_high = %0d", pd_high);
    $display("window_clk_ctl_cycles = %0d", 2 * window_updates);
    $finish;
  end

endmodule
