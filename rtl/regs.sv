// Register block on clk_reg, with the read path from the clk_ctl domain.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] wdata,           // the top bits are reserved
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        we,
    input  logic        ref_lost,
    input  logic        locked_ctl,      // clk_ctl domain from here down
    input  logic        cal_fail_ctl,
    input  logic        lost_flip_ctl,
    input  logic [8:0]  master_ctl,
    input  logic [8:0]  slave_ctl,
    input  logic [9:0]  carry_ctl,
    output logic        enable,
    output logic        restart,
    output logic        hold,
    output logic        override,
    output logic [8:0]  preset_master,
    output logic [8:0]  preset_slave,
    output logic [9:0]  preset_carry,
    output logic [15:0] rdata
);

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] MCODE = 4'h2;
  localparam logic [3:0] SCODE = 4'h3;
  localparam logic [3:0] CARRY = 4'h4;

  // STATUS FROM CLK_CTL
  logic locked;
  logic cal_fail;
  logic lost_sync;
  logic lost_last;
  logic lol;

  sync2 #(
      .WIDTH(3)
  ) u_sync_status (
      .clk  (clk),
      .rst_n(rst_n),
      .d    ({locked_ctl, cal_fail_ctl, lost_flip_ctl}),
      .q    ({locked, cal_fail, lost_sync})
  );

  // LIVE CODES
  // Bits are synchronised one by one and taken only when two successive
  // samples agree, so a read never returns a code torn by an update.
  logic [27:0] live_sync;
  logic [27:0] live_last;
  logic [27:0] live;
  logic [8:0]  live_master;
  logic [8:0]  live_slave;
  logic [9:0]  live_carry;

  assign {live_carry, live_slave, live_master} = live;

  sync2 #(
      .WIDTH(28),
      .RESET_VALUE({5'd10, 5'd10, 4'd0, 5'd31, 4'd0, 5'd31})
  ) u_sync_live (
      .clk  (clk),
      .rst_n(rst_n),
      .d    ({carry_ctl, slave_ctl, master_ctl}),
      .q    (live_sync)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live_last <= {5'd10, 5'd10, 4'd0, 5'd31, 4'd0, 5'd31};
      live      <= {5'd10, 5'd10, 4'd0, 5'd31, 4'd0, 5'd31};
    end else begin
      live_last <= live_sync;
      if (live_sync == live_last) live <= live_sync;
    end
  end

  // WRITES
  logic [1:0] restart_count;
  logic       write_ctrl;

  assign write_ctrl = we && (addr == CTRL);
  assign restart    = (restart_count != 2'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;
      restart_count <= '0;
      hold          <= 1'b0;
      override      <= 1'b0;
      preset_master <= {4'd0, 5'd31};
      preset_slave  <= {4'd0, 5'd31};
      preset_carry  <= {5'd10, 5'd10};
      lost_last     <= 1'b0;
      lol           <= 1'b0;
    end else begin
      // Restart holds the clk_ctl domain in reset for three clk_reg cycles.
      if (write_ctrl && wdata[1]) restart_count <= 2'd3;
      else if (restart) restart_count <= restart_count - 2'd1;

      if (write_ctrl) begin
        enable   <= wdata[0];
        hold     <= wdata[2];
        override <= wdata[3];
      end

      // Override starts from the live codes, so setting it moves nothing.
      if (write_ctrl && wdata[3] && !override) begin
        preset_master <= live_master;
        preset_slave  <= live_slave;
        preset_carry  <= live_carry;
      end else if (we) begin
        if (addr == MCODE) preset_master <= wdata[8:0];
        if (addr == SCODE) preset_slave <= wdata[8:0];
        if (addr == CARRY && override) preset_carry <= wdata[9:0];
      end

      lost_last <= lost_sync;
      if (lost_sync != lost_last) lol <= 1'b1;
      else if (we && addr == STATUS && wdata[3]) lol <= 1'b0;
    end
  end

  // READS
  always_comb begin
    case (addr)
      CTRL:    rdata = {12'd0, override, hold, restart, enable};
      STATUS:  rdata = {12'd0, lol, cal_fail, ref_lost, locked};
      MCODE:   rdata = {7'd0, override ? preset_master : live_master};
      SCODE:   rdata = {7'd0, override ? preset_slave : live_slave};
      CARRY:   rdata = {6'd0, override ? preset_carry : live_carry};
      default: rdata = 16'd0;
    endcase
  end

endmodule
