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
  logic [27:0] live;
  logic [8:0]  live_master;
  logic [8:0]  live_slave;
  logic [9:0]  live_carry;
  logic [9:0]  fine_sync;    // both fine codes, which move at every update
  logic [9:0]  fine_last;
  logic [9:0]  fine_live;
  logic [17:0] steady_sync;  // coarse codes and carries
  logic [17:0] steady_last;
  logic [17:0] steady_live;
  logic        agree;

  assign {steady_sync[17:8], steady_sync[7:4], fine_sync[9:5], steady_sync[3:0], fine_sync[4:0]} = live_sync;
  assign live = {steady_live[17:8], steady_live[7:4], fine_live[9:5], steady_live[3:0], fine_live[4:0]};
  assign {live_carry, live_slave, live_master} = live;
  assign agree = (fine_sync == fine_last) && (steady_sync == steady_last);

  sync2 #(
      .WIDTH(28),
      .RESET_VALUE({5'd10, 5'd10, 4'd0, 5'd31, 4'd0, 5'd31})
  ) u_sync_live (
      .clk  (clk),
      .rst_n(rst_n),
      .d    ({carry_ctl, slave_ctl, master_ctl}),
      .q    (live_sync)
  );

  // The fine codes move at every update, which comes every other clk_ctl
  // cycle in lock, so each stage is clocked only for a sample that changes it.
  logic clk_fine_last;
  logic clk_fine_live;

  clock_gate u_gate_fine_last (
      .clk   (clk),
      .rst_n (rst_n),
      .enable(fine_sync != fine_last),
      .gated (clk_fine_last)
  );

  clock_gate u_gate_fine_live (
      .clk   (clk),
      .rst_n (rst_n),
      .enable(agree && (fine_sync != fine_live)),
      .gated (clk_fine_live)
  );

  always_ff @(posedge clk_fine_last or negedge rst_n) begin
    if (!rst_n) fine_last <= {5'd31, 5'd31};
    else fine_last <= fine_sync;
  end

  always_ff @(posedge clk_fine_live or negedge rst_n) begin
    if (!rst_n) fine_live <= {5'd31, 5'd31};
    else if (agree) fine_live <= fine_sync;
  end

  // The coarse codes and carries move only at a carry or a walk, so their
  // stages after the synchroniser are clocked only while a new value passes.
  // The synchroniser stays on clk, because its first stage samples the
  // clk_ctl codes at any time and must feed nothing but the second.
  logic steady_moving;
  logic clk_steady;

  assign steady_moving = (steady_sync != steady_last) || (steady_live != steady_last);

  clock_gate u_gate_steady (
      .clk   (clk),
      .rst_n (rst_n),
      .enable(steady_moving),
      .gated (clk_steady)
  );

  always_ff @(posedge clk_steady or negedge rst_n) begin
    if (!rst_n) begin
      steady_last <= {5'd10, 5'd10, 8'd0};
      steady_live <= {5'd10, 5'd10, 8'd0};
    end else begin
      steady_last <= steady_sync;
      if (agree) steady_live <= steady_sync;
    end
  end

  // WRITES
  logic [1:0] restart_count;
  logic       write_ctrl;
  logic       clk_write;  // runs only for a bus write or a restart count

  assign write_ctrl = we && (addr == CTRL);
  assign restart    = (restart_count != 2'd0);

  clock_gate u_gate_write (
      .clk   (clk),
      .rst_n (rst_n),
      .enable(we || restart),
      .gated (clk_write)
  );

  always_ff @(posedge clk_write or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;
      restart_count <= '0;
      hold          <= 1'b0;
      override      <= 1'b0;
      preset_master <= {4'd0, 5'd31};
      preset_slave  <= {4'd0, 5'd31};
      preset_carry  <= {5'd10, 5'd10};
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
    end
  end

  // LOSS OF LOCK
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost_last <= 1'b0;
      lol       <= 1'b0;
    end else begin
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
