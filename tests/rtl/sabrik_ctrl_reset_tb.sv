// Reset test of sabrik_ctrl: no output may be unknown once reset is applied.
`timescale 1ps / 1ps

module sabrik_ctrl_reset_tb;

  logic        clk_ctl = 1'b0;
  logic        clk_reg = 1'b0;
  logic        rst_n = 1'b1;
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

  bit clocks_on = 1'b0;

  always #5000 if (clocks_on) clk_ctl = ~clk_ctl;
  always #5000 if (clocks_on) clk_reg = ~clk_reg;

  // Outputs ever seen with an x or z bit, one flag each
  bit [9:0] unknown = '0;

  task automatic sample();
    unknown[0]  |= $isunknown(mcode_a);
    unknown[1]  |= $isunknown(mcode_b);
    unknown[2]  |= $isunknown(scode);
    unknown[3]  |= $isunknown(sld);
    unknown[4]  |= $isunknown(park);
    unknown[5]  |= $isunknown(en);
    unknown[6]  |= $isunknown(rdata);
    unknown[7]  |= $isunknown(locked);
    unknown[8]  |= $isunknown(ref_lost);
    unknown[9]  |= $isunknown(cal_fail);
  endtask

  initial begin
    // Asynchronous reset alone, before any clock edge.
    #10_000;
    rst_n = 1'b0;
    #1_000;
    sample();

    // Reset held with the clocks running, every register address read.
    clocks_on = 1'b1;
    for (int i = 0; i < 16; i++) begin
      addr = 4'(i);
      #2_500;
      sample();
    end

    // Released, with the detector toggling: still nothing unknown.
    rst_n = 1'b1;
    for (int i = 0; i < 400; i++) begin
      @(negedge clk_ctl);
      pd_q = (i % 7) < 3;
      guard_q = (i % 5) == 1;
      addr = 4'(i % 5);
      sample();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
