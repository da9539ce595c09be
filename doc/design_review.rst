Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the requirements and the plan. Each finding below is a case worked through the plan that failed. We keep the failing case, its severity, the fix (or the reason for none) and the test or run that covers it. A finding whose test belongs to a part that is not built yet names that part, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Typical corner, tc = 45 ps, R = 58 ps, locked at (k, 0): a carry to (k+1, 31) moved each segment by tc - R = -13.5 ps against the detector, and the walk back cleared ``locked``.
     - Serious
     - Carry to the equal-delay codes f_up and f_dn, learned with the strobe parked. The one-direction count restarts at a carry.
     - RTL bench, carries both ways (delay change within two fine steps, ``locked`` held). Project row ``strobe_edge_delay`` (strobe bench), carries both ways.
   * - DR2
     - R = 1.3 tc at typical gave R/tc of about 0.95 at the slow corner, because res_high_po moves the fine line by 1.13 while CMOS moves by 1.55.
     - Serious
     - R is about 2 tc at typical. R, tc and F are measured apart at every corner.
     - ``fine_range`` at every corner (line bench). Crossings outside CI (``make crossings``, doc/crossings.md).
   * - DR3
     - F was underestimated (178 to 208 ps at typical), so 1.55 (F + tc) exceeded 312.5 ps at 800 MHz, slow.
     - Serious
     - Tap 0 is the input stage, the latch has its own clock buffer, the mux is sized for speed.
     - Line bench F and tc at every corner. ``range_spare`` (ms bench).
   * - DR4
     - The ``dqs`` input stage sat outside the cancelled path, so the slave ran T/4 + 50 to 80 ps.
     - Serious
     - The input stage is part of every segment, and the detector's clock path copies it.
     - ``slave_delay`` and ``slave_delay_corners`` (ms bench).
   * - DR5
     - The CMOS supply sensitivity was taken as -0.8 %/% instead of -1.4 to -2.6 %/%, so ripple jitter reached 22 to 27 ps.
     - Serious
     - Supply-compensated segment: the starved current falls as vdd rises at the ripple's frequency (DR64); at DC the reference serves the fine range (DR69).
     - ``line.vdd_sens_pct_per_pct`` at every corner. ``ripple_jitter`` (ripple bench) is pending.
   * - DR6
     - At 800 MHz the watchdog's toggle and ``clk_reg`` were both 100 MHz, so a false ``ref_lost`` came with p = 1/64, and the toggle sat in the domain it reset.
     - Serious
     - Toggle every second ``clk_ctl`` cycle, reset only by ``rst_n``. Six cycles flag, four edges release.
     - RTL bench, reference loss and return. ``refloss_flag``, ``refloss_park`` and ``relock_time`` (model bench). The phase sweep case is not built.
   * - DR7
     - A multi-bit slave change could be captured mid-burst, giving (k+1, 0) for one edge.
     - Serious
     - Replaced by the two-sample filter of DR21 and SR4.
     - Strobe bench, changes at the filter's sampling edge with skewed bits, and ``make strobe-sweep`` (doc/strobe_sweep.md).
   * - DR8
     - A 0 to 31 DAC step settled over 2 to 8 ns with decoupled bias nodes.
     - Serious
     - Carries go to the equal-delay code, and the bias nodes settle within T/8.
     - ``line.bias_settle_ps`` at every corner.
   * - DR9
     - The slave powered up with any code and its first load could cut a 230 ps low pulse.
     - Serious
     - While parked, ``sld`` loads the slave asynchronously before ``park`` falls.
     - RTL bench checks that ``park`` falls only after ``sld``. Strobe bench, power-up at (15, 31) and ``sld`` while parked.
   * - DR10
     - The simulation budget was 2 to 6 times low.
     - Serious
     - Short benches, one ngspice session each, CPU seconds printed by every bench.
     - ``cpu_s`` of every bench, and CI's time in the README.
   * - DR11
     - A DAC unit spread of 4 % gave 4.5 sigma on the 15 to 16 step.
     - Minor
     - Unit spread below 3.5 %.
     - ``fine_step_positive`` and ``fine_step_max`` over 16 mismatch samples (line bench).
   * - DR12
     - ``cal_fail`` at k = 15 discarded a valid acquisition there.
     - Minor
     - ``cal_fail`` only after k = 15 was tried.
     - RTL bench, a calibration that can't succeed and one that succeeds at the top code.
   * - DR13
     - A restart did not park the strobe.
     - Minor
     - A pending restart holds ``park`` high.
     - RTL bench, restart case.
   * - DR14
     - TSPC nodes leak when ``ref`` stops, which can give a spurious ``clk_ctl`` edge.
     - Minor
     - The watchdog needs four edges to release.
     - div8 run with ``ref`` stopped (pending).
   * - DR15
     - A fixed 32-cycle bias wait was shorter than the bias settling.
     - Minor
     - The wait comes from the bias_ref run at the slow corner.
     - Not fixed yet. A scratch run gives a start-up of 206 ns at slow against a wait of 8 ``clk_ctl`` cycles, so the case still holds (design notes, bias reference).
   * - DR16
     - The code latches cost 1 to 1.5 mW, not 0.5 mW.
     - Minor
     - Power budget counts 1.2 mW.
     - ``power`` (power bench, pending).
   * - DR17
     - Ten cycles hold about one ``clk_ctl`` edge and no update.
     - Minor
     - The ten-cycle run checks the detector's per-cycle decision of both signs.
     - Loop bench, ten-cycle run.
   * - DR18
     - "A saturated code" in lock detect would clear ``locked`` at every carry.
     - Minor
     - It means the coarse code held at 0 or 15.
     - RTL bench, carries with ``locked`` held.
   * - DR19
     - Updates every 8 cycles rely on the detector's resolving and hold flops sharing the ``ref`` edge.
     - Minor
     - One stale decision still leaves lock within 1,024 cycles.
     - ``lock_time`` (model bench).

Check of the fixes
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - With ``pd`` holding at the fall of ``clk_ctl`` a code had 1.75 T to reach seg0, and one cycle late every decision was one update old.
     - Serious
     - ``pd`` holds in the last ``ref`` cycle before ``clk_ctl`` rises, giving the code 4.75 cycles.
     - Loop bench settling and ten-cycle runs. The flow's constraint on that path is pending.
   * - DR21
     - The slave's toggle could load a mixed code and could lose updates at a fixed read phase.
     - Serious
     - ``code_filter`` loads only a code seen at two successive samples.
     - Strobe bench, changes at the filter's sampling edge.
   * - DR22
     - A dummy load on ``dqs`` matched the wrong edge (32 ps against 25 ps).
     - Serious
     - ``dqs`` is specified with the edge of an out buffer driving one input stage. The dummy is dropped.
     - ``line.edge_sens_ps_per_ps`` and ``slave_delay`` (ms bench).
   * - DR23
     - Carry learning is coarser than one dither step, so a first carry can land 6.7 ps off at slow.
     - Minor
     - The slave budget carries 7 ps for dither or a carry.
     - RTL bench carry case.
   * - DR24
     - The settling run and the strobe bench were far over their CPU budget.
     - Minor
     - Only ``pd`` is on transistors in the settling run, and the latches sit inside the fitted segments.
     - ``loop.cpu_s``.

Second review of the plan
-------------------------

A second reading of the plan and the specification gave five more cases, numbered SR1 to SR5 here. Each was checked with the shortest run or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - With the supply-compensated bias, R falls at 1.71 V, and slow transistors may meet low resistors. The case held: the line bench at ss, 1.71 V, 125 C with low resistors gives a fine range of 0.85 coarse steps (R = 57.7 ps, tc = 67.7 ps) against the required 1.2, so carry learning can fail there.
     - Serious
     - Not fixed yet. R/tc must be sized for this crossing, which also pushes the fixed delay F up (see the design notes on F).
     - Row ``fine_range_low_res`` of the project's configuration (line bench at slow). It stands in the pending list with its figure.
   * - SR2
     - A low sample at the confirm step of acquisition had no defined action. Read as a false detection, stepping would resume and could lock at 2T under supply ripple.
     - Serious
     - A low confirm sample lowers k by one more and confirms again. Upward stepping never resumes after the first high-to-low change.
     - RTL bench, case with the confirm sample forced low.
   * - SR3
     - The model's agreement rows compared two copies of the same fitted delays, and the ten-cycle run stepped the reference period around the locked delay, so a wrong fit could still pass.
     - Serious
     - Superseded by DR30 and DR35. The ten-cycle run steps ``ref``'s period by ±3% around the pair and judges the count, both signs and a correction, and ``same_pair`` needs the whole IP's master, launched at each code of the pair, to straddle the period.
     - Loop bench, ten-cycle run and ``model_pair``.
   * - SR4
     - The slave filter stored one sample and compared it with live ``scode``, and its load enable could fall while the latch flops were clocked, so a mixed code (k+1, 0) could load.
     - Serious
     - The comparator result is captured in one flop on the rising edge of the slave's output, and that flop drives every load enable. The latch takes the stored sample.
     - code_filter runs at tt, slow and fast with code changes at ±20 and ±60 ps around both edges (no mixed code loaded). The strobe bench.
   * - SR5
     - ``park`` could fall during a DQS pulse after ``locked`` was already high, cutting the first strobe pulse to about 8% of a period.
     - Serious
     - ``park`` passes a latch in strobe_buf that is transparent only while the slave output is low, and the controller sets ``locked`` two ``clk_ctl`` cycles after ``park`` falls.
     - strobe_buf runs at three corners (a release during a high pulse waits for the next low). RTL bench checks the order of ``park`` and ``locked``. The strobe bench.

Review of the first loop
------------------------

The first loop was read as built: its netlists, benches, model and RTL, the waveforms of CI's sign-off run, and scratch studies of the segment's minimum path. DR37 to DR41 come from a check of the plan as revised after it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - The segment's fixed delay F was 356 ps at tt, 481 ps at slow and 285 ps at fast (line bench, first loop), so 800 MHz had no lock pair at tt and slow, and 533 MHz none at slow.
     - Serious
     - The minimum path: an inverting segment with a one-inverter input stage, a two-level TG tree with 2 um pfets, one starved stage with wide switches and a restoring inverter. F is 289.6 / 286.5 ps (rise / fall) at tt, 376.9 / 374.3 at slow and 216.1 / 226.5 at fast. Three recorded attempts at F + tc ≤ 312.5 ps (tt, slow) and F < 312.5 ps (slow) failed, so 800 MHz locks at tt without a spare code and not at slow (design notes, Rows out of reach).
     - Line bench ``seg_f_*`` and ``seg_tc_*`` at every corner. ``lock_tt``, ``lock_corners`` (loop bench) and ``range_spare`` (ms bench).
   * - DR26
     - With the minimum master delay longer than a period (F = 330 ps at 800 MHz), codes 0 to 3 sampled low, 4 to 6 high and 7 low, and acquisition confirmed code 6 at 2T, set ``locked`` and released the strobe at T/2.
     - Serious
     - The range guard: a second detector on m2, read by the controller at the minimum code through a window that covers the fine lines' start-up. 48 high reads in a row set ``cal_fail`` and keep the strobe parked.
     - RTL bench cases ``guard_long_line`` (refused at 49% and 51% duty) and ``guard_held_low_2t`` (2.003 T without the guard). ms bench ``guard_q_duty49``, ``guard_q_duty51``, ``guard_expected`` at every corner. Project rows ``false_lock`` (loop bench) and ``false_lock_model`` (model bench) at every corner and rate.
   * - DR27
     - Rise and fall through a segment differed by 40 ps at tt (ten-cycle run, ref to m1) and 85 to 92 ps at slow, so the slave's falling edge ran early by as much, and the line bench averaged both edges.
     - Serious
     - Every delay figure is printed per edge. Inverting segments, equal R on both edges from matched mirror ratios, the restoring inverter's ratio centring the split, and matched chain-buffer fan-outs. The nominal split is 6.8 / 6.5 / 8.0 ps at tt / slow / fast. The split under mismatch (up to 60 ps in slow samples) is open.
     - Project row ``edge_split`` (line bench, every corner). ``slave_delay`` per edge (ms bench). ``split_k0_ps`` in every sample run.
   * - DR28
     - At slow, R/tc was 1.40 with high resistors and 0.85 with low ones: the bias reference's subtraction (alpha = 0.67) turned the resistor's 1.34 spread into 1.54 in current, and the same gain turned its mismatch into the 8.56 ps fine step.
     - Serious
     - Both resistors of bias_ref meet at one regulated node held at a current-insensitive, PTAT-lifted voltage, so both branches scale with the resistor. The spread is 1.28 / 1.37 / 1.40 (slow / tt / fast) and the output's mismatch σ 3.6% (was 5.7%). The largest step under mismatch still exceeds 8 ps in some slow samples, now from the starved stage's own sources.
     - ``line.bias_spread_res`` at every corner. ``fine_step_max`` (16 samples), ``fine_range``, the project's ``fine_range_low_res``.
   * - DR29
     - At 800 MHz, tt, a coarse step's leaf enables switched 70 to 180 ps after the selected tap rose again, and 491 to 623 ps after the latch clock at slow, against a 178 ps window.
     - Serious
     - The code latch captures the Gray code on the rising edge of ``lck``, decodes in the half period that follows, and latches the decoded enables, which drive the mux gates themselves. The ``lck`` buffer was enlarged. The window margin at 800 MHz is +0.5 ps at tt and +104.7 ps at fast. At slow the segment does not reach T/4 at 800 MHz.
     - Line bench ``window_margin_ps`` at every corner and the project row ``code_window`` (tt and fast). ``strobe_no_runt`` and ``strobe_edge_delay`` (strobe bench).
   * - DR30
     - The agreement rows compared the model with itself (``settle_error_pct`` = 0.003 %), because the settling run and the model shared the fitted table, divider, controller and carry codes.
     - Serious
     - The model is the per-edge equation D(k, f) = F + k·tc + R·s(f) + b·s(f)·(1 - s(f)), four terms fitted from five transistor codes. The settling run replays the transistor delays of every code it visits, and ``same_pair`` also needs the ten-cycle run's transistor decisions at the model's pair.
     - ``model_settle`` and ``model_pair`` (loop bench) at every corner and rate. The replay read 4 to 7 ps longer than the whole IP's master, because its sweep held ``ld`` high and its quiet deck let the time step grow over the starved edge; the sweep now loads codes as the IP does and the replay steps at 5 ps at most (replay 1.8 ps long at tt, 800 MHz and 0.5 ps at 533 MHz, scratch fit and replay).
   * - DR31
     - One fit deck at fast started ``bias_ref`` in its zero-current state, and start-up from a supply ramp took 181 to 206 ns against an 80 to 120 ns bias wait.
     - Serious
     - bias_ref has no zero-current operating point and starts in 221 to 243 ns from a zero seed or a 10 ns supply ramp at the three corners (line bench, schematic). Its start-up kick fires once per start, because a kick that re-armed made the reference oscillate at a hot, fast crossing. The controller waits 52 ``clk_ctl`` cycles (520 ns at 100 MHz) and reads the guard through a 48-read window that covers the fine lines' DAC settling (651 to 801 ns). The zero-current point seen in large decks at fast was a false operating point returned with ``bypass=1`` after gmin stepping failed. Such decks run again without bypass.
     - ``line.bias_startup_ns`` at every corner. RTL bench ``bias_wait_cycles``, ``guard_settling_800``, ``guard_settling_533``. The strobe, loop and model benches at fast.
   * - DR32
     - The loop bench took 1,067 to 1,390 CPU seconds a run, and with every row built CI would come to about 500 CPU minutes.
     - Serious
     - The fit measures only the codes its runs use, no transistor run is made where there is no lock pair, and the model bench ends at relock. The loop bench still takes 1,250 to 1,480 CPU s a run and the ms bench up to 900 s.
     - Every bench's ``cpu_s``, and CI's time in the README.
   * - DR33
     - The fine steps were measured behind an input stage, while in the segment the fine line is driven by the mux, whose rising edge has a slow upper half.
     - Moderate
     - A path deck drives the fine line through the segment's own input stage, chain and mux, loaded by the next stage and a dummy.
     - ``fine_step_min``, ``fine_step_max``, ``fine_range`` (line bench).
   * - DR34
     - The fit's driver was not the cell it claimed to copy (1/0.5 um first inverter against 2/1 um), which moved F by 11 ps.
     - Moderate
     - The fit instances ``restore_inv`` itself, and copies div8's input and the reference diode from their cells.
     - Loop bench fit. Tests ``test_divider_input_is_copied_from_the_cell`` and ``test_reference_diode_is_copied_from_the_fine_line``.
   * - DR35
     - The ten-cycle run judged an inner node of the detector while ``pd_q`` stayed 0, and forced codes showed no correction.
     - Moderate
     - The ten-cycle run reads ``pd_q`` where the controller reads it, pulses the controller's clock beforehand so that an update lands inside the ten cycles, and checks that the master delay moves the way the held decision asked. Three loading pulses precede the counted edges: with one, seg3 swallowed its narrowed pulse at 800 MHz and ran the first counted edge at fine code 0 (master 1299 ps against 1238 ps settled, tt), so the first decision was wrong.
     - Loop bench ten-cycle figures at every corner and rate. A scratch master line with the ten-cycle run's ``ref`` wave (tt, 800 MHz): edges 1 to 4 at 1238.0 to 1238.2 ps with three pulses.
   * - DR36
     - The bias nodes settled in 561 ps at tt and 925 ps at slow after a 0 to 31 fine step, against T/8 = 156 ps at 800 MHz.
     - Moderate
     - None beyond the equal-delay carry. The strobe bench measures the edge after each carry.
     - Project row ``strobe_edge_delay`` (strobe bench): worst 6.8 ps across carries at slow, 533 MHz.
   * - DR37
     - A latch of decoded one-hot enables clocked during a coarse step could hold the old enable off and the new one not yet on. The mux output then floats, the segment stops, and its latch never reloads.
     - Serious
     - Flops take the Gray word, so every captured word decodes to exactly one tap, and the hold latches take the enables only after they have settled. They also open while no tap has its leaf and group on, so a set that powers up empty recovers.
     - Line bench ``window_no_tap``: a change swept over about 150 ps around the capture edge in six steps at every corner, 0 cases without a tap. Strobe bench.
   * - DR38
     - With a bias wait of twice the slow start-up, relock came to about 1,030 cycles (1,064 with the 48-cycle release).
     - Serious
     - Relock skips the bias wait, because a reference loss leaves the bias enabled. The fine search halves between f = 31 and f = 0. The worst lock from reset is 718 cycles and the worst relock 449 cycles (rtl bench, both rates).
     - RTL bench ``lock_time_800`` and ``lock_time_533``. ``lock_time`` and ``relock_time`` (model bench).
   * - DR39
     - A segment ending in its last starved stage hands the next input stage an edge whose slew follows 1/I(f), which moves the masters' delay by 15 to 38 ps over the fine range and not the slave's.
     - Serious
     - ``restore_inv`` ends every segment, and the benches drive ``ref`` and ``dqs`` through a copy of it. The next input stage's delay still moves 5.8 to 7.0 ps over the fine range. The benches' driver edge is faster than a segment's output edge, which left the slave 15 to 20 ps short of T/4; a third input stage on the slave's output brings it within 5.5 ps at tt (DR71).
     - Line bench ``next_shift_ps`` and ``edge_sens_ps_per_ps``. ``slave_delay`` at both codes of the pair (ms bench).
   * - DR40
     - A subtraction ratio of 0.3 or less leaves -0.3 to -1.0 %/% of supply coefficient, so ripple jitter at 533 MHz slow reaches about 21 ps with dither.
     - Serious
     - Superseded: the compensation acts at the fine line's bias diodes through 20 MHz (DR64), and the reference no longer subtracts (DR69).
     - ``line.bias_supply_coeff`` and ``vdd_sens_pct_per_pct`` at every corner. ``ripple_jitter`` (ripple bench, not built).
   * - DR41
     - The guard samples m2's falling edge against ``ref``'s low time, so a rise/fall split or the ``ref`` duty cycle moves its threshold: with a 10 ps split a 4 D_rise of 1,260 ps at 800 MHz went unflagged.
     - Serious
     - The guard's D path has one inverter, which puts its core's threshold at -15.7 / -20.7 / -31.7 ps (fast / tt / slow) against the master's 12.5 ps for 1% of duty at 800 MHz, and ``guard_q`` is qualified by pd (DR68). ``ref`` is specified at 50 ± 1%.
     - ms bench ``guard_q_duty49`` and ``guard_q_duty51`` at every corner and rate. RTL bench ``guard_duty_ends``. Loop and model runs at slow, 800 MHz, at 49, 50 and 51% duty.

Review of the corner version
----------------------------

The corner version was read as built, with a scratch run of the whole IP on transistors for its power. DR42 to DR55 come from that review and a check of the plan revised after it. The findings not listed here belong to parts still being built (temperature, matching, guard and controller modes, layout), and stand in ``signoff/pending`` until they are.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR46
     - The whole IP drew 16.2 mW at tt, 800 MHz against 10 mW (power bench, with the controller's Liberty estimate of 1.85 mW). Every coarse chain switched all fifteen buffers at k = 0, every DAC unit stayed on, the code latches' hold clocks switched every cycle, and every controller flop was clocked every cycle.
     - Serious
     - Buffers past the selected group are held, the DAC's nfet units run at half current, and the controller's holding registers sit behind clock gates (power bench: 10.65 mW, controller 1.0 mW of it a Liberty estimate; open, ``power`` pending). A code latch whose hold stage opens only on a change brought the IP to 8.8 mW but broke ``strobe_edge_delay`` in CI and was taken out (design notes, power).
     - Project row ``power`` (power bench, tt, 800 MHz), with its parts by block in the bench's log.
   * - DR54
     - The synthesised controller on transistors would need tens of gigabytes and hours of CPU for two updates, so it can't run in CI.
     - Serious
     - The power bench runs the analog IP on transistors and adds the controller's share as a Liberty estimate: Yosys onto sky130_fd_sc_hd, Icarus on the netlist over two tracking updates with ``pd_q`` dithering, OpenSTA ``report_power`` with the tt Liberty.
     - ``benches/controller_power.py`` inside the power bench, printed as ``controller_mw`` and labelled a Liberty estimate. ``tests/test_controller_power.py`` (report parser, one end-to-end run).
   * - DR55
     - Sizing the line for matching and split before the power cuts would size it twice, since gating the chain, scaling the DAC and reclocking the latch move every edge, R, tc and the window again. A DAC at 1/N of the starved current also slows its bias nodes.
     - Serious
     - The power cuts come first, then the bias reference over temperature, then the sizing for matching and the guard. The 0 to 31 bias settling with the half-current DAC is 872.5 ps at slow and 922.5 ps at slow, 25 C, within 925 ps, but 1,308 ps at slow, -40 C (957.5 ps before), which is left to the bias reference over temperature (line bench, schematic). The closed loop's rows come first in the limits, since signoff starts runs in row order.
     - ``bias_settle_ps`` of the line bench at every corner. The line, ms, strobe and loop rows run again on the cut line in CI.

Found while building
--------------------

Cases met while building the corners, outside the reviews, that changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At tt, 800 MHz the lock pair sits at k = 0, where carry learning can step neither down (no code below) nor up (out of fine range), and the controller set ``cal_fail`` on a good line.
     - Serious
     - When neither probe is in fine range the controller keeps the default carries (f_up = f_dn = 10), restores equal codes and goes on to lock. The walk after each carry corrects them.
     - RTL bench case ``carry_unreachable_k0`` (locks in 551 cycles). Model bench at tt, 800 MHz (locks in 574 cycles).
   * - B2
     - At fast (-40 C) ngspice finds no operating point for the master line's or the whole IP's deck: gmin and source stepping fail, and with bypass on the true gmin stepping gives a false one. The fast ms and loop runs went past their time-outs, and the whole CI run past two hours.
     - Serious (sign-off)
     - A run that reports a failed gmin stepping starts again from its own operating point at 27 C as ``.nodeset``; later decks of the run start that way. Each ngspice run reserves its memory in a table shared by the benches.
     - ``tests/test_spice.py`` (stand-in ngspice: doubt, warm guess, run without bypass, memory reservations). ms, loop and strobe benches at fast.
   * - B3
     - At slow, 800 MHz, where the guard must refuse, pd and pd_guard on transistors kept their power-up decisions: ``hold`` rose after the point where pd's hold flop loads (about 490 ps after ``ref``), about 500 ps after ``ref`` from the model's divider and 445 ps from div8, so the controller read the guard low, walked the coarse code to 15 and refused only there.
     - Serious
     - The model's divider takes its bridges' ramp and step off the fitted delays, and div8's hold flop is clocked two inverters earlier, so ``hold`` rises 346 ps after ``ref`` at slow (192 ps at fast).
     - Loop bench at slow, 800 MHz: transistor acquisition from reset against the model's (``acquire_transistor_codes``, ``settle_error_pct``, ``same_pair``). ``tests/test_loop.py`` (model divider's ``hold`` on each edge).
   * - B5
     - Held coarse taps sit low, but a segment whose input idles low has its taps high, so a load through ``ld`` at idle that enabled a group sent a runt through the segment: the fit sweep's feed counted seven pulses for six. Held taps sitting high broke the measured segment instead, whose input idles high.
     - Moderate
     - The fit sweep's feed stays at coarse code 0 with the measured fine code. Masters change codes only in the window, and the controller's coarse steps are one code, whose new tap is driven by a running buffer. A slave load across a group at idle can still put one runt on the slave output while the strobe is parked.
     - Loop and model benches' fit sweeps at every corner (the sweep waits 3 ns after a coarse step). Strobe bench (slave loads while parked).
   * - B6
     - With mismatch the ms decks' operating point twice left pd's sampling flop, whose slave latch holds while ``ref`` is low, at its balance point (output at 1.06 and 0.25 V), and the bench stopped without a figure.
     - Moderate (sign-off)
     - The master, guard and detector decks start every held latch of pd and pd_guard in the nominal operating point's state through ``.ic``. The first ``ref`` edge overwrites the sampler before any decision is read.
     - ms bench at tt, 800 MHz, sample 2 (runs through). ``tests/test_ms.py`` (the held latches' nodes and levels).
   * - B7
     - Devices added to a cell move the fixed-seed mismatch draw of every device after them. The held coarse chain's devices moved ``fine_step_max`` from 7.18 to 8.60 ps and ``slave_delay`` from 23.8 to 36.3 ps with the fine line and slave unchanged, and a half-current DAC judged by its own branch's draw was blamed for the same fine-step misses.
     - Serious
     - Open: the starved sources are to be sized for matching, so that the rows hold over draws. ``fine_step_max`` and ``slave_delay`` stand in ``signoff/pending``.
     - ``fine_step_max`` (16 slow samples, line bench; 16 more at a second seed with ``signoff sim --seed 2``, design notes, power) and ``slave_delay`` (12 samples, ms bench).

Review of the power version
---------------------------

The power version was read as built, with the line bench run at temperatures that no row named, a behavioural loop under ripple and an AC deck of the fine line's reference mirrors. DR42 to DR45 and DR51 to DR53 came from the review of the corner version and the check after it; DR56 to DR67 from the review of the power version and the check after it. The findings not listed here belong to parts still being built (matching, guard, controller timing and modes, layout), and stand in ``signoff/pending`` until they are.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR42
     - On a typical die the bias current fell from 16.6 to 5.5 uA between -40 and 125 C, so F reached 358 ps at 125 C and no lock pair existed at 800 MHz above about 80 C, while in the cold the fine range fell to 1.18 coarse steps (0.98 at slow).
     - Serious
     - A new bias reference on the threshold difference of a high-Vt pfet diode and a low-Vt pfet follower across R1, with the supply term through R2 to an nfet diode and R3 to ground, all res_high_po. The current falls 9 to 11% from 25 to 125 C at every corner (12.81 / 11.29 / 10.11 uA at tt), and F at tt, 125 C is 289.0 / 296.2 ps.
     - ``fine_range`` and ``fine_step_positive_corners`` at every corner at -40, 25 and 125 C (line bench), ``lock_pair_hot`` (ms bench, tt, 125 C, 800 MHz).
   * - DR43
     - The rise/fall split swung from 26.1 ps at tt, -40 C to 13.1 ps at tt, 125 C, and reached 83.8 ps at ss, -40 C, while the sign-off corners read 5.5 to 8.1 ps.
     - Serious
     - Open: the standard pfets' pull-ups hold their delay over temperature while every nfet's pull-downs slow by about a quarter, so matching flavours does not help; the only tracking pull-up is the 0.35 um low-Vt pfet, which costs hot F. Three recorded attempts reach 21.9 ps at best. The flat current takes the hot fast case from 72 to 12 ps. ``edge_split`` stands in ``signoff/pending`` at 61.5 ps (slow, -40 C).
     - Project row ``edge_split`` at every corner at -40, 25 and 125 C (line bench), with three records under ``doc/out_of_reach/``.
   * - DR51
     - The bias targets contradicted each other: a hot typical die needs at least 9.1 uA for F near 300 ps, while the slow corner allows at most about 8.0 uA before the low-resistor fine range falls to 1.2, and ss silicon carried 1.3 times the typical current.
     - Serious
     - Absolute targets, met by the new reference: 10.11 uA on a typical die at 125 C, 7.55 uA at slow, a fall of at most 11.2% from 25 to 125 C. F at tt, 25 C is 1.2 / 1.5 ps longer than before (280.9 / 277.2 ps), and the falling F at tt, 125 C is 19.0 ps over its 25 C value against 15 ps, because fast runs at 1.29 times typical and more typical current would push fast past its fine-range bound.
     - ``fine_range_low_res`` (1.221 at slow), ``fine_range`` at every corner and temperature, ``lock_pair_hot``. Design notes, bias reference over temperature (three attempts with their currents).
   * - DR52
     - ``ms.spare_coarse`` never consults the guard, and ``code_window`` was judged only at tt and fast at their own temperatures, while a typical die at 125 C read -75 ps.
     - Serious
     - The window at tt, 800 MHz, 125 C has a project row, and the window run takes its rate from the row. It reads +5.9 ps with the new reference. The guard rows at both duty ends come with the guard's sizing for the duty range.
     - Project row ``code_window_hot`` (line bench, tt, 800 MHz, 125 C).
   * - DR56
     - The limits gave each ``out_of_reach`` entry as a sentence, while signoff reads every entry as the file of one attempt's record, so four rows reported a missing file in place of their own result, and a run that timed out under one of them showed only in its log.
     - Moderate
     - The limits name one record an attempt under ``doc/out_of_reach/`` (the segment floor's three attempts and the model pair's three), and each record gives the change, its figures and the run that made them. The project's ``tool:`` row for it is gone.
     - signoff's own reading of the records (``signoff lock`` and every ``signoff run``).
   * - DR57
     - The studied temperature fix made 80% of R1 an n+ diffusion resistor, which leaves the specification's res_high_po-referenced mirror and has no mismatch model.
     - Serious
     - Every resistor of the new reference is res_high_po, and its process and temperature shape comes from the two pfets' threshold difference (DR69). A structure test holds the cell to res_high_po.
     - ``tests/test_bias.py`` (resistor flavours, with a diffusion case that must fail). ``fine_range``, ``fine_step_positive_corners`` and ``lock_pair_hot``.
   * - DR58
     - The supply compensation stopped below the ripple frequency, with an estimate of 19 to 25 ps of ripple jitter and no ripple bench to shape the new reference.
     - Serious
     - The ripple bench was built with the reference, and a supply term at the fine line's bias diodes carries the compensation through 20 MHz (DR64).
     - ``ripple_jitter`` at every corner (ripple bench), the line bench's DC and 20 MHz coefficients.
   * - DR59
     - ``fine_step_max`` (7.18 ps before, 8.47 ps after) and ``slave_delay`` (23.8 ps before, 36.9 ps after) were missed again once the held chain's new devices changed the fixed-seed mismatch draw of every later device.
     - Serious
     - Open: both rows stand in ``signoff/pending`` as regressions, which the starved sources' sizing for matching repairs.
     - ``fine_step_max`` (16 slow samples, line bench), ``slave_delay`` (12 samples, ms bench).
   * - DR60
     - The benches' own time-outs counted wall-clock seconds, so another simulation on the machine could stop a run and the figure depended on the load.
     - Moderate
     - The project's ngspice runs have no time-out of their own. Every transient carries a count of time points, twenty times its span over its largest step, and stops with an error naming the count when it reaches it. Every search is bounded by its count of runs or rounds. Only the bench's ``minutes`` in the sign-off configuration bounds time.
     - ``tests/test_spice.py`` (a real ngspice run over its count fails with the count named, and an event stop is not read as the limit).
   * - DR61
     - ``model_pair`` needs the model within about 0.2 ps of the whole IP's master, while the IP's own master scatters 0.2 to 0.4 ps from edge to edge, and three recorded attempts each moved the pair at one point and lost it, or ``model_settle``, at another.
     - Moderate
     - None: the row stays printed and unmet, and the limits name the three attempts' records. ``model_settle`` carries the model's agreement.
     - ``model_pair`` (loop bench, printed, unmet), with its records.
   * - DR62
     - The controller synthesised onto sky130_fd_sc_hd and timed in OpenSTA with ideal clocks at 100 MHz and a 5% derate misses setup by 13.0 ns at ss_100C_1v60 and 17.5 ns at ss_n40C_1v60, on about thirty gates of carry and fine-code arithmetic.
     - Serious
     - Open: the arithmetic is to be spread over ``clk_ctl`` cycles with no multicycle exception that the logic does not enforce. ``flow_slack_slow`` stands in ``signoff/pending``.
     - ``flow_slack_slow`` (pending), and a timing bench on the synthesised netlist until the flow exists.
   * - DR63
     - The all-poly candidate gave 5.99 uA at slow and 16.67 uA at fast, 125 C, which projects to a worst slow step near 10 ps and a hot fast range near 0.96.
     - Serious
     - The new reference gives 7.55 uA at slow, 12.92 uA at fast, 125 C (fine range 1.212; the bound in this kit is near 13.0 uA) and 1.71 for hot fast over hot slow. In 16 slow samples the largest fine step is 8.75 ps on the merged draw, so ``fine_step_max`` stays a regression for the matching work.
     - ``fine_range`` at fast, 125 C, ``fine_step_max`` (16 slow samples). Design notes, bias reference over temperature (each attempt's projected slow step and hot fast range).
   * - DR64
     - The fine line's reference mirrors pass only 0.22 (``vbp``) and 0.05 (``vbn``) of a 20 MHz supply change at slow, so the starved current's coefficient at 20 MHz was +0.33 / +0.13 %/%, whatever the reference does.
     - Serious
     - The bias diodes sit in their own wells, held still (nwell) or moved with vdd (isolated pwell) above a few MHz by 400 kohm and 0.25 pF, and two small transconductors with cancelling DAC units add the rest. The transconductors' bodies stay on the rails, where the whole IP's operating point at fast converges. The coefficient at 20 MHz is -2.12 / -2.11 %/% at tt against -2.34 / -2.13 at DC (pfet / nfet), -2.35 / -2.16 at slow and -1.78 / -1.87 at fast, and the 0 to 31 settling is 887.5 ps at slow.
     - The line bench's ``starved_vdd_coef_dc_*`` and ``starved_vdd_coef_20mhz_*`` at every corner, ``bias_settle_ps``, ``tests/test_starved.py``.
   * - DR65
     - A ripple bench with the codes held leaves out the loop's response: the master carries four times the slave's ripple, so the detector follows it and the code walks over three or four codes, which in a behavioural loop added 2 to 12 ps.
     - Serious
     - The ripple bench measures the segment's own 20 MHz sensitivity, runs the controller's tracking law on a master of four segments over 1,200 to 1,320 phases and start codes, and replays the worst sequence through ``code_filter`` on transistors for three ripple periods. Its figure includes the code motion (3.6 to 4.8 ps) and says that it is ripple jitter from a noiseless transient: 17.1, 19.0 and 14.1 ps at tt, slow and fast.
     - ``ripple_jitter`` at every corner (ripple bench). ``tests/test_ripple.py`` (TIE, worst case in both orders, the code sequence, garbled input).
   * - DR67
     - CI took 55.4 minutes on 8 cores here for 362 CPU minutes of bench runs, and machines of the same kind run the same decks two to three times slower, so an hour could not hold there and a run past 120 minutes would not land.
     - Moderate
     - The loop bench's ten-cycle run is one whole-IP session, parsed beside the settling run, with one transient at the settled pair, so no early run is cancelled and no second guess or parse is made. The ms bench's master search aims from the master's own offset and pd's turn, and a sample's CPU fell from 405 to 727 s to 80 to 180 s. In the clean-clone CI run of aeb326f on this machine the benches other than power took 163 CPU minutes (loop 76, ms 44, line 18, ripple 10, model 8, strobe 6). ``ci_time`` stays in ``signoff/pending`` until the hour holds on the slower machines.
     - The CPU seconds that every bench prints, and CI's own time in the README.
   * - DR68
     - Typical die, 800 MHz, 125 C, master 54 ps short of a period: the guard read m2 high at 51% duty, refusing a lockable line.
     - Serious
     - ``guard_q`` also needs pd reading the master late.
     - ``guard_refusal`` and ``guard_refusal_hot`` (ms bench).
   * - DR69
     - Typical die at 1.71 V, 125 C: fine range 1.07, fast 0.87; the reference's negative supply coefficient raised the current as the supply fell.
     - Serious
     - Reference flat with supply, top-up above 1.75 V.
     - ``fine_range_low_supply``.
   * - DR70
     - Typical die, 1.71 V, 25 C: no 800 MHz lock pair (master 1,281 ps at the shortest code); the reference no longer rose as the supply fell.
     - Serious
     - Boost branch: below 125 C, the core over 0.85 outweighs the top-up.
     - ``lock_pair_low_supply``.
   * - DR71
     - Fixed-seed samples: slave up to 32 ps off T/4; nominal 17 ps short, nfet-edge mismatch σ 13 ps.
     - Serious
     - Third input stage on the slave's output centres it; longer sources closed the cold-range/slow-step window.
     - ``slave_delay`` (ms bench).
   * - DR72
     - Twelve fixed-seed draws, 800 MHz: slave 33.1 ps off T/4 in draw 7; six draws hid it.
     - Serious
     - Open: matching needs twice the source length, which loses cold fine range and slows the bias.
     - ``slave_delay_draws`` (ms bench), pending.
   * - DR73
     - README named a segment's output edge (69–71 ps) for ``ref`` and ``dqs``; the slave is centred for the benches' 31–36 ps edge.
     - Moderate
     - README names the benches' edge; slower edges make the slave late.
     - None; documents only.
