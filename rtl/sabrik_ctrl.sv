// Controller of the read-strobe DLL.
module sabrik_ctrl (
    input  logic        clk_ctl,
    input  logic        clk_reg,
    input  logic        rst_n,
    input  logic        pd_q,
    input  logic        guard_q,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [8:0]  mcode_a,
    output logic [8:0]  mcode_b,
    output logic [8:0]  scode,
    output logic        sld,
    output logic        park,
    output logic        en,
    output logic [15:0] rdata,
    output logic        locked,
    output logic        ref_lost,
    output logic        cal_fail
);

  function automatic logic [8:0] to_gray(input logic [8:0] code);
    to_gray = {code[8:5] ^ (code[8:5] >> 1), code[4:0] ^ (code[4:0] >> 1)};
  endfunction

  // REGISTERS AND WATCHDOG
  logic       enable;
  logic       restart;
  logic       hold_reg;
  logic       override_reg;
  logic [8:0] preset_master;
  logic [8:0] preset_slave;
  logic [9:0] preset_carry;
  logic       ctl_locked;
  logic       ctl_cal_fail;
  logic       lock_lost;
  logic       lost_flip;
  logic [3:0] coarse_a;
  logic [3:0] coarse_b;
  logic [4:0] fine;
  logic [8:0] slave_code;
  logic [4:0] f_up;
  logic [4:0] f_dn;

  regs u_regs (
      .clk          (clk_reg),
      .rst_n        (rst_n),
      .addr         (addr),
      .wdata        (wdata),
      .we           (we),
      .ref_lost     (ref_lost),
      .locked_ctl   (ctl_locked),
      .cal_fail_ctl (ctl_cal_fail),
      .lost_flip_ctl(lost_flip),
      .master_ctl   ({coarse_b, fine}),
      .slave_ctl    (slave_code),
      .carry_ctl    ({f_dn, f_up}),
      .enable       (enable),
      .restart      (restart),
      .hold         (hold_reg),
      .override     (override_reg),
      .preset_master(preset_master),
      .preset_slave (preset_slave),
      .preset_carry (preset_carry),
      .rdata        (rdata)
  );

  ref_watchdog u_ref_watchdog (
      .clk_ctl (clk_ctl),
      .clk_reg (clk_reg),
      .rst_n   (rst_n),
      .ref_lost(ref_lost)
  );

  assign en = enable;

  // CLK_CTL RESET
  // Asserted at once, released two clk_ctl edges later.
  logic ctl_run;
  logic ctl_rst_n;

  assign ctl_run = rst_n && enable && !restart && !ref_lost;

  sync2 u_sync_reset (
      .clk  (clk_ctl),
      .rst_n(ctl_run),
      .d    (1'b1),
      .q    (ctl_rst_n)
  );

  // BIAS SETTLED
  // A reference loss leaves the bias on and this flag set, so the relock
  // skips the wait. The flag is only set by a running sequencer, never at
  // the release of its own reset, which therefore needs no synchroniser.
  logic bias_run;
  logic bias_waited;
  logic bias_settled;

  assign bias_run = rst_n && enable && !restart;

  always_ff @(posedge clk_ctl or negedge bias_run) begin
    if (!bias_run) bias_settled <= 1'b0;
    else if (bias_waited) bias_settled <= 1'b1;
  end

  // CLK_REG TO CLK_CTL
  logic hold_ctl;
  logic override_ctl;

  sync2 #(
      .WIDTH(2)
  ) u_sync_ctrl (
      .clk  (clk_ctl),
      .rst_n(rst_n),
      .d    ({hold_reg, override_reg}),
      .q    ({hold_ctl, override_ctl})
  );

  // SEQUENCER
  logic fsm_sld;
  logic fsm_park;
  logic overridden;

  dll_fsm u_dll_fsm (
      .clk          (clk_ctl),
      .rst_n        (ctl_rst_n),
      .pd_q         (pd_q),
      .guard_q      (guard_q),
      .bias_settled (bias_settled),
      .hold         (hold_ctl),
      .override     (override_ctl),
      .preset_master(preset_master),
      .preset_slave (preset_slave),
      .preset_carry (preset_carry),
      .coarse_a     (coarse_a),
      .coarse_b     (coarse_b),
      .fine         (fine),
      .slave_code   (slave_code),
      .f_up         (f_up),
      .f_dn         (f_dn),
      .sld          (fsm_sld),
      .park         (fsm_park),
      .locked       (ctl_locked),
      .cal_fail     (ctl_cal_fail),
      .overridden   (overridden),
      .lock_lost    (lock_lost),
      .bias_waited  (bias_waited)
  );

  // Loss-of-lock events cross as a toggle that only rst_n clears, so a
  // clk_ctl reset never reads as a loss.
  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) lost_flip <= 1'b0;
    else if (lock_lost) lost_flip <= ~lost_flip;
  end

  // OUTPUTS
  // Override drives the codes straight from the registers as soon as it is
  // written, and until the sequencer has taken the same values over.
  logic use_presets;

  assign use_presets = override_reg || overridden;
  assign mcode_a     = use_presets ? to_gray(preset_master) : to_gray({coarse_a, fine});
  assign mcode_b     = use_presets ? to_gray(preset_master) : to_gray({coarse_b, fine});
  assign scode       = use_presets ? to_gray(preset_slave) : to_gray(slave_code);
  assign sld         = fsm_sld;
  assign park        = fsm_park;
  assign locked      = ctl_locked;
  assign cal_fail    = ctl_cal_fail;

endmodule
