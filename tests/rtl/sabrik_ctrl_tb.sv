// Self-checking testbench of sabrik_ctrl around a behavioural delay line.
`timescale 1ps / 1ps

module sabrik_ctrl_tb;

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

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] MCODE = 4'h2;
  localparam logic [3:0] SCODE = 4'h3;
  localparam logic [3:0] CARRY = 4'h4;

  int failures = 0;
  int cases_run = 0;
  string case_name = "";

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("check failed [%s] at %0t ps: %s", case_name, $time, what);
    end
  endtask

  // LINE MODEL
  // A segment delays by D(k, f) = F + k tc + R s(f). The master is two
  // segments on mcode_a and two on mcode_b.
  real line_fixed = 150.0;
  real line_coarse = 38.0;
  real line_range = 75.0;
  int  period = 1250;         // reference period, ps
  real duty = 0.5;            // high time of ref over its period
  real guard_offset = 22.0;   // extra delay on the guard's D path, ps

  // While the fine lines' bias settles after power-up every segment is
  // longer by an excess that decays from settle_start with settle_tau.
  real settle_start = 0.0;    // ps at the release of reset
  real settle_tau = 150_000.0;
  real settle_excess = 0.0;
  realtime released_at = 0;

  function automatic real s_of(input int fine);
    return 62.0 / (31.0 + fine) - 1.0;
  endfunction

  function automatic real segment(input int coarse, input int fine);
    return line_fixed + settle_excess + coarse * line_coarse + line_range * s_of(fine);
  endfunction

  function automatic int gray_to_bin(input logic [4:0] gray, input int bits);
    int value;
    value = 0;
    for (int i = bits - 1; i >= 0; i--) value = (value << 1) | ((value & 1) ^ int'(gray[i]));
    return value;
  endfunction

  function automatic int coarse_of(input logic [8:0] code);
    return gray_to_bin({1'b0, code[8:5]}, 4);
  endfunction

  function automatic int fine_of(input logic [8:0] code);
    return gray_to_bin(code[4:0], 5);
  endfunction

  function automatic real segment_of(input logic [8:0] code);
    return segment(coarse_of(code), fine_of(code));
  endfunction

  function automatic real master_delay();
    return 2.0 * segment_of(mcode_a) + 2.0 * segment_of(mcode_b);
  endfunction

  function automatic logic [8:0] gray_of(input int coarse, input int fine);
    logic [3:0] k;
    logic [4:0] f;
    k = 4'(coarse);
    f = 5'(fine);
    return {k ^ (k >> 1), f ^ (f >> 1)};
  endfunction

  // Highest coarse code whose master delay at f = 31 is within one period.
  function automatic int expected_coarse();
    int best;
    best = -1;
    for (int k = 0; k < 16; k++) if (4.0 * segment(k, 31) <= period) best = k;
    return best;
  endfunction

  function automatic real largest_fine_step();
    return line_range * (s_of(0) - s_of(1));
  endfunction

  // DETECTOR AND RANGE GUARD
  // Both sample a copy of ref, delayed by the line, at a rising edge of ref,
  // so each decision is periodic in its delay and depends on the duty cycle.
  // The detector sees the master, the guard m2 (seg0 and seg1 on mcode_a).
  // A 1 from the detector asks for more delay.
  int  pd_mode = 0;     // 0 line, 1 stuck low, 2 stuck high
  int  guard_mode = 0;  // 0 line, 1 stuck low
  int  guard_forced_high = 0;  // the first reads of the window forced high
  bit  force_confirm_low = 1'b0;
  bit  forced = 1'b0;
  int  last_coarse = 0;
  bit  coarse_fell = 1'b0;
  bit  acquiring = 1'b0;

  function automatic bit sample(input real delay);
    real turns;
    real phase;
    turns = delay / period;
    phase = turns - $floor(turns);
    return (phase > 1.0 - duty) || (phase < 1.0e-9);
  endfunction

  function automatic real midpoint_delay();
    return 2.0 * segment_of(mcode_a) + guard_offset;
  endfunction

  // The decisions are held from the last reference cycle before clk_ctl
  // rises. Forced reads are counted by the sequencer's own guard counter, so
  // they land on exactly the reads asked for.
  always @(posedge clk_ctl) begin
    #(5 * period);
    settle_excess = settle_start * $exp(-($realtime - released_at) / settle_tau);
    if (pd_mode == 1) pd_q = 1'b0;
    else if (pd_mode == 2) pd_q = 1'b1;
    else pd_q = sample(master_delay());
    if (force_confirm_low && !forced && acquiring && coarse_fell) begin
      pd_q   = 1'b0;
      forced = 1'b1;
    end
    guard_q = (guard_mode == 0) ? sample(midpoint_delay()) : 1'b0;
    if (dut.u_dll_fsm.state == dut.u_dll_fsm.GUARD && int'(dut.u_dll_fsm.guard_count) < guard_forced_high)
      guard_q = 1'b1;
  end

  // CLOCKS
  // clk_ctl is ref / 8; it stops at its present level while ref_running is low.
  bit ref_running = 1'b1;
  int reg_half = 5000;
  int reg_shift = 0;

  initial forever begin
    #(4 * period);
    if (ref_running) clk_ctl = ~clk_ctl;
  end

  int   reg_delay;
  logic beat_early = 1'b0;  // watchdog toggle 20 ps before each clk_reg edge

  initial forever begin
    reg_delay = reg_half + reg_shift;
    reg_shift = 0;
    #(reg_delay - 20);
    beat_early = dut.u_ref_watchdog.beat;
    #20;
    clk_reg = ~clk_reg;
  end

  // METASTABILITY
  // A clk_reg edge that lands within 20 ps after the watchdog's toggle
  // changed leaves the first synchroniser flop at a random level.
  int seed = 1;
  int metastable_samples = 0;

  always @(posedge clk_reg) begin
    #1;
    if (dut.u_ref_watchdog.beat !== beat_early) begin
      dut.u_ref_watchdog.u_sync_beat.meta = 1'($random(seed));
      metastable_samples++;
    end
  end

  // MONITORS
  realtime sld_rise = 0;
  realtime sld_fall = 0;
  realtime park_fall = 0;
  realtime park_rise = 0;
  int      sld_pulses = 0;
  int      ref_lost_events = 0;
  int      lol_events = 0;

  always @(posedge sld) sld_rise = $realtime;

  always @(negedge sld) begin
    if (sld_rise > sld_fall) begin
      sld_fall = $realtime;
      sld_pulses++;
      check(sld_fall - sld_rise >= 2 * 8 * period - 1, "sld pulse shorter than two clk_ctl cycles");
    end
  end

  always @(scode) if (sld === 1'b1) check(1'b0, "scode changed while sld was high");

  always @(posedge park) park_rise = $realtime;

  always @(negedge park) begin
    park_fall = $realtime;
    check(sld === 1'b0 && sld_fall > sld_rise && sld_fall > park_rise && sld_fall < park_fall,
          "park fell without a completed sld pulse since it rose");
  end

  always @(posedge locked) begin
    check(park === 1'b0, "locked rose while parked");
    check($realtime - park_fall >= 2 * 8 * period - 1, "locked rose within two clk_ctl cycles of park falling");
  end

  always @(posedge ref_lost) ref_lost_events++;

  realtime ref_back_at = 0;
  int      en_falls = 0;

  always @(negedge ref_lost) ref_back_at = $realtime;
  always @(negedge en) en_falls++;
  always @(negedge locked) if (rst_n && !ref_lost && !park) lol_events++;

  // Acquisition record: the coarse code at which the fine search starts, and
  // any upward coarse step after the first downward one.
  int      search_coarse = -1;
  int      acquisition_up_after_down = 0;
  realtime first_step = -1;        // first code change of the acquisition
  realtime first_guard_read = -1;  // first clk_ctl edge that reads guard_q
  int      guard_reads = 0;
  int      guard_high_reads = 0;
  int      guard_low_reads = 0;
  realtime guard_low_at = -1;      // clk_ctl edge of the low read

  always @(posedge clk_ctl)
    if (acquiring && dut.u_dll_fsm.state == dut.u_dll_fsm.GUARD && dut.ctl_rst_n && !dut.hold_ctl) begin
      if (first_guard_read < 0) first_guard_read = $realtime;
      guard_reads++;
      if (guard_q) guard_high_reads++;
      else begin
        guard_low_reads++;
        guard_low_at = $realtime;
      end
    end

  always @(negedge clk_ctl) begin
    if (acquiring && first_step < 0 && mcode_b != gray_of(0, 31)) first_step = $realtime;
    if (acquiring) begin
      if (fine_of(mcode_b) != 31) begin
        acquiring     = 1'b0;
        search_coarse = coarse_of(mcode_b);
      end else begin
        if (coarse_of(mcode_b) > last_coarse && coarse_fell) acquisition_up_after_down++;
        if (coarse_of(mcode_b) < last_coarse) coarse_fell = 1'b1;
      end
    end
    last_coarse = coarse_of(mcode_b);
  end

  // Tracking record: every code change after release is one fine step or a
  // carry, and each carry moves the segment delay by little.
  bit  tracking = 1'b0;
  int  carries_up = 0;
  int  carries_down = 0;
  real worst_carry = 0.0;
  int  jumps = 0;
  logic [8:0] previous_code = '0;
  int  k0, f0, k1, f1;
  real change;

  always @(negedge clk_ctl) begin
    if (tracking && mcode_b != previous_code) begin
      k0 = coarse_of(previous_code);
      f0 = fine_of(previous_code);
      k1 = coarse_of(mcode_b);
      f1 = fine_of(mcode_b);
      change = segment(k1, f1) - segment(k0, f0);
      if (k1 == k0 + 1 && f0 == 0) carries_up++;
      else if (k1 == k0 - 1 && f0 == 31) carries_down++;
      else if (!(k1 == k0 && (f1 == f0 + 1 || f1 == f0 - 1))) jumps++;
      if (k1 != k0 && (change > worst_carry || -change > worst_carry))
        worst_carry = (change > 0.0) ? change : -change;
      check(mcode_a == mcode_b, "mcode_a differs from mcode_b in tracking");
    end
    previous_code = mcode_b;
  end

  // BUS
  task automatic reg_write(input logic [3:0] where, input logic [15:0] value);
    @(negedge clk_reg);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(negedge clk_reg);
    we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] where, output logic [15:0] value);
    @(negedge clk_reg);
    addr = where;
    #1;
    value = rdata;
  endtask

  // SEQUENCES
  localparam int BIAS_WAIT_MIN = 52;  // clk_ctl cycles, twice the worst bias start-up at 100 MHz
  localparam int GUARD_READS = 48;    // high reads in a row that refuse a line
  localparam int SETTLE_MIN = 16;     // clk_ctl cycles from a low read after high ones to acquisition
  localparam int RELOCK_GUARD = 4;    // clk_ctl cycles, reset release and the first read
  task automatic set_line(input real fixed, input real coarse, input real range, input int ref_period);
    line_fixed  = fixed;
    line_coarse = coarse;
    line_range  = range;
    period      = ref_period;
  endtask

  task automatic start_case(input string name);
    case_name = name;
    cases_run++;
    tracking  = 1'b0;
    pd_mode   = 0;
    guard_mode  = 0;
    guard_forced_high = 0;
    settle_start  = 0.0;
    settle_excess = 0.0;
    duty      = 0.5;
    force_confirm_low = 1'b0;
    forced    = 1'b0;
  endtask

  // Starts the acquisition record once the codes are back at their reset value.
  task automatic arm_acquisition();
    while (mcode_b != gray_of(0, 31)) @(mcode_b);
    #1;
    last_coarse   = 0;
    coarse_fell   = 1'b0;
    forced        = 1'b0;
    search_coarse = -1;
    first_step    = -1;
    first_guard_read = -1;
    guard_reads      = 0;
    guard_high_reads = 0;
    guard_low_reads  = 0;
    guard_low_at     = -1;
    acquisition_up_after_down = 0;
    acquiring     = 1'b1;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    we    = 1'b0;
    addr  = CTRL;
    wdata = '0;
    repeat (3) @(posedge clk_ctl);
    repeat (2) @(posedge clk_reg);
    arm_acquisition();
    rst_n = 1'b1;
    released_at = $realtime;
  endtask

  real bias_wait_cycles = 1.0e9;  // fewest clk_ctl cycles from reset release to a guard read
  real relock_guard_cycles = 0.0;  // most clk_ctl cycles from the reference's return to a guard read

  task automatic check_bias_wait();
    check(cycles_to_guard(released_at) >= BIAS_WAIT_MIN, "the guard was read inside the bias wait");
    if (cycles_to_guard(released_at) < bias_wait_cycles) bias_wait_cycles = cycles_to_guard(released_at);
  endtask

  task automatic check_relock_guard();
    check(cycles_to_guard(ref_back_at) >= 0 && cycles_to_guard(ref_back_at) <= RELOCK_GUARD,
          $sformatf("guard read %0.1f clk_ctl cycles after ref_lost fell", cycles_to_guard(ref_back_at)));
    if (cycles_to_guard(ref_back_at) > relock_guard_cycles) relock_guard_cycles = cycles_to_guard(ref_back_at);
  endtask

  // After high guard reads the codes stay at the minimum for the settling
  // time. The first step comes one edge after it and is seen half a cycle
  // later, at the falling edge.
  task automatic check_settle_time();
    real cycles;
    cycles = (first_step - guard_low_at) / (8.0 * period);
    check(guard_low_at >= 0 && first_step > guard_low_at && cycles > SETTLE_MIN + 1.0,
          $sformatf("acquisition began %0.1f clk_ctl cycles after the low guard read", cycles));
  endtask

  // clk_ctl cycles from a release to the first guard read
  function automatic real cycles_to_guard(input realtime from);
    return (first_guard_read < 0) ? -1.0 : (first_guard_read - from) / (8.0 * period);
  endfunction

  // Waits up to a number of reference cycles for locked, returns the cycles.
  task automatic wait_locked(input int limit, output int cycles);
    realtime start;
    start  = $realtime;
    while (locked !== 1'b1 && $realtime - start < limit * period) @(posedge locked or posedge clk_ctl);
    cycles = (locked === 1'b1) ? int'(($realtime - start) / period) : -1;
  endtask

  // In lock the master is within one step of a period, the slave has the
  // master's code, and the learned carries are near their ideal.
  task automatic check_lock(input int lock_cycles, input string label);
    $display("lock_cycles.%s = %0d", label, lock_cycles);
    check_lock_point(lock_cycles);
  endtask

  task automatic check_lock_point(input int lock_cycles);
    real error;
    real slave_error;
    real delta;
    int  ideal_up;
    int  ideal_down;
    logic [15:0] carry;
    check(lock_cycles >= 0 && lock_cycles <= 1024, "no lock within 1,024 cycles");
    if (lock_cycles < 0) return;
    check(search_coarse == expected_coarse(), $sformatf("fine search began at coarse %0d, expected %0d",
                                                        search_coarse, expected_coarse()));
    check(acquisition_up_after_down == 0, "acquisition stepped up after stepping down");
    repeat (4) @(negedge clk_ctl);
    error = master_delay() - period;
    check(error <= 4.0 * largest_fine_step() && -error <= 4.0 * largest_fine_step(),
          $sformatf("master delay %0.1f ps off one period", error));
    slave_error = segment_of(scode) - period / 4.0;
    check(slave_error <= largest_fine_step() && -slave_error <= largest_fine_step(),
          $sformatf("slave delay %0.1f ps off a quarter period", slave_error));
    check(coarse_of(scode) == coarse_of(mcode_b) && (fine_of(scode) - fine_of(mcode_b)) <= 1 &&
          (fine_of(mcode_b) - fine_of(scode)) <= 1, "slave code is not the master's");
    check(park === 1'b0 && cal_fail === 1'b0 && ref_lost === 1'b0, "lock with park, cal_fail or ref_lost");
    delta = line_coarse / line_range;
    ideal_up   = int'($floor(62.0 / (2.0 - delta) - 31.0 + 0.5));
    ideal_down = int'($floor(62.0 / (1.0 + delta) - 31.0 + 0.5));
    reg_read(CARRY, carry);
    check(int'(carry[4:0]) - ideal_up <= 2 && ideal_up - int'(carry[4:0]) <= 2,
          $sformatf("f_up %0d, ideal %0d", carry[4:0], ideal_up));
    check(int'(carry[9:5]) - ideal_down <= 2 && ideal_down - int'(carry[9:5]) <= 2,
          $sformatf("f_dn %0d, ideal %0d", carry[9:5], ideal_down));
  endtask

  task automatic lock_case(input string label, input real fixed, input real coarse, input real range,
                           input int ref_period);
    int cycles;
    start_case({"lock_", label});
    set_line(fixed, coarse, range, ref_period);
    reset_dut();
    wait_locked(1100, cycles);
    check_bias_wait();
    check_lock(cycles, label);
  endtask

  // CASES
  task automatic case_locks();
    lock_case("tt_800", 150.0, 38.0, 75.0, 1250);
    lock_case("tt_533", 150.0, 38.0, 75.0, 1875);
    lock_case("slow_800", 200.0, 60.0, 85.0, 1250);
    lock_case("slow_533", 200.0, 60.0, 85.0, 1875);
    lock_case("fast_800", 110.0, 27.0, 66.0, 1250);
    lock_case("fast_533", 110.0, 27.0, 66.0, 1875);
    // The high-to-low change is found at the top coarse code itself.
    lock_case("top_code", 110.0, 27.0, 66.0, 2000);
  endtask

  task automatic case_calibration_fails();
    int cycles;
    int pulses;
    start_case("cal_fail_short_line");
    set_line(60.0, 10.0, 20.0, 1875);
    reset_dut();
    pulses = sld_pulses;
    wait_locked(1100, cycles);
    check(cycles < 0, "locked with a line that cannot reach half a period");
    check(cal_fail === 1'b1 && park === 1'b1 && sld_pulses == pulses, "cal_fail not set, or the strobe released");
    check(coarse_of(mcode_b) == 15, "cal_fail before coarse code 15 was tried");

    start_case("cal_fail_stuck_high");
    set_line(150.0, 38.0, 75.0, 1250);
    pd_mode = 2;
    reset_dut();
    wait_locked(1100, cycles);
    check(cycles < 0 && cal_fail === 1'b1 && park === 1'b1, "cal_fail not set with the detector stuck high");
    pd_mode = 0;
  endtask

  task automatic case_forced_confirm();
    int cycles;
    start_case("forced_low_at_confirm");
    set_line(150.0, 38.0, 75.0, 1250);
    force_confirm_low = 1'b1;
    reset_dut();
    wait_locked(1100, cycles);
    force_confirm_low = 1'b0;
    check(forced, "the confirm sample was never forced");
    $display("lock_cycles.forced_confirm = %0d", cycles);
    check(cycles >= 0 && cycles <= 1024, "no lock within 1,024 cycles after a low confirm sample");
    check(search_coarse == expected_coarse() - 1, "a low confirm sample did not lower the coarse code once more");
    check(acquisition_up_after_down == 0, "acquisition stepped up after stepping down");
    repeat (4) @(negedge clk_ctl);
    check(master_delay() - period <= 4.0 * largest_fine_step() &&
          period - master_delay() <= 4.0 * largest_fine_step(), "lock point off after a low confirm sample");
  endtask

  // Lock pair at k = 0 with R too small for seg0..1 one coarse code up, so
  // neither learning step is reachable. The loop locks on the default carries.
  task automatic case_carry_unreachable();
    int cycles;
    real error;
    logic [15:0] carry;
    start_case("carry_unreachable_k0");
    set_line(452.75, 38.0, 60.0, 1875);
    check(4.0 * (line_fixed + line_coarse) > period && 4.0 * line_fixed < period,
          "the line does not put the lock pair at k = 0");
    check(4.0 * line_fixed + 2.0 * line_coarse > period, "the step up is within fine range");
    reset_dut();
    wait_locked(1100, cycles);
    $display("lock_cycles.carry_unreachable_k0 = %0d", cycles);
    check(cycles >= 0 && cycles <= 1024, "no lock within 1,024 cycles with neither learning step in range");
    check(cal_fail === 1'b0 && park === 1'b0, "cal_fail set, or the strobe parked, with neither step in range");
    check(search_coarse == 0 && expected_coarse() == 0, $sformatf("fine search began at coarse %0d", search_coarse));
    repeat (4) @(negedge clk_ctl);
    error = master_delay() - period;
    check(error <= 4.0 * largest_fine_step() && -error <= 4.0 * largest_fine_step(),
          $sformatf("master delay %0.1f ps off one period", error));
    check(mcode_a == mcode_b, "codes left unequal after the failed learning");
    reg_read(CARRY, carry);
    check(carry[9:0] == {5'd10, 5'd10}, $sformatf("carries %0d and %0d, not the defaults", carry[9:5], carry[4:0]));
  endtask

  // The period drifts slowly so that tracking carries up and then down.
  task automatic case_carries(input string label, input real fixed, input real coarse, input real range,
                              input int ref_period);
    int cycles;
    int start_coarse;
    logic [15:0] status;
    start_case({"carries_", label});
    set_line(fixed, coarse, range, ref_period);
    reset_dut();
    wait_locked(1100, cycles);
    check(cycles >= 0, "no lock before the drift");
    if (cycles < 0) return;
    repeat (10) @(negedge clk_ctl);
    reg_write(STATUS, 16'h0008);
    tracking     = 1'b1;
    carries_up   = 0;
    carries_down = 0;
    worst_carry  = 0.0;
    jumps        = 0;
    lol_events   = 0;
    start_coarse = coarse_of(mcode_b);
    while (carries_up == 0 && period < ref_period + 600) begin
      repeat (2) @(posedge clk_ctl);
      period = period + 1;
    end
    while (carries_down == 0 && period > ref_period - 600) begin
      repeat (2) @(posedge clk_ctl);
      period = period - 1;
    end
    repeat (40) @(posedge clk_ctl);
    tracking = 1'b0;
    $display("carry_ps.%s = %0.2f", label, worst_carry);
    check(carries_up > 0 && carries_down > 0, $sformatf("carries up %0d, down %0d", carries_up, carries_down));
    check(worst_carry <= 7.0 && worst_carry <= 2.0 * largest_fine_step(),
          $sformatf("a carry moved the segment by %0.2f ps", worst_carry));
    check(jumps == 0, "a code change was neither a fine step nor a carry");
    check(locked === 1'b1 && lol_events == 0, "lock was lost during the drift");
    reg_read(STATUS, status);
    check(status[3] == 1'b0, "loss of lock flagged during the drift");
    period = ref_period;
  endtask

  // The reference stops at a level, and returns after a microsecond.
  task automatic case_reference_loss(input string label, input int ref_period, input bit stop_high);
    int cycles;
    realtime stopped;
    realtime flagged;
    logic [15:0] status;
    start_case({"ref_loss_", label});
    set_line(150.0, 38.0, 75.0, ref_period);
    reset_dut();
    wait_locked(1100, cycles);
    check(cycles >= 0, "no lock before the reference stopped");
    repeat (5) @(posedge clk_ctl);
    if (stop_high) @(posedge clk_ctl);
    else @(negedge clk_ctl);
    ref_running = 1'b0;
    stopped = $realtime;
    fork
      wait (ref_lost === 1'b1);
      #(400_000);
    join_any
    disable fork;
    flagged = $realtime - stopped;
    $display("ref_lost_ns.%s = %0.1f", label, flagged / 1000.0);
    check(ref_lost === 1'b1 && flagged <= 200_000, "reference loss not flagged within 200 ns");
    #1;
    check(park === 1'b1 && locked === 1'b0, "strobe not parked, or locked held, after reference loss");
    repeat (4) @(posedge clk_reg);
    reg_read(STATUS, status);
    check(status[1] == 1'b1 && status[0] == 1'b0, "STATUS does not show the loss");

    // A single spurious clk_ctl pulse must not clear the flag.
    #(300_000);
    clk_ctl = ~clk_ctl;
    #(2 * period);
    clk_ctl = ~clk_ctl;
    #(700_000);
    check(ref_lost === 1'b1 && park === 1'b1, "one spurious clk_ctl pulse released the reference loss");

    check(en === 1'b1, "en fell with the reference lost");

    arm_acquisition();
    en_falls    = 0;
    ref_running = 1'b1;
    wait_locked(1100, cycles);
    check(ref_lost === 1'b0, "ref_lost still set after the reference returned");
    check(en_falls == 0, "en fell during the relock");
    check_relock_guard();
    check_lock(cycles, {"relock_", label});
  endtask

  // Moves clk_reg to rise offset ps after clk_ctl, and runs some cycles.
  task automatic align_register_clock(input int offset, input int cycles);
    realtime control_edge;
    int now;
    @(posedge clk_ctl);
    control_edge = $realtime;
    @(posedge clk_reg);
    now = int'($realtime - control_edge) % (8 * period);
    reg_shift = ((offset - now) % (8 * period) + 8 * period) % (8 * period);
    repeat (cycles) @(posedge clk_reg);
  endtask

  // Both clocks at exactly 100 MHz, with the register clock's phase stepped
  // through the sampling edge, and then a slow beat between them.
  task automatic case_watchdog_phase();
    int cycles;
    int events;
    start_case("watchdog_equal_clocks");
    set_line(150.0, 38.0, 75.0, 1250);
    reset_dut();
    wait_locked(1100, cycles);
    check(cycles >= 0, "no lock before the phase sweep");
    events = ref_lost_events;
    for (int offset = 0; offset < 10000; offset += 500) align_register_clock(offset, 100);
    for (int offset = -40; offset <= 40; offset += 4) align_register_clock(offset, 100);
    reg_half = 5005;
    repeat (2100) @(posedge clk_reg);
    reg_half = 5000;
    $display("metastable_samples = %0d", metastable_samples);
    check(metastable_samples > 100, "the phase sweep never hit the synchroniser's aperture");
    check(ref_lost_events == events, "reference loss flagged with both clocks running");
    check(locked === 1'b1, "lock lost during the phase sweep");
  endtask

  task automatic case_registers();
    int cycles;
    logic [15:0] value;
    logic [15:0] carry;
    logic [8:0] frozen_a;
    logic [8:0] frozen_b;
    logic [8:0] prior;
    int k;
    int f;
    int preset_fine;
    realtime written;
    start_case("registers");
    set_line(150.0, 38.0, 75.0, 1250);
    reset_dut();
    reg_read(CTRL, value);
    check(value == 16'h0001, $sformatf("CTRL reads %h after reset", value));
    check(en === 1'b1, "en low after reset");
    wait_locked(1100, cycles);
    check(cycles >= 0, "no lock");

    repeat (4) @(posedge clk_reg);
    reg_read(STATUS, value);
    check(value == 16'h0001, $sformatf("STATUS reads %h in lock", value));
    repeat (2) @(posedge clk_ctl);
    reg_read(MCODE, value);
    check(value[8:5] == 4'(coarse_of(mcode_b)) && (int'(value[4:0]) - fine_of(mcode_b) <= 1) &&
          (fine_of(mcode_b) - int'(value[4:0]) <= 1), "MCODE does not read the master code");
    reg_read(SCODE, value);
    check(value[8:5] == 4'(coarse_of(scode)), "SCODE does not read the slave code");

    // CARRY is read only outside override.
    reg_read(CARRY, value);
    reg_write(CARRY, 16'h03ff);
    reg_read(CARRY, carry);
    check(carry[9:0] != 10'h3ff || value[9:0] == 10'h3ff, "CARRY written outside override");

    // Hold freezes the codes while the period moves.
    reg_write(CTRL, 16'h0005);
    repeat (4) @(posedge clk_ctl);
    frozen_a = mcode_a;
    frozen_b = mcode_b;
    period = 1290;
    repeat (20) @(posedge clk_ctl);
    check(mcode_a == frozen_a && mcode_b == frozen_b, "codes moved under hold");
    reg_write(CTRL, 16'h0001);
    repeat (40) @(posedge clk_ctl);
    check(mcode_b != frozen_b, "codes did not move after hold was cleared");
    period = 1250;
    repeat (60) @(posedge clk_ctl);

    // A period step that the loop takes many updates to follow loses lock.
    lol_events = 0;
    period = 1450;
    repeat (40) @(posedge clk_ctl);
    check(lol_events > 0, "no loss of lock after a period step");
    reg_read(STATUS, value);
    check(value[3] == 1'b1, "lol not set after loss of lock");
    period = 1250;
    repeat (120) @(posedge clk_ctl);
    reg_write(STATUS, 16'h0008);
    repeat (2) @(posedge clk_reg);
    reg_read(STATUS, value);
    check(value[3] == 1'b0 && value[0] == 1'b1, $sformatf("STATUS reads %h after lol was cleared", value));

    // Override starts from the live codes, then takes written ones at once.
    prior = mcode_b;
    reg_write(CTRL, 16'h0009);
    #1;
    k = coarse_of(mcode_b);
    f = fine_of(mcode_b);
    check(k == coarse_of(prior) && f - fine_of(prior) <= 2 && fine_of(prior) - f <= 2,
          "setting override moved the codes");
    preset_fine = (f > 16) ? f - 6 : f + 6;
    reg_write(MCODE, {7'd0, 4'(k), 5'(preset_fine)});
    #1;
    check(mcode_a == gray_of(k, preset_fine) && mcode_b == gray_of(k, preset_fine),
          "MCODE under override does not drive mcode_a and mcode_b");
    reg_write(SCODE, {7'd0, 4'd3, 5'd7});
    #1;
    check(scode == gray_of(3, 7), "SCODE under override does not drive scode");
    reg_write(CARRY, {6'd0, 5'd12, 5'd9});
    reg_read(CARRY, value);
    check(value[9:0] == {5'd12, 5'd9}, "CARRY not written under override");
    repeat (10) @(posedge clk_ctl);
    check(mcode_b == gray_of(k, preset_fine) && locked === 1'b0, "override did not hold the sequencer");

    // Leaving override tracks from the written code, one step at a time.
    previous_code = mcode_b;
    jumps         = 0;
    tracking      = 1'b1;
    reg_write(CTRL, 16'h0001);
    wait_locked(600, cycles);
    $display("relock_cycles.override_exit = %0d", cycles);
    check(cycles >= 0, "no lock after override was cleared");
    repeat (4) @(negedge clk_ctl);
    tracking = 1'b0;
    check(jumps == 0, "a code jump after override was cleared");
    check(master_delay() - period <= 4.0 * largest_fine_step() &&
          period - master_delay() <= 4.0 * largest_fine_step(), "off lock after override was cleared");
    check(scode == mcode_b || fine_of(scode) - fine_of(mcode_b) <= 1 && fine_of(mcode_b) - fine_of(scode) <= 1,
          "slave code does not follow the master after override");

    // Enable low parks the strobe and drops the bias.
    reg_write(CTRL, 16'h0000);
    repeat (4) @(posedge clk_ctl);
    check(en === 1'b0 && park === 1'b1 && locked === 1'b0, "enable low did not park and disable");
    arm_acquisition();
    reg_write(CTRL, 16'h0001);
    written = $realtime;
    wait_locked(1100, cycles);
    check(cycles >= 0 && en === 1'b1, "no lock after enable was set again");
    check(cycles_to_guard(written) >= BIAS_WAIT_MIN, "the bias wait was skipped after enable was set again");
  endtask

  // Locked at the top coarse code, then asked for more delay than it has.
  task automatic case_saturation();
    int cycles;
    int updates;
    logic [15:0] status;
    start_case("saturation");
    set_line(150.0, 38.0, 75.0, 1250);
    reset_dut();
    wait_locked(1100, cycles);
    check(cycles >= 0, "no lock before the override");
    reg_write(CTRL, 16'h0009);
    reg_write(MCODE, {7'd0, 4'd15, 5'd1});
    period = 3170;
    reg_write(CTRL, 16'h0001);
    wait_locked(600, cycles);
    check(cycles >= 0 && coarse_of(mcode_b) == 15, "no lock at the top coarse code");
    reg_write(STATUS, 16'h0008);
    @(posedge clk_ctl);
    period  = 3260;
    updates = 0;
    while (locked === 1'b1 && updates < 16) begin
      @(posedge clk_ctl);
      updates++;
    end
    $display("saturation_cycles = %0d", updates);
    check(locked === 1'b0 && updates <= 8, "lock held with the coarse code saturated");
    repeat (4) @(posedge clk_reg);
    reg_read(STATUS, status);
    check(status[3] == 1'b1, "saturation did not set lol");
    period = 1250;
  endtask

  task automatic case_restart();
    int cycles;
    int pulses;
    realtime written;
    start_case("restart_parks");
    set_line(150.0, 38.0, 75.0, 1875);
    reset_dut();
    wait_locked(1100, cycles);
    check(cycles >= 0, "no lock before restart");
    pulses = sld_pulses;
    reg_write(CTRL, 16'h0003);
    written = $realtime;
    fork
      wait (park === 1'b1);
      #(100_000);
    join_any
    disable fork;
    check(park === 1'b1 && $realtime - written <= 20_000, "restart did not park the strobe at once");
    check(locked === 1'b0, "locked held through a restart");
    arm_acquisition();
    wait_locked(1100, cycles);
    check(sld_pulses > pulses, "no sld pulse before the strobe was released again");
    check(cycles_to_guard(written) >= BIAS_WAIT_MIN, "a restart skipped the bias wait");
    check_lock(cycles, "restart");
  endtask

  // RANGE GUARD
  // The line of the 2T case: at f = 31 codes 0 to 3 sample low, 4 to 6 high
  // and 7 low, and the minimum master delay (1,320 ps) is past one period.
  task automatic set_long_line();
    set_line(330.0, 45.0, 75.0, 1250);
  endtask

  // A refusal comes only after a whole window of high reads.
  task automatic expect_refusal(input string what);
    int cycles;
    int pulses;
    logic [15:0] status;
    pulses = sld_pulses;
    wait_locked(1100, cycles);
    check(cycles < 0, {"locked with ", what});
    check(cal_fail === 1'b1 && park === 1'b1 && sld_pulses == pulses,
          {"cal_fail not set, or the strobe released, with ", what});
    check(guard_reads == GUARD_READS && guard_high_reads == GUARD_READS,
          $sformatf("refused after %0d guard reads, %0d high, with %s", guard_reads, guard_high_reads, what));
    check(mcode_a == gray_of(0, 31) && mcode_b == gray_of(0, 31), {"codes left the minimum with ", what});
    reg_read(STATUS, status);
    check(status[2] == 1'b1 && status[0] == 1'b0, {"STATUS does not show cal_fail with ", what});
  endtask

  task automatic case_guard_long_line();
    int cycles;
    realtime written;
    start_case("guard_long_line");
    set_long_line();
    for (int k = 0; k < 8; k++)
      check(sample(4.0 * segment(k, 31)) == (k >= 4 && k <= 6), $sformatf("the long line samples wrong at code %0d", k));
    duty = 0.49;
    reset_dut();
    expect_refusal("a line too long, duty 49%");
    duty = 0.51;
    reset_dut();
    expect_refusal("a line too long, duty 51%");

    // Restart clears cal_fail, pays the bias wait and reads the guard again.
    reg_write(CTRL, 16'h0003);
    written = $realtime;
    fork
      wait (cal_fail === 1'b0);
      #(100_000);
    join_any
    disable fork;
    check(cal_fail === 1'b0 && $realtime - written <= 20_000, "restart did not clear cal_fail");
    arm_acquisition();
    expect_refusal("a line too long, after restart");
    check(cycles_to_guard(written) >= BIAS_WAIT_MIN, "a restart skipped the bias wait");

    // At 533 MHz the same line is in range, and a restart locks it.
    period = 1875;
    arm_acquisition();
    reg_write(CTRL, 16'h0003);
    wait_locked(1100, cycles);
    check_lock(cycles, "guard_restart_533");
  endtask

  // With the guard held low the long line locks on 2T, which shows that the
  // case above is refused by the guard alone.
  task automatic case_guard_held_low();
    int cycles;
    start_case("guard_held_low_2t");
    set_long_line();
    guard_mode = 1;
    reset_dut();
    wait_locked(1100, cycles);
    repeat (4) @(negedge clk_ctl);
    $display("master_over_period.guard_held_low = %0.3f", master_delay() / period);
    check(cycles >= 0 && master_delay() - 2.0 * period <= 4.0 * largest_fine_step() &&
          2.0 * period - master_delay() <= 4.0 * largest_fine_step(), "the long line did not lock on 2T");
  endtask

  // Both ends of the duty range: a master just past one period is refused,
  // and one inside the guard's margin locks.
  task automatic case_guard_duty();
    int cycles;
    start_case("guard_duty_ends");
    for (int i = 0; i < 2; i++) begin
      set_line(315.0, 38.0, 75.0, 1250);
      duty = (i == 0) ? 0.49 : 0.51;
      reset_dut();
      expect_refusal($sformatf("4 D(0, 31) = 1,260 ps at 800 MHz, duty %0.2f", duty));
      set_line(290.0, 38.0, 75.0, 1250);
      reset_dut();
      wait_locked(1100, cycles);
      check_lock(cycles, $sformatf("guard_margin_duty_%0d", int'(100.0 * duty)));
    end
  endtask

  // High reads at the start of the window, then low: the line locks, up to
  // one read short of the window, and a whole window of them refuses it.
  task automatic case_guard_early_reads();
    int cycles;
    int forced [3] = '{1, 5, GUARD_READS - 1};
    start_case("guard_early_high_reads");
    for (int i = 0; i < 3; i++) begin
      set_line(150.0, 38.0, 75.0, 1250);
      guard_forced_high = forced[i];
      reset_dut();
      wait_locked(1400, cycles);
      check(guard_high_reads == forced[i] && guard_low_reads == 1,
            $sformatf("%0d guard reads high and %0d low, %0d forced", guard_high_reads, guard_low_reads, forced[i]));
      check_settle_time();
      if (i < 2) begin
        check_lock(cycles, $sformatf("guard_high_reads_%0d", forced[i]));
      end else begin
        $display("lock_cycles.guard_high_reads_%0d = %0d", forced[i], cycles);
        check(cycles >= 0 && cal_fail === 1'b0, "no lock after one read short of the window");
        check(search_coarse == expected_coarse(), "the late guard read changed the lock point");
      end
    end
    set_line(150.0, 38.0, 75.0, 1250);
    guard_forced_high = GUARD_READS;
    reset_dut();
    expect_refusal("a whole window of high reads on a line in range");
  endtask

  // Every segment is long at power-up and settles into range with tau =
  // 150 ns, settle_ps inside the guard's threshold. The guard crosses it at
  // cross_ns after the release of reset, and the line must lock on T.
  task automatic guard_settling(input string label, input int ref_period, input real settle_ps, input real cross_ns);
    int cycles;
    real threshold;
    start_case({"guard_settling_", label});
    threshold = (ref_period * (1.0 - duty) - guard_offset) / 2.0;
    set_line(threshold - settle_ps, 38.0, 75.0, ref_period);
    settle_start = settle_ps * $exp(1000.0 * cross_ns / settle_tau);
    reset_dut();
    wait_locked(1400, cycles);
    $display("guard_high_reads.settling_%s = %0d", label, guard_high_reads);
    check(guard_high_reads > 0 && guard_low_reads == 1, "the settling line was never read high, or read low twice");
    check(cal_fail === 1'b0, "a settling line was refused");
    check_settle_time();
    check(expected_coarse() == 0, "the settled line is not at the bottom of the range");
    check_lock(cycles, {"guard_settling_", label});
    check(master_delay() < 1.5 * period, "a settling line locked on 2T");
  endtask

  task automatic case_guard_settling();
    guard_settling("800", 1250, 15.0, 620.0);
    guard_settling("533", 1875, 15.0, 900.0);
    guard_settling("late_800", 1250, 15.0, 800.0);
  endtask

  // LOCK TIME
  // Lock pairs at coarse 14, the highest the plant allows, across the fine
  // range, so acquisition takes every coarse step. tc = T / 100 and R = 1.3 tc.
  task automatic set_top_line(input int ref_period, input real fine_target);
    real coarse;
    real range;
    real s_target;
    coarse   = ref_period / 100.0;
    range    = 1.3 * coarse;
    s_target = 62.0 / (31.0 + fine_target) - 1.0;
    set_line(ref_period / 4.0 - 14.0 * coarse - range * s_target, coarse, range, ref_period);
  endtask

  int lock_cycles_worst = 0;
  int relock_cycles_worst = 0;

  // Lock from reset, then a reference loss of 1 us and the relock.
  task automatic case_lock_time(input string rate, input int ref_period);
    int cycles;
    int lock_worst;
    int relock_worst;
    start_case({"lock_time_", rate});
    lock_worst   = 0;
    relock_worst = 0;
    for (int i = 0; i < 8; i++) begin
      set_top_line(ref_period, (i < 7) ? 4.5 + 4.0 * i : 30.5);
      reset_dut();
      wait_locked(1100, cycles);
      check(expected_coarse() == 14, "the top line does not lock at coarse 14");
      check_bias_wait();
      check_lock_point(cycles);
      lock_worst = (cycles < 0 || lock_worst < 0) ? -1 : (cycles > lock_worst ? cycles : lock_worst);
      if (cycles < 0) continue;

      repeat (3) @(posedge clk_ctl);
      if (i % 2 == 0) @(negedge clk_ctl);
      ref_running = 1'b0;
      fork
        wait (ref_lost === 1'b1);
        #(400_000);
      join_any
      disable fork;
      check(ref_lost === 1'b1, "reference loss not flagged");
      #(1_000_000);
      arm_acquisition();
      en_falls    = 0;
      ref_running = 1'b1;
      wait_locked(1100, cycles);
      check(en_falls == 0, "en fell during the relock");
      check_relock_guard();
      check_lock_point(cycles);
      relock_worst = (cycles < 0 || relock_worst < 0) ? -1 : (cycles > relock_worst ? cycles : relock_worst);
    end
    $display("lock_cycles_worst.%s = %0d", rate, lock_worst);
    $display("relock_cycles_worst.%s = %0d", rate, relock_worst);
    if (lock_cycles_worst >= 0 && (lock_worst < 0 || lock_worst > lock_cycles_worst)) lock_cycles_worst = lock_worst;
    if (relock_cycles_worst >= 0 && (relock_worst < 0 || relock_worst > relock_cycles_worst))
      relock_cycles_worst = relock_worst;
  endtask

  // RUN
  initial begin
    case_locks();
    case_calibration_fails();
    case_forced_confirm();
    case_carry_unreachable();
    case_carries("tt", 150.0, 38.0, 75.0, 1250);
    case_carries("slow", 200.0, 60.0, 85.0, 1875);
    case_carries("fast", 110.0, 27.0, 66.0, 1250);
    case_reference_loss("high_800", 1250, 1'b1);
    case_reference_loss("low_533", 1875, 1'b0);
    case_watchdog_phase();
    case_registers();
    case_saturation();
    case_restart();
    case_guard_long_line();
    case_guard_held_low();
    case_guard_duty();
    case_guard_early_reads();
    case_guard_settling();
    case_lock_time("800", 1250);
    case_lock_time("533", 1875);
    $display("bias_wait_cycles = %0.1f", bias_wait_cycles);
    $display("relock_guard_cycles = %0.1f", relock_guard_cycles);
    $display("lock_cycles_worst = %0d", lock_cycles_worst);
    $display("relock_cycles_worst = %0d", relock_cycles_worst);
    $display("cases_run = %0d", cases_run);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(20_000_000_000);
    $display("check failed: bench timeout");
    $display("cases_run = %0d", cases_run);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
