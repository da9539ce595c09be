// Controller with one input and one output vector, for ngspice d_cosim.
module sabrik_ctrl_cosim (
    // a [clk_ctl clk_reg rst_n pd_q guard_q we addr3..0 wdata15..0] [mcode_a8..0 mcode_b8..0 scode8..0 sld park locked ref_lost cal_fail] model
    input  logic [25:0] d_in,
    output logic [31:0] d_out
);

  // The d_cosim shim shifts a plain int, so a vector can hold at most 32
  // bits. The bias enable and the read bus are left out for that reason.
  /* verilator lint_off UNUSEDSIGNAL */
  logic        en;
  logic [15:0] rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  sabrik_ctrl u_ctrl (
      .clk_ctl (d_in[25]),
      .clk_reg (d_in[24]),
      .rst_n   (d_in[23]),
      .pd_q    (d_in[22]),
      .guard_q (d_in[21]),
      .we      (d_in[20]),
      .addr    (d_in[19:16]),
      .wdata   (d_in[15:0]),
      .mcode_a (d_out[31:23]),
      .mcode_b (d_out[22:14]),
      .scode   (d_out[13:5]),
      .sld     (d_out[4]),
      .park    (d_out[3]),
      .locked  (d_out[2]),
      .ref_lost(d_out[1]),
      .cal_fail(d_out[0]),
      .en      (en),
      .rdata   (rdata)
  );

endmodule
