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
     - RTL bench, carries both ways (delay change within two fine steps, ``locked`` held). The strobe bench's per-edge slave delay is pending.
   * - DR2
     - R = 1.3 tc at typical gave R/tc of about 0.95 at the slow corner, because res_high_po moves the fine line by 1.13 while CMOS moves by 1.55.
     - Serious
     - R is about 2 tc at typical. R, tc and F are measured apart at every corner.
     - ``fine_range`` at every corner (line bench). Crossings outside CI are pending.
   * - DR3
     - F was underestimated (178 to 208 ps at typical), so 1.55 (F + tc) exceeded 312.5 ps at 800 MHz, slow.
     - Serious
     - Tap 0 is the input stage, the latch has its own clock buffer, the mux is sized for speed.
     - Line bench F and tc at every corner. ``range_spare`` (ms bench) is pending.
   * - DR4
     - The ``dqs`` input stage sat outside the cancelled path, so the slave ran T/4 + 50 to 80 ps.
     - Serious
     - The input stage is part of every segment, and the detector's clock path copies it.
     - ``slave_delay`` and ``slave_delay_corners`` (ms bench, pending).
   * - DR5
     - The CMOS supply sensitivity was taken as -0.8 %/% instead of -1.4 to -2.6 %/%, so ripple jitter reached 22 to 27 ps.
     - Serious
     - Supply-compensated segment: the bias current has a designed negative supply coefficient.
     - ``line.vdd_sens_pct_per_pct`` at every corner. ``ripple_jitter`` (ripple bench) is pending.
   * - DR6
     - At 800 MHz the watchdog's toggle and ``clk_reg`` were both 100 MHz, so a false ``ref_lost`` came with p = 1/64, and the toggle sat in the domain it reset.
     - Serious
     - Toggle every second ``clk_ctl`` cycle, reset only by ``rst_n``. Six cycles flag, four edges release.
     - RTL bench, reference loss and return. Phase sweep case and the model rows are pending.
   * - DR7
     - A multi-bit slave change could be captured mid-burst, giving (k+1, 0) for one edge.
     - Serious
     - Replaced by the two-sample filter of DR21 and SR4.
     - Strobe bench (pending).
   * - DR8
     - A 0 to 31 DAC step settled over 2 to 8 ns with decoupled bias nodes.
     - Serious
     - Carries go to the equal-delay code, and the bias nodes settle within T/8.
     - ``line.bias_settle_ps`` at every corner.
   * - DR9
     - The slave powered up with any code and its first load could cut a 230 ps low pulse.
     - Serious
     - While parked, ``sld`` loads the slave asynchronously before ``park`` falls.
     - RTL bench checks that ``park`` falls only after ``sld``. Strobe bench from a far power-up code is pending.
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
     - ``lock_time`` (model bench, pending).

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
     - Strobe bench (pending).
   * - DR22
     - A dummy load on ``dqs`` matched the wrong edge (32 ps against 25 ps).
     - Serious
     - ``dqs`` is specified with the edge of an out buffer driving one input stage. The dummy is dropped.
     - ``line.edge_sens_ps_per_ps``. The ms bench is pending.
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
     - The ten-cycle run holds the period at 1/fclk and steps the master between the settled pair's two codes. ``locked`` needs a 1 at the low code and a 0 at the high code in every cycle.
     - Loop bench, ten-cycle run.
   * - SR4
     - The slave filter stored one sample and compared it with live ``scode``, and its load enable could fall while the latch flops were clocked, so a mixed code (k+1, 0) could load.
     - Serious
     - The comparator result is captured in one flop on the rising edge of the slave's output, and that flop drives every load enable. The latch takes the stored sample.
     - code_filter runs at tt, slow and fast with code changes at ±20 and ±60 ps around both edges (no mixed code loaded). The strobe bench is pending.
   * - SR5
     - ``park`` could fall during a DQS pulse after ``locked`` was already high, cutting the first strobe pulse to about 8% of a period.
     - Serious
     - ``park`` passes a latch in strobe_buf that is transparent only while the slave output is low, and the controller sets ``locked`` two ``clk_ctl`` cycles after ``park`` falls.
     - strobe_buf runs at three corners (a release during a high pulse waits for the next low). RTL bench checks the order of ``park`` and ``locked``. The strobe bench is pending.
