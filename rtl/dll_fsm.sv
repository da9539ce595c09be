// Start-up sequencer, acquisition, carry learning and tracking of the master codes.
module dll_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd_q,           // 1 = add delay
    input  logic       guard_q,        // 1 = minimum master delay past a period
    input  logic       bias_settled,   // the wait has run since the bias was enabled
    input  logic       hold,
    input  logic       override,
    input  logic [8:0] preset_master,  // {coarse, fine}, binary
    input  logic [8:0] preset_slave,
    input  logic [9:0] preset_carry,   // {f_dn, f_up}
    output logic [3:0] coarse_a,
    output logic [3:0] coarse_b,
    output logic [4:0] fine,
    output logic [8:0] slave_code,
    output logic [4:0] f_up,
    output logic [4:0] f_dn,
    output logic       sld,
    output logic       park,
    output logic       locked,
    output logic       cal_fail,
    output logic       overridden,
    output logic       lock_lost,
    output logic       bias_waited
);

  // Twice 260 ns at the fastest clk_ctl (100 MHz): the worst bias_ref start-up is 243 ns (fast), with room
  // for mismatch.
  localparam int BIAS_WAIT_CYCLES = 52;
  localparam int WAIT_BITS = $clog2(BIAS_WAIT_CYCLES);

  // The fine lines' DAC mirrors settle to 1% only 801 ns after power-up at
  // slow, and the line is long until then. The last of 48 reads after the
  // wait comes about 930 ns after power-up at 100 MHz.
  localparam int GUARD_READS = 48;
  localparam int GUARD_BITS = $clog2(GUARD_READS);

  // A line read high was still settling, and its delay keeps falling after
  // the guard reads low. Acquisition waits 16 cycles more, 2.5 time constants
  // of the slow settling (65 ns), so that the search and the carry learning
  // see a settled line.
  localparam int SETTLE_CYCLES = 16;
  localparam logic [4:0] CARRY_DEFAULT = 5'd10;  // s = 0.5, used until learned

  typedef enum logic [3:0] {
    WAIT,
    GUARD,
    SETTLE,
    ACQUIRE,
    CONFIRM,
    SEARCH,
    PROBE,
    HALVE,
    LEARNED,
    CARRIES,
    UNLEARNED,
    TRACK,
    FAIL,
    OVERRIDE
  } state_t;

  state_t state;

  // FINE-CODE TABLE
  // 1024 * s(f), s(f) = 62 / (31 + f) - 1
  function automatic logic [10:0] s_table(input logic [4:0] code);
    case (code)
      5'd0:  s_table = 11'd1024;
      5'd1:  s_table = 11'd960;
      5'd2:  s_table = 11'd900;
      5'd3:  s_table = 11'd843;
      5'd4:  s_table = 11'd790;
      5'd5:  s_table = 11'd740;
      5'd6:  s_table = 11'd692;
      5'd7:  s_table = 11'd647;
      5'd8:  s_table = 11'd604;
      5'd9:  s_table = 11'd563;
      5'd10: s_table = 11'd524;
      5'd11: s_table = 11'd488;
      5'd12: s_table = 11'd452;
      5'd13: s_table = 11'd419;
      5'd14: s_table = 11'd387;
      5'd15: s_table = 11'd356;
      5'd16: s_table = 11'd327;
      5'd17: s_table = 11'd299;
      5'd18: s_table = 11'd272;
      5'd19: s_table = 11'd246;
      5'd20: s_table = 11'd221;
      5'd21: s_table = 11'd197;
      5'd22: s_table = 11'd174;
      5'd23: s_table = 11'd152;
      5'd24: s_table = 11'd130;
      5'd25: s_table = 11'd110;
      5'd26: s_table = 11'd90;
      5'd27: s_table = 11'd71;
      5'd28: s_table = 11'd52;
      5'd29: s_table = 11'd34;
      5'd30: s_table = 11'd17;
      default: s_table = 11'd0;
    endcase
  endfunction

  // Twice s at the middle of the pair (code, code + 1).
  function automatic logic [11:0] pair_sum(input logic [4:0] code);
    pair_sum = {1'b0, s_table(code)} + {1'b0, s_table(code + 5'd1)};
  endfunction

  // Fine code whose s is nearest to target. The table falls as the code
  // rises, so the count of entries above target is the first code at or below.
  function automatic logic [4:0] nearest(input logic [10:0] target);
    logic [5:0] above;
    logic [10:0] high_side;
    logic [10:0] low_side;
    above = '0;
    for (int i = 0; i < 32; i++) above = above + {5'd0, s_table(5'(i)) > target};
    if (above == 6'd0) begin
      nearest = 5'd0;
    end else begin
      high_side = s_table(5'(above - 6'd1)) - target;
      low_side  = target - s_table(5'(above));
      nearest   = (high_side < low_side) ? 5'(above - 6'd1) : 5'(above);
    end
  endfunction

  // TRACKING STEP
  logic [3:0] coarse;  // coarse code of seg2..3, and of all four outside learning
  logic       step_down;
  logic [3:0] track_coarse;
  logic [4:0] track_fine;
  logic       track_carry;
  logic       track_saturated;

  assign step_down = pd_q;

  always_comb begin
    track_coarse    = coarse;
    track_fine      = fine;
    track_carry     = 1'b0;
    track_saturated = 1'b0;
    if (step_down) begin
      if (fine != 5'd0) begin
        track_fine = fine - 5'd1;
      end else if (coarse != 4'd15) begin
        track_coarse = coarse + 4'd1;
        track_fine   = f_up;
        track_carry  = 1'b1;
      end else begin
        track_saturated = 1'b1;
      end
    end else begin
      if (fine != 5'd31) begin
        track_fine = fine + 5'd1;
      end else if (coarse != 4'd0) begin
        track_coarse = coarse - 4'd1;
        track_fine   = f_dn;
        track_carry  = 1'b1;
      end else begin
        track_saturated = 1'b1;
      end
    end
  end

  // UPDATE CADENCE
  // One update a cycle until the first lock, then every second cycle.
  logic slow;
  logic phase;
  logic update;

  assign update = (state == TRACK) && !hold && (!slow || phase);

  // CARRY LEARNING
  logic [4:0] pair_base;   // lower code of the pair at the lock coarse code
  logic [4:0] pair_moved;  // the same after seg0..1 moved one coarse code
  logic       learn_down;
  logic [4:0] low;
  logic [4:0] high;
  logic [12:0] delta_raw;
  logic        delta_negative;
  logic [10:0] delta;
  logic [10:0] delta_held;  // tc / R, 1024 = 1

  assign delta_raw = learn_down ? {1'b0, pair_sum(pair_moved)} - {1'b0, pair_sum(pair_base)}
                               : {1'b0, pair_sum(pair_base)} - {1'b0, pair_sum(pair_moved)};
  assign delta_negative = delta_raw[12];

  always_comb begin
    if (delta_negative) delta = 11'd0;
    else if (delta_raw > 13'd1024) delta = 11'd1024;
    else delta = 11'(delta_raw);
  end

  // HALVING SEARCH
  // low holds a code that sampled low (master long), high one that sampled
  // high; they close in on the pair (code, code + 1).
  logic       halve_done;
  logic [4:0] halve_pair;
  logic [4:0] halve_next;

  always_comb begin
    if (pd_q) begin
      halve_done = (fine == low + 5'd1);
      halve_pair = low;
      halve_next = 5'((6'(low) + 6'(fine)) >> 1);
    end else begin
      halve_done = (high == fine + 5'd1);
      halve_pair = fine;
      halve_next = 5'((6'(fine) + 6'(high)) >> 1);
    end
  end

  // WALK AFTER A CARRY
  logic walk;
  logic walk_after_up;
  logic walk_moving;
  logic walk_last_down;

  // RELEASE
  logic [2:0] release_step;
  logic       released;

  // LOCK DETECT
  logic lock;
  logic detect_clear;

  lock_detect u_lock_detect (
      .clk      (clk),
      .rst_n    (rst_n),
      .clear    (detect_clear),
      .update   (update),
      .down     (step_down),
      .carry    (track_carry),
      .saturated(track_saturated),
      .lock     (lock),
      .lost     (lock_lost)
  );

  assign detect_clear = (state != TRACK);
  assign coarse_b     = coarse;

  // SEQUENCER
  // In tracking the state, the release and the carries settle once park is
  // released, and their clock then runs only at the end of a walk.
  logic       seen_high;
  logic [WAIT_BITS-1:0]  wait_count;
  logic [GUARD_BITS-1:0] guard_count;  // high guard reads, then settling cycles
  logic       walk_end;                // the first reversal after a carry
  logic       sequencing;
  logic       clk_sequencer;

  assign walk_end = update && !track_carry && !track_saturated && walk && walk_moving
                    && (walk_last_down != step_down);
  assign sequencing = override || ((state != TRACK) && (state != FAIL)) || walk_end
                      || ((state == TRACK) && (release_step != 3'd7 || !slow));

  clock_gate u_gate_sequencer (
      .clk   (clk),
      .rst_n (rst_n),
      .enable(sequencing),
      .gated (clk_sequencer)
  );

  always_ff @(posedge clk_sequencer or negedge rst_n) begin
    if (!rst_n) begin
      state        <= WAIT;
      f_up         <= CARRY_DEFAULT;
      f_dn         <= CARRY_DEFAULT;
      slow         <= 1'b0;
      release_step <= '0;
      released     <= 1'b0;
      sld          <= 1'b0;
      park         <= 1'b1;
      cal_fail     <= 1'b0;
      overridden   <= 1'b0;
    end else if (override && state != OVERRIDE) begin
      // Codes come from the registers meanwhile; an unfinished release restarts.
      state      <= OVERRIDE;
      overridden <= 1'b1;
      sld        <= 1'b0;
      if (!released) release_step <= '0;
    end else if (!hold) begin
      case (state)
        WAIT: begin
          if (bias_settled || wait_count == WAIT_BITS'(BIAS_WAIT_CYCLES - 1)) state <= GUARD;
        end

        // A guard high at every read of the window means that the master's
        // shortest delay is past a period, where acquisition would lock on 2T.
        // The delay only falls while the bias settles, so the first low read
        // ends the window.
        GUARD: begin
          if (!guard_q && guard_count == '0) begin
            state <= ACQUIRE;
          end else if (!guard_q) begin
            state <= SETTLE;
          end else if (guard_count == GUARD_BITS'(GUARD_READS - 1)) begin
            state    <= FAIL;
            cal_fail <= 1'b1;
          end
        end

        SETTLE: begin
          if (guard_count == GUARD_BITS'(SETTLE_CYCLES - 1)) state <= ACQUIRE;
        end

        // Step up until a high sample is followed by a low one.
        ACQUIRE: begin
          if (!pd_q && seen_high) begin
            state <= CONFIRM;
          end else if (coarse == 4'd15) begin
            state    <= FAIL;
            cal_fail <= 1'b1;
          end
        end

        // Never step up again here, to avoid a harmonic lock.
        CONFIRM: begin
          if (pd_q) begin
            state <= SEARCH;
          end else if (coarse == 4'd0) begin
            state    <= FAIL;
            cal_fail <= 1'b1;
          end
        end

        SEARCH: if (halve_done) state <= PROBE;

        PROBE: begin
          if (!learn_down && pd_q) begin
            if (pair_base == 5'd30) state <= LEARNED;
            else state <= HALVE;
          end else if (!learn_down) begin
            if (coarse == 4'd0) state <= UNLEARNED;
          end else if (!pd_q) begin
            if (pair_base == 5'd0) state <= LEARNED;
            else state <= HALVE;
          end else begin
            state <= UNLEARNED;
          end
        end

        HALVE: if (halve_done) state <= LEARNED;

        LEARNED: state <= CARRIES;

        // s(f_up) = 1 - tc / R and s(f_dn) = tc / R give carries of equal delay.
        CARRIES: begin
          f_up  <= nearest(11'd1024 - delta_held);
          f_dn  <= nearest(delta_held);
          state <= TRACK;
        end

        // Neither step is in fine range, which happens at either end of the
        // coarse range. Tracking starts on the default carries, and the walk
        // after each carry corrects them.
        UNLEARNED: begin
          f_up  <= CARRY_DEFAULT;
          f_dn  <= CARRY_DEFAULT;
          state <= TRACK;
        end

        TRACK: begin
          // The first reversal after a carry shows the equal-delay code.
          if (walk_end) begin
            if (walk_after_up) f_up <= step_down ? fine : fine + 5'd1;
            else f_dn <= step_down ? fine - 5'd1 : fine;
          end

          if (lock && !slow) slow <= 1'b1;

          // Copy, load the slave while parked, then release park.
          case (release_step)
            3'd0: if (lock && !released) release_step <= 3'd1;
            3'd1: begin
              sld          <= 1'b1;
              release_step <= 3'd2;
            end
            3'd2: release_step <= 3'd3;
            3'd3: begin
              sld          <= 1'b0;
              release_step <= 3'd4;
            end
            3'd4: begin
              park         <= 1'b0;
              released     <= 1'b1;
              release_step <= 3'd5;
            end
            3'd5: release_step <= 3'd6;
            3'd6: release_step <= 3'd7;
            default: ;
          endcase
        end

        OVERRIDE: begin
          if (!override) begin
            f_up       <= preset_carry[4:0];
            f_dn       <= preset_carry[9:5];
            slow       <= 1'b1;
            cal_fail   <= 1'b0;
            overridden <= 1'b0;
            state      <= TRACK;
          end
        end

        default: ;  // FAIL
      endcase
    end
  end

  // CODES
  // In tracking these move only at an update, and at the copy to the slave.
  logic stepping;
  logic clk_codes;

  assign stepping = ((state != TRACK) && (state != FAIL)) || update || ((state == TRACK) && !released);

  clock_gate u_gate_codes (
      .clk   (clk),
      .rst_n (rst_n),
      .enable(stepping),
      .gated (clk_codes)
  );

  always_ff @(posedge clk_codes or negedge rst_n) begin
    if (!rst_n) begin
      coarse         <= 4'd0;
      coarse_a       <= 4'd0;
      fine           <= 5'd31;
      slave_code     <= {4'd0, 5'd31};
      walk           <= 1'b0;
      walk_after_up  <= 1'b0;
      walk_moving    <= 1'b0;
      walk_last_down <= 1'b0;
    end else if (!override && !hold) begin
      case (state)
        ACQUIRE: begin
          if (!pd_q && seen_high) begin
            coarse   <= coarse - 4'd1;
            coarse_a <= coarse - 4'd1;
          end else if (coarse != 4'd15) begin
            coarse   <= coarse + 4'd1;
            coarse_a <= coarse + 4'd1;
          end
        end

        CONFIRM: begin
          if (pd_q) begin
            fine <= 5'd15;
          end else if (coarse != 4'd0) begin
            coarse   <= coarse - 4'd1;
            coarse_a <= coarse - 4'd1;
          end
        end

        // Halve between f = 31, just confirmed high, and f = 0, which is
        // longer than the next coarse code that sampled low.
        SEARCH: begin
          if (!halve_done) begin
            fine <= halve_next;
          end else if (coarse != 4'd15) begin
            coarse_a <= coarse + 4'd1;
            fine     <= 5'd31;
          end else begin
            coarse_a <= coarse - 4'd1;
            fine     <= 5'd0;
          end
        end

        // End of the fine range with seg0..1 one coarse code up (or down).
        PROBE: begin
          if (!learn_down && pd_q) begin
            if (pair_base != 5'd30) fine <= 5'((6'(pair_base) + 6'd31) >> 1);
          end else if (!learn_down) begin
            if (coarse == 4'd0) begin
              coarse_a <= coarse;
              fine     <= pair_base;
            end else begin
              coarse_a <= coarse - 4'd1;
              fine     <= 5'd0;
            end
          end else if (!pd_q) begin
            if (pair_base != 5'd0) fine <= 5'((6'(pair_base) + 6'd1) >> 1);
          end else begin
            coarse_a <= coarse;
            fine     <= pair_base;
          end
        end

        // Halving search for the pair with seg0..1 moved.
        HALVE: if (!halve_done) fine <= halve_next;

        // Equal codes again, at the pair found first.
        LEARNED: begin
          coarse_a <= coarse;
          fine     <= pair_base;
        end

        CARRIES, UNLEARNED: walk <= 1'b0;

        TRACK: begin
          if (update) begin
            coarse   <= track_coarse;
            coarse_a <= track_coarse;
            fine     <= track_fine;

            if (track_carry) begin
              walk          <= 1'b1;
              walk_after_up <= step_down;
              walk_moving   <= 1'b0;
            end else if (track_saturated) begin
              walk <= 1'b0;
            end else if (walk && !walk_moving) begin
              walk_moving    <= 1'b1;
              walk_last_down <= step_down;
            end else if (walk_end) begin
              walk <= 1'b0;
            end
          end

          if ((release_step == 3'd0 && lock && !released) || (released && update))
            slave_code <= {track_coarse, track_fine};
        end

        OVERRIDE: begin
          coarse     <= preset_master[8:5];
          coarse_a   <= preset_master[8:5];
          fine       <= preset_master[4:0];
          slave_code <= preset_slave;
          walk       <= 1'b0;
        end

        default: ;
      endcase
    end
  end

  // CADENCE AND LOCKED
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= 1'b0;
      locked <= 1'b0;
    end else if (override && state != OVERRIDE) begin
      locked <= 1'b0;
    end else if (!hold) begin
      if ((state == TRACK && lock && !slow) || (state == OVERRIDE && !override)) phase <= 1'b0;
      else phase <= ~phase;

      if (state == TRACK) locked <= lock && (release_step == 3'd6 || release_step == 3'd7);
      else if (state == FAIL) locked <= 1'b0;
    end
  end

  // ACQUISITION AND LEARNING
  // These hold from CARRIES on, so their clock stops in tracking.
  logic searching;
  logic clk_search;

  assign searching = (state != CARRIES) && (state != UNLEARNED) && (state != TRACK) && (state != FAIL)
                     && (state != OVERRIDE);

  clock_gate u_gate_search (
      .clk   (clk),
      .rst_n (rst_n),
      .enable(searching),
      .gated (clk_search)
  );

  always_ff @(posedge clk_search or negedge rst_n) begin
    if (!rst_n) begin
      wait_count  <= '0;
      bias_waited <= 1'b0;
      guard_count <= '0;
      seen_high   <= 1'b0;
      pair_base   <= '0;
      pair_moved  <= '0;
      learn_down  <= 1'b0;
      delta_held  <= '0;
      low         <= '0;
      high        <= '0;
    end else if (!override && !hold) begin
      case (state)
        WAIT: begin
          wait_count <= wait_count + 1'b1;
          if (!bias_settled && wait_count == WAIT_BITS'(BIAS_WAIT_CYCLES - 1)) bias_waited <= 1'b1;
        end

        GUARD: begin
          if (!guard_q) guard_count <= '0;
          else if (guard_count != GUARD_BITS'(GUARD_READS - 1)) guard_count <= guard_count + 1'b1;
        end

        SETTLE: guard_count <= guard_count + 1'b1;

        ACQUIRE: if (pd_q) seen_high <= 1'b1;

        CONFIRM: begin
          if (pd_q) begin
            low  <= 5'd0;
            high <= 5'd31;
          end
        end

        SEARCH: begin
          if (pd_q) high <= fine;
          else low <= fine;
          if (halve_done) begin
            pair_base  <= halve_pair;
            learn_down <= (coarse == 4'd15);
          end
        end

        PROBE: begin
          if (!learn_down && pd_q) begin
            low  <= pair_base;
            high <= 5'd31;
            if (pair_base == 5'd30) pair_moved <= 5'd30;
          end else if (!learn_down) begin
            if (coarse != 4'd0) learn_down <= 1'b1;
          end else if (!pd_q) begin
            low  <= 5'd0;
            high <= pair_base + 5'd1;
            if (pair_base == 5'd0) pair_moved <= 5'd0;
          end
        end

        HALVE: begin
          if (pd_q) high <= fine;
          else low <= fine;
          if (halve_done) pair_moved <= halve_pair;
        end

        LEARNED: delta_held <= delta;

        default: ;
      endcase
    end
  end

endmodule
