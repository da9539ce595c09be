# Design notes

Each entry is a design failure met while building Sabrik, with its cause and the fix. Figures name the run that made them. All are schematic figures. Figures that name no bench come from the block's own scratch testbench at the corner given, driven through a 50 ohm source and an inverter pair; those scratch decks were not committed.

## Coarse chain and tap mux

- **A four-level tree of two-input TGs was slow and loaded the taps unequally.** With shared select lines a leaf TG is on in every pair, so half the taps carried an extra internal node. The coarse step came out at 58 to 61 ps and uneven from code to code, and the tree alone took 126 to 149 ps (tt, scratch deck of the chain and mux). We now decode every leaf from all four select bits and use two levels of four TGs. Every unselected tap sees one off gate, and the path carries about half the diffusion. The mux takes 62 ps and the steps are flat to 0.4 ps at tt.
- **The LVT pfet was too slow for the chain.** Its minimum length in the PDK's bins is 0.35 um, which made the coarse step 95 ps at tt against 63 ps with the standard pfet at 0.15 um, although its supply sensitivity was better (-1.09 against -1.46 %/%). Only the nfets are LVT, which makes them about 11% faster.
- **A larger mux pfet made the slow corner worse once wire loads were in.** Going from 0.6/0.48 to 1.2/0.96 raised the input-to-mux delay at k = 0 from 177 to 180 ps at slow, because the group-node wire capacitance dominates there.
- **The coarse step is 51 ps at tt, not 38 ps.** A sweep of two-inverter buffers with real tap loads found a floor near 45 ps. The fine range and the fixed delay were resized around 51 ps, and the slow corner at 800 MHz is the tight end of the range budget.

## Detector, divider and strobe buffer

- **The detector's offset was the flop's setup time.** With matched inverters on D and CK the offset was -41 ps (tt). Two extra inverters on the sampling clock, the last one small, move it to +0.2 ps at tt, -7.3 ps at slow and +4.9 ps at fast (bisection to 1 ps). A dummy inverter on D keeps both input stages equally loaded. The offset is not monotonic in the last inverter's size, so it must be rechecked after any resize.
- **The first strobe buffer was slow and loaded the slave unlike a master.** A NOR gate behind a small inverter took about 230 ps. The buffer now starts with the segment's own input stage, so the slave's out buffer sees the same load as every master segment, followed by a NAND park gate and one output inverter (184 ps at tt, rise against fall within 0.8 ps).
- **The stopped divider slips its count.** With ``ref`` stopped high for 1 us at slow the TSPC nodes leak through mid-rail, and the first ``clk_ctl`` cycle after the restart is short (6.24 ns, high for about one reference cycle). The static retiming flops keep ``clk_ctl`` itself free of edges during the stop. The watchdog's four-edge release covers the short cycle, so no keeper was added.

## Controller

- **d_cosim drops vector bits above 31.** ngspice's Verilator glue shifts a plain int, so a 40-bit output lost its top bits. The wrapper's output vector is 32 bits and leaves out ``en`` and ``rdata``, which no transistor block reads.
- **vlnggen names its library after the first .v argument.** Given only .sv files it left the library in its object folder. The wrapper is passed through a .v link, and Verilator still parses it as SystemVerilog.
- **Verilator starts every flop at zero.** The chained asynchronous reset then sees no edge and only acts at a clock edge, so ``park`` reads 0 until the first clock. Every deck holds ``rst_n`` low across edges of both clocks.
- **A zero-delay simulation can't show the watchdog's sampling hazard.** A broken toggle passed the first bench. The bench now puts a random level into the first synchroniser flop whenever a ``clk_reg`` edge lands within 20 ps of a toggle change, and the broken toggle is caught.

- **Two d_cosim controllers in one deck crashed ngspice.** A second instance of the Verilator library in the smoke deck ended the run with a segmentation fault. The smoke deck keeps one instance with the guard low, and the refusal is covered by the Icarus and Verilator bench.
- **A relock repeated the bias wait.** ``ref_lost`` holds the ``clk_ctl`` domain in reset, the wait counter included, so the guard was read 44 ``clk_ctl`` cycles after ``ref_lost`` fell (rtl bench). A flag that only ``rst_n``, restart and enable low clear now skips the wait, and ``en`` stays high through a loss.
- **The one-code fine walk left little margin once the bias wait was counted.** With a 42-cycle wait the slowest lock (pair at coarse 14, near f = 4) took 877 cycles at 800 MHz (rtl bench). The fine search now halves between f = 31 and f = 0, as carry learning already did.
- **A guard read too early refused good lines.** Each fine line's DAC mirror settles to 1% only 651 ns (tt) and 801 ns (slow) after power-up, and until then the line is long, so the guard could read high at the minimum code on a line that is inside its range once settled. The guard is read at every ``clk_ctl`` cycle after the 44-cycle wait. The first low read ends the window, and only 48 high reads in a row set ``cal_fail``.
- **Acquisition right after a late low guard read failed on a settling line.** In the rtl bench at 800 MHz, with the line 15 ps inside the guard's threshold and settling with τ = 150 ns, the guard read low at 628 ns and the carry-learning probe at 718 ns still saw the line 8 ps long a segment. The probe one coarse code up sampled low, no step down exists at k = 0, and ``cal_fail`` was set on a good line. A low read after high reads now waits 16 ``clk_ctl`` cycles before acquisition. The worst lock from reset is 718 cycles and the worst relock 449 (rtl bench, both rates).
- **A still-drifting line learns wrong carries (open).** When the guard reads low at once but the line is still 10 to 40 ps long a segment, f_up is off by up to 9 codes and the fine search can start one coarse code low (scratch bench, Icarus, behavioural line). Every such run locks on T, and the walks in tracking correct the carries later, but the first carries can move the strobe by about 10 ps. The fix belongs in the fine line's start-up.
- **Carry learning at k = 0 set ``cal_fail`` on a good line.** At tt, 800 MHz the pair sits at k = 0, because F is about 286 ps against T/4 = 312.5 ps. The probe one coarse code up still read low at f = 31, and there is no code below k = 0 (model bench, tt and slow, 800 MHz). When neither probe is in fine range, the controller now keeps f_up = f_dn = 10, restores equal codes and goes on to lock, and the walk after each carry corrects the carries. The rtl bench case with the pair at k = 0 (R = 60 ps, tc = 38 ps) locks in 551 cycles, and the model at tt, 800 MHz locks in 574.
- **A refusal check hung the bench.** With the guard removed, an unbounded wait for ``cal_fail`` never returned. Every wait in the guard cases is bounded.

## Fine line and bias reference

- **Series DAC switches kicked the bias node.** Switching units on and off pulled their drains to 0 V, so a code step kicked ``vbp`` by about 0.5 V and it took nanoseconds to recover. The units now steer their current between the bias diode and a replica dump diode.
- **Cascodes in triode halved the 15 to 16 step.** ``vcn`` sat at 1.42 V and the unit drains followed the switch node, so that step was 1.64 ps, half its neighbours. Cascode widths followed the bit weight and the step became 3.2 to 3.6 ps. A later pass removed the cascodes and their bias branch, because the long units (0.6/6 and 2/4 um) hold their current without them.
- **Skewed break-before-make drivers made settling worse.** They were tried to stop the switch node collapsing during a changeover, and were dropped.
- **The first bias_ref sink had a stable zero-current state.** A resistor into the source of an NMOS was replaced by a low-Vt diode sink.
- **The bias_ref start-up was too strong.** A pull-down at L = 1 held the core saturated. It is now L = 8 with a low-Vt sense device.
- **bias_ref lost headroom at 1.71 V.** The core and output PMOS went into triode and flattened the supply coefficient. Both are now low-Vt.
- **Four light starved stages did not shorten the line.** With slow input ramps the switches, not the sources, set each stage's delay, at about 40 ps a stage, and R fell to 34 ps with the line still at 263 ps (tt, scratch deck). Two stages with wider switches were kept.
- **Stages starved on one edge only were slower.** The next stage switched only near 0.7 V against the starved current, and the line went to 339 ps with R = 155 ps. Kick devices as positive feedback made it worse.
- **The out buffer's first inverter was the slow part of the line.** At a fan-out of three behind the starved ramp it took about 100 ps at tt. Widening it to 2/1 um cut the segment's fixed delay by 11 ps (line bench, tt).

- **The subtraction amplified the resistor spread.** With I = 2·I0 - Isub and α = 0.67, each branch's voltage moved with its own current, so the output spread 1.54 from low to high resistors at slow (line_bias, old cell), and the same gain of about 3 turned the reference's mismatch into a whole-current error. Weak inversion alone still leaves nVt·ln 1.34, about 13 mV at 125 C, or 10% after the gain. Both resistors now meet at one regulated node, held at two stacked gate voltages minus the sense device's, which cancel as every current scales with the resistor, plus a PTAT drop set by a resistor ratio. The spread is 1.28 at slow, 1.37 at tt and 1.40 at fast, the supply coefficient -2.29, -2.61 and -2.71 %/%, and the mismatch σ of the output 3.6% against 5.7% (32 samples at slow, scratch deck of bias_ref alone).
- **A resistor-free bias for the Vgs device tied the current to the supply.** A grounded-gate pfet made the coefficient +2.0 %/% at tt, and in weak inversion the current ran from 4.5 to 17 uA over the corners (scratch).
- **A current-insensitive sum of gate voltages behaves like a threshold.** It fell 70 mV from tt to slow and took the slow current to 5.3 uA (scratch). The PTAT drop (0.21 V at tt, 0.26 V at slow) restores 8.3 uA.
- **Headroom at 1.71 V.** A separate stack fed by its own pfet copy reached 1.46 V, and the slow coefficient fell to between -0.2 and -1.4 %/% (scratch). The stack now sits on the PTAT diode, the PTAT pair is low-Vt and the pass device is 16/4 um.
- **The new reference started slowly.** With 2.4 uA on nodes of 1 to 5 pF it took 350 to 600 ns, and a hard kick made the PTAT loop overshoot (scratch). The reference now runs at about 10 uA on the same gate area, a follower lifts nr to about 1 V, and na is pulled down until a 1/16 replica of the output passes a twentieth of the current. Start-up from a zero seed and from a 10 ns supply ramp takes 174 to 209 ns (line bench, every corner) and at most 216 ns in four mismatch samples a corner. No operating point stays at zero current.
- **The compensation stops above about 1 MHz.** An AC run at slow gives -2.30 %/% up to 100 kHz, -1.95 at 1 MHz and about 0.7 in magnitude with a leading phase from 3 to 30 MHz. The first cell did the same (1.30 at 10 MHz). This bears on the ripple row, below.
- **The fine range fell to 0.99 coarse steps with low resistors at slow.** The output followed 1/R, so it moved by the full resistor spread (1.28) while tc stayed put. xm1 now runs in strong inversion (6.5/7.3 um, gm/Id about 5), so its gate voltage rises with the current, Vx falls as the resistors fall, and the subtraction cuts the spread to 1.10. R1 went from 63.2 to 54.6 um, which sets the slow current to 7.63 uA, so R is 1.40 coarse steps at slow and 1.27 with low resistors. The largest fine step in 16 slow samples is 7.49 ps. The same density raises the current by 8% at tt and 17% at fast, because the overdrive falls as the mobility rises, and R is then 1.48 and 1.66 coarse steps (line bench). Three attempts were run on the line bench (schematic), each changing only xm1 and R1:

| Attempt | xm1 (um) | R1 (um) | Range, low resistors (slow) | Range (slow / tt / fast) | Largest step, 16 slow samples (ps) | Split (slow / tt / fast, ps) |
|---|---|---|---|---|---|---|
| before | 8.5/5.6 | 63.2 | 0.99 | 1.28 / 1.58 / 1.91 | 6.92 | 6.56 / 7.16 / 7.84 |
| 1 | 4/5.6 | 47.8 | 1.29 | 1.29 / 1.25 / 1.35 | not run | 6.49 / 11.06 / 3.82 |
| 2 (kept) | 6.5/7.3 | 54.6 | 1.27 | 1.40 / 1.48 / 1.66 | 7.49 | 5.52 / 8.11 / 6.77 |
| 3 | 6.2/7.7 | 52 | 1.27 | 1.35 / 1.38 / 1.53 | 7.27 | 5.91 / 9.18 / 5.89 |

Attempt 1 flattened the spread to 1.00, but its current rose by 28% at tt and 46% at fast and the split at tt reached 11.06 ps. Attempt 3 holds every row but leaves 0.8 ps of the split at tt. Raising Ra to restore Vx instead pushed nr to about 1.47 V and turned the slow supply coefficient positive (bias_ref alone), so it was dropped. In the CI run with attempt 2 the line bench reads 1.269 coarse steps with low resistors, 7.49 ps for the largest step over the 16 samples and 8.11 ps for the split at tt, and the loop locks at every corner and rate that has a lock pair.

- **The bias reference looked dead at fast in the strobe and loop fit decks.** Both showed g1 at 0.02 V and iref0 at 0.35 V, the slave never switched, and the fit saw no segment edge until 21 ns. This was not a state of bias_ref. Dynamic gmin stepping failed on the whole deck, and with ``bypass=1`` true gmin stepping returned a point that breaks KCL (78 uA driven into a node whose devices sink 1.4 nA), with every logic node near 0.89 V and 333 to 466 mA from the supply. With resistors in place of bias_ref the deck came back in the same mid-rail state. Without bypass both decks reach the live bias (13.24 uA, 0.48 mA from the supply), and the strobe deck gives six slave edges for six DQS edges. bias_ref alone reaches the live state at every corner from the normal operating point, gmin stepping, source stepping, a zero seed and a 10 ns ramp. A deck whose log says that gmin stepping failed is run again without bypass.

- **The start-up kick made bias_ref oscillate with fast transistors, 125 C and low resistors (found at a crossing).** At ff, 1.71 V, 125 C with low resistors and capacitors the line bench's start-up runs ended 2.4% off the operating point: the current ran through a 96 ns relaxation cycle between 6.85 and 8.98 uA (`make crossings`, fast_hot_low, schematic). Ip is PTAT over R while the output falls with temperature, so there the output settles at 5.3 uA, below the kick's threshold of Ip/20 on a 1/16 replica. The kick released once the current passed the threshold, the current sagged back under it, and the kick fired again. Two fixes were run (line bench, schematic):

| Change | Start-up tt / slow / fast (ns) | Crossing fast_hot_low |
|---|---|---|
| before | 236 / 208 / 195 | oscillates, 6.85 to 8.98 uA |
| replica 2/4 um (threshold halved) | 277 / 354 / 211 | 5.34 uA, settles |
| kick latched once per enable, armed by `en` | 349 / 509 / not run | 5.36 uA, settles |
| kick latched once per enable, armed by `st` (kept) | 240 / 221 / 243 | 5.36 uA, settles in 425 ns |

The latch holds kd high once the replica has passed the threshold, so the kick fires once per start and can't re-arm when the output settles below it. Armed by `en`, the latch set during the supply ramp before the reference was up, and the ramp start-up ran without a kick. Armed by `st`, which stays high until g1 rises, the kick fires as before. Current, range, split and window at tt, slow and fast moved by under 0.5% (line bench). The worst start-up at the three corners is now 243 ns (fast), so the controller's bias wait went from 44 to 52 `clk_ctl` cycles (520 ns at 100 MHz, twice 260 ns), and the rtl bench's worst lock from reset went from 718 to 782 cycles.

### Bias reference over temperature: first studies

The present reference gives 16.6, 11.5, 7.7 and 5.5 uA at -40, 25, 85 and 125 C on a typical die, and slow silicon carries more than typical silicon (12.7 against 11.5 uA at 25 C), so a typical die loses its 800 MHz pair when warm and the fine range falls to 0.98 coarse steps at slow, 25 C (line bench, schematic). The output is Vx/R1 - (vdd - Vx)/R2 - Ib. At tt, Vx falls from 0.60 to 0.53 V over the range while the poly resistors rise 9%, so Vx/R1 goes from 48 to 39 uA, and Ib, a PTAT current of 8 to 10.6 uA, is subtracted. The output is a small difference of large terms with a gain of about 3 to 4 from Vx. For 9.1 uA at tt, 125 C and at most 8.0 uA at slow, ss silicon may carry at most 0.83 of the typical current at equal supply, resistors and temperature, so the output must fall with threshold voltage.

Two directions were studied on scratch decks of the reference alone into five fine-line loads (I in uA at -40 / 25 / 125 C; tt 1.8 V nominal, slow 1.71 V high resistors, fast 1.89 V low resistors) and then on the line bench in copies of the project.

| Attempt | Change | tt | slow | fast | slow, low R |
|---|---|---|---|---|---|
| present cell | | 16.57 / 11.50 / 5.48 | 15.49 / 12.65 / 7.65 | 15.55 / 9.45 / 2.47 | 18.03 / 15.00 / 8.45 |
| A1 | Ib = Ip/4, R1 and R2 refitted | 12.60 / 11.52 / 10.91 | 11.98 / 11.88 / 11.40 | 12.06 / 10.90 / 10.37 | 14.68 / 15.28 / 15.40 |
| A3 | Ib = Ip/4, xa1 standard Vt, xm1 a 5 V nfet | 11.68 / 11.49 / 12.73 | 11.33 / 11.07 / 11.96 | 12.58 / 12.52 / 14.24 | 17.55 / 17.33 / 18.17 |
| A7 | Ib = Ip/2, xm1 2.5/7.3 um, outputs 16/2 um | 16.52 / 11.54 / 5.77 | 16.93 / 12.94 / 7.89 | 15.46 / 9.47 / 2.81 | 20.84 / 15.70 / 7.90 |
| B2 | standard pfet diode against a low-Vt pfet, all poly | 11.82 / 11.51 / 10.81 | 6.30 / 6.30 / 5.99 | 18.61 / 17.89 / 16.67 | 7.78 / 7.74 / 7.35 |
| B6 | as B2, R1 60% n+ diffusion | 11.72 / 11.49 / 10.70 | 7.70 / 7.77 / 7.32 | 16.09 / 15.51 / 14.28 | 8.53 / 8.63 / 8.12 |
| B7 | as B2, R1 80% n+ diffusion, start-up and kick | 12.11 / 11.44 / 10.17 | 8.40 / 8.10 / 7.24 | 15.80 / 14.72 / 13.00 | 8.79 / 8.45 / 7.46 |

- **Re-weighting the present topology does not reach the targets.** Every gate voltage in the kit rises at ss (lvt nfet diodes by about 21 mV, standard nfets 15 mV, standard pfets 11 mV, lvt pfets 75 mV; scratch diodes at 125 C), so Vx rises at ss too. Fewer added than subtracted gate voltages need about 1 V of PTAT drop, which takes nr above 1.42 V, where the supply coefficient at slow turns positive. The lowest ss/tt ratio with headroom intact was 1.05 (A3). In every variant that kept slow at 8.0 uA, tt at 125 C ended at 5.6 to 6.0 uA. Seven attempts were run (A1 to A7, three in the table).
- **A threshold difference of two pfets falls on slow silicon.** The current through R1 is Vsg of a standard pfet diode less Vsg of a low-Vt pfet at the same current, about 0.58 V at tt. The low-Vt pfet moves about six times as far over the corners, so the difference drops 70 mV at slow, and with R1 carrying about 2.8 times the output, slow gives 0.71 of the typical current. The difference rises 6% from -40 to 125 C. R2 from R1's end to ground sets the supply coefficient. All in poly (B2), the output followed 1/R and spread 1.23 at slow. With 80% of R1 as n+ diffusion, whose corner spread is about two thirds of the poly's, the subtraction cancels the resistor spread, and the diffusion's larger temperature coefficient (0.142 against 0.055 %/K) makes the output fall about 11% from 25 to 125 C. A flatter output (B6, 60% diffusion) left the fine range at 1.116 coarse steps at fast, 125 C.
- **B7 on the line bench** (schematic, copy of the project): 11.46 / 10.20 uA at tt, 25 / 125 C, 8.13 / 7.27 at slow, 13.01 at fast, 125 C; fine range at least 1.206 coarse steps at every corner and temperature; F at tt, 125 C 288.5 / 295.3 ps (rise / fall) against 358.2 / 359.9; resistor spread 1.03 to 1.11 against 1.07 to 1.27; start-up 101 to 174 ns against up to 380 ns. The supply coefficient at slow is -2.84 %/% at 25 C and -3.16 at 125 C against -0.62 and -2.48, F at tt, 25 C is 0.4 to 0.5 ps longer, and `code_window` at slow, 25 C falls from -88.7 to -150.6 ps as the slow current drops. The output's mismatch sigma is 2.59% at slow against 4.39% (32 samples, scratch), but the kit's diffusion resistor has no mismatch model, so R1's diffusion part is not in that figure. The ms, loop, strobe and power benches and the mismatch samples have not been run on it.

### Bias reference over temperature: threshold difference against the supply term

This section describes the cell as it was built for temperature. Its supply term (R2, R3 and the nfet diode) was taken out for the fine range at 1.71 V (next section).

The reference is now built on a threshold difference of two pfets. A high-Vt pfet diode (`xph`, 73/2 um in five fingers, weak inversion) sets `a` one gate voltage below the supply. A low-Vt pfet (`xpl`, 7.8/2 um, its well tied to its source) follows from `a` to `b`, and R1 from the supply to `b` carries V1 = Vsg(xph) - Vsg(xpl), about 0.35 V at tt. Two resistors leave `b`, R3 to ground and R2 to an nfet diode (10/1 um). The output is the current of `xpl`, which is V1/R1 less the currents of R2 and R3, mirrored once in nfets and once in low-Vt pfets. All three resistors are res_high_po.

- The low-Vt pfet's threshold moves about three times as far as the high-Vt one's over the corners (+71 against +25 mV at ss, 125 C), so V1 and the output fall on slow silicon. The old sum of gate voltages had this dependence the wrong way round.
- The nfet diode at the end of R2 rises at ss and falls at ff, so the R2 current takes back part of the threshold term. With R2 on a plain resistor to ground (the notes' B2), hot fast over hot slow was about 2.0 and fast at 125 C near 17 uA. With 70% of the supply term through the diode it is 1.71.
- `xpl` runs at a higher current density than `xph`, so V1 falls as the current rises. This holds the resistor spread at 1.12 at slow (1.28 for a plain 1/R), and the current is only weakly tied to the resistors: scaling all three by 6% moves the output by about 1.3%. The level is set by the pfet widths, with the resistors scaled inversely.
- The supply term (R2 and R3 from `b`) sets -2.4 %/% at tt, 25 C, as before.
- `xph` at 73/2 um keeps `a` at 0.44 V or more at ss, 1.71 V, -40 C, so `xns` stays in saturation.
- Start-up: `st` stays high until `nd` rises. It pulls `a` down, so both pfets conduct, and pulls `pm` down. There is no kick and no latch. Start-up from a zero seed and from a 10 ns ramp takes 108 to 196 ns on the line bench at every corner and temperature, against 243 ns before, so the controller's bias wait keeps its margin.
- The old PTAT loop, its start-up follower and the latched kick are gone.

Currents of the kept cell in uA (tt is 1.8 V with nominal passives, slow is ss at 1.71 V with high resistors and capacitors, fast is ff at 1.89 V with low ones, slow low-R is ss at 1.71 V with low ones). Every row comes from the line bench (schematic), except the slow low-R row, which comes from the scratch deck of bias_ref alone into five fine-line reference diodes.

| Corner | -40 C | 25 C | 125 C | Fall 25 to 125 C |
|---|---|---|---|---|
| tt | 12.81 | 11.29 | 10.11 | 10.5% |
| slow | 9.41 | 8.31 | 7.55 | 9.1% |
| fast | 16.49 | 14.55 | 12.92 | 11.2% |
| slow, low R (scratch) | 10.76 | 9.41 | 8.49 | 9.8% |

Before, the same rows read 16.57 / 11.50 / 5.48, 15.49 / 12.65 / 7.65, 15.55 / 9.45 / 2.47 and 18.03 / 15.00 / 8.45. Hot fast over hot slow is 1.71. The mismatch sigma of the output at slow, 125 C is 3.1% in 24 samples, against 3.2% for the old cell (scratch).

Line bench on the kept cell, schematic. The tt and fast rows come from `signoff sim signoff/sabrik.toml line --corner C --samples 0 --at temp=-40,25,125`, and the slow rows from `signoff sim signoff/sabrik.toml line --corner slow --samples 16`, which runs the same three temperatures and the 16 mismatch samples.

| Corner | T (C) | I (uA) | Range (coarse) | Range low R | Step min / max (ps) | F rise / fall (ps) | tc rise / fall (ps) | R rise / fall (ps) | Split (ps) | Supply coeff (%/%) | Spread | Start-up zero / ramp (ns) | Segment vdd sens (%/%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 12.81 | 1.471 | | 1.16 / 4.93 | 276.4 / 263.9 | 48.65 / 48.63 | 71.8 / 83.8 | 17.52 | -2.41 | 1.143 | 125 / 132 | -1.38 |
| tt | 25 | 11.29 | 1.464 | | 1.23 / 4.43 | 281.1 / 276.9 | 50.22 / 50.46 | 74.3 / 74.2 | 8.04 | -2.39 | 1.132 | 143 / 150 | -1.03 |
| tt | 125 | 10.11 | 1.280 | | 1.19 / 4.52 | 289.1 / 295.9 | 53.08 / 53.66 | 75.7 / 69.0 | 8.54 | -2.25 | 1.122 | 160 / 168 | -0.74 |
| slow | -40 | 9.41 | 1.539 | 1.351 | 1.58 / 7.20 | 401.6 / 348.6 | 63.26 / 62.72 | 97.8 / 119.3 | 62.19 | -2.81 | 1.143 | 153 / 160 | -1.86 |
| slow | 25 | 8.31 | 1.508 | 1.329 | 1.59 / 6.09 | 393.0 / 364.1 | 64.20 / 64.11 | 97.1 / 105.1 | 34.04 | -2.80 | 1.133 | 172 / 180 | -1.37 |
| slow | 125 | 7.55 | 1.373 | 1.228 | 1.52 / 5.53 | 384.9 / 381.8 | 66.35 / 66.81 | 93.0 / 92.0 | 6.34 | -2.61 | 1.124 | 189 / 196 | -0.97 |
| fast | -40 | 16.49 | 1.527 | | 0.93 / 3.47 | 199.9 / 204.3 | 38.09 / 38.36 | 58.8 / 59.5 | 3.15 | -2.18 | 1.143 | 108 / 115 | -0.89 |
| fast | 25 | 14.55 | 1.356 | | 0.97 / 3.62 | 210.4 / 215.8 | 39.86 / 40.29 | 62.1 / 54.9 | 5.20 | -2.15 | 1.132 | 122 / 131 | -0.69 |
| fast | 125 | 12.92 | 1.212 | | 0.93 / 3.87 | 225.6 / 235.1 | 42.97 / 43.62 | 65.6 / 53.2 | 12.02 | -2.02 | 1.121 | 141 / 148 | -0.50 |

The largest fine step at slow over the 16 samples is 7.97 ps (sample 10, on its rising edge), so `fine_step_max` holds. `fine_range`, `fine_range_low_res`, `fine_step_positive` and `fine_step_positive_corners` hold at every corner and temperature. `edge_split` is still missed in the cold and at fast, 125 C, as before. `code_window` holds at tt (6.2 to 30.5 ps) and fast (124 to 167 ps) and is missed at slow (-152.7 ps at 125 C, against -88.7 ps at slow, 25 C before), because the slow current is now lower, as foreseen with B7 (-150.6 ps).

The ms bench on the kept cell (`signoff sim signoff/sabrik.toml ms --corner tt --samples 0 --at temp=125 --at fclk=800e6`, schematic) finds a lock pair at 800 MHz on a typical die at 125 C. `spare_coarse` is 0, so `lock_pair_hot` is met. The pair is coarse 0, fine 23 and 24, the segment's shortest delay is 292.3 ps against a quarter period of 312.5 ps, and the coarse step is 53.7 ps. The same run gives `slave_delay_corners` 18.5 ps (at most 25) and a master lock error of -11.1 ps. `range_spare` reads 0 there, because F + tc is still over a quarter period.

Against the targets:

- A typical die at 125 C gets 10.11 uA (at least 9.1).
- The slow corner gets 7.55 uA (6.8 to 8.0). The projection from the old worst draw (8.47 ps x 7.63 / 7.55) is 8.56 ps, but the 16 samples on this cell read 7.97 ps at most.
- Fast at 125 C gets 12.92 uA and reads 1.212 coarse steps. At 13.14 uA it read 1.197, so the bound in this kit is near 13.0 uA, not 13.3.
- The fall from 25 to 125 C is 9.1 to 11.2% (at most 12).
- F at tt, 25 C is 281.1 / 276.9 ps, 1.4 and 1.2 ps longer than before (279.7 / 275.7). This target is missed. Fast runs at 1.29 times typical at every temperature, so 11.5 uA at tt, 25 C would need either more than 13.0 uA at fast, 125 C or a fall of more than 12% at fast.
- F at tt, 125 C is 8.0 ps longer on the rising edge and 19.0 ps longer on the falling edge than at 25 C. The falling edge misses the 15 ps target. About 9 ps of it is the current's 10.5% fall, and the rest is the CMOS part of the falling edge, which moved 11 ps more than the rising one with the same current. Holding 15 ps would need about 10.7 uA at tt, 125 C, which at the present ratio of fast to typical gives about 13.6 uA at fast and a fine range near 1.15.
- The supply coefficient is -2.39 %/% at tt, 25 C (-2.02 to -2.81 over the nine points).
- Start-up holds everywhere within 196 ns, and no run ends at zero current.

The reference draws 137 uA from the supply at tt, 25 C with its five outputs, against 121 uA before (scratch), which adds about 0.03 mW to the power row. Most of it is R1's current, about five times the output, which the supply term needs. A copy of the core at half current with a 1:2 nfet mirror would save about 60 uW. In eight scratch forms it changed the temperature slope (12.7 to 16.3% fall at tt) or raised the slow low-R current to 8.5 to 9.0 uA, because the halved pfets don't keep the same narrow-width and length behaviour, so it was not pursued.

The supply coefficient holds further up in frequency than before. An AC run of bias_ref alone (scratch, 25 C) gives these magnitudes in %/%, with the phase in degrees in parentheses, where 180 is the sign at DC:

| Cell | Corner | 100 kHz | 1 MHz | 5 MHz | 20 MHz |
|---|---|---|---|---|---|
| new | tt | 2.39 (178) | 2.35 (163) | 1.70 (105) | 0.51 (30) |
| new | slow | 2.80 (178) | 2.73 (160) | 1.84 (95) | 0.50 (28) |
| old | tt | 2.38 (177) | 2.10 (149) | 0.67 (119) | 0.62 (94) |
| old | slow | 0.63 (174) | 0.56 (121) | 0.08 (5) | 0.45 (63) |

At 20 MHz neither cell compensates.

Enable works as before. With `en` low the reference draws 0.1 to 85 nA (the last at ff, 125 C), and after `en` rises it settles in 140 to 154 ns at tt, 25 C, ss, -40 C and ff, 125 C (scratch, attempt 2).

At the `fast_hot_low` crossing (ff, 1.71 V, 125 C, low resistors) the current is 15.4 uA (scratch), so the fine range there would be near 1.0 coarse step. The sign-off corners don't include it.

#### Attempts

Currents are in uA at -40 / 25 / 125 C. The projected worst slow step is 8.47 ps x 7.63 uA / I(slow, 125 C), from the old worst draw. Where the 16 slow samples were run on the line bench, their largest step follows in parentheses. The fast range is the line bench's `fine_range_coarse` at fast, 125 C where the line bench was run, otherwise it is scaled from 1.212 at 12.92 uA.

| Attempt | Change | tt | slow | fast | slow, low R | Worst slow step (ps) | Fast range, 125 C | Run |
|---|---|---|---|---|---|---|---|---|
| S1 | B2 rebuilt with a high-Vt diode (40/4 um) against a low-Vt follower (40/1 um), R2 to ground | 9.85 / 11.52 / 13.23 | 6.11 / 7.66 / 9.34 | 14.99 / 16.85 / 18.64 | 8.57 / 10.76 / 13.08 | 6.92 | about 0.84 | scratch |
| S2 | as S1 with the `xpl` well tied to `b`, `xph` 100/2 um, `xpl` 20/1 um | 11.06 / 11.47 / 11.96 | 6.85 / 7.42 / 8.14 | 16.36 / 16.57 / 16.77 | 8.70 / 9.38 / 10.23 | 7.94 | about 0.93 | scratch |
| S3 | as S2, R2 to an nfet diode (40/1 um) | 12.08 / 11.52 / 10.73 | 8.92 / 8.54 / 7.98 | 16.16 / 15.37 / 14.28 | 11.74 / 11.22 / 10.47 | 8.10 | about 1.10 | scratch |
| S4 | `xpl` 4/2 um x 2, `xph` 40/2 um, 60% of the supply term through the diode (40/1 um) | 13.10 / 11.52 / 10.12 | 9.95 / 8.78 / 7.82 | 16.48 / 14.47 / 12.63 | 11.43 / 9.96 / 8.77 | 8.26 | about 1.24 | scratch |
| 1 | `xpl` 8/2 um, `xph` 75/2 um, 60% of the supply term through the diode (40/1 um) | 13.13 / 11.48 / 10.22 | 9.49 / 8.31 / 7.51 | 17.03 / 14.91 / 13.14 | 10.65 / 9.23 / 8.28 | 8.60 | 1.197 | line bench, tt, slow, fast at -40, 25, 125 C |
| 2 | as 1, both pfets 1.5% narrower, resistors 1.5% longer | 12.94 / 11.32 / 10.06 | 9.35 / 8.18 / 7.40 | 16.78 / 14.69 / 12.95 | 10.49 / 9.09 / 8.16 | 8.73 (8.105) | 1.210 | line bench, tt, slow, fast at -40, 25, 125 C, 16 slow samples, ms at tt, 125 C, 800 MHz |
| 3 (kept) | as 2, 70% of the supply term through the diode, diode 10/1 um | 12.81 / 11.29 / 10.11 | 9.41 / 8.31 / 7.55 | 16.49 / 14.55 / 12.92 | 10.76 / 9.41 / 8.49 | 8.56 (7.974) | 1.212 | line bench, tt, slow, fast at -40, 25, 125 C, 16 slow samples, ms at tt, 125 C, 800 MHz |

- **S1: the threshold difference alone was too strong on fast silicon.** The fast corner ran at about 1.4 times typical at 125 C, and fast over slow was 2.0.
- **S1: the follower's body effect ate V1.** With its well on the supply, `xpl` sat 0.42 V above its source and V1 fell from about 0.56 to 0.49 V. Its well is now tied to `b`.
- **A narrow high-Vt diode left `xns` in triode.** At 8/4 um `xph` needed 1.53 V, `a` sat at 0.27 V at tt, and the supply coefficient came out near zero. `xph` is now 73/2 um in weak inversion.
- **S4: a narrower `xpl` flattened the process spread but made the current fall faster and the resistor spread grow.** Fast over slow was 1.61, but with fast held at 13 uA the slow corner lands at 8.0 uA and the slow low-R current at 9.1 uA, where the low-R range falls under 1.2.
- **Attempt 1 missed the fine range at fast, 125 C (1.197 coarse steps at 13.14 uA).** Attempt 2 lowers every current by 1.5%. Longer resistors alone moved the current by under 1%, so the pfet widths were narrowed with them.
- **Attempt 2 missed the slow fine step (8.105 ps in sample 10 of 16).** The sample's rising step is 8.1 ps and its falling one 5.4 ps, so the error is in the line's own sources, and the step scales as 1/I. Attempt 3 sends 70% of the supply term through a narrower diode, which pulls fast down against slow (1.71 against 1.75), so the slow current rises 2% with fast held at 12.9 uA. The slow low-R range falls from 1.278 to 1.228 for it.
- **A stack of three nfet diodes on a fourth leg from `b`** was tried to subtract more at the fast corner's high supply only. With `xph` narrowed to 40/2 um to hold the temperature slope it gave 12.58 / 11.51 / 10.38 at tt, 9.19 / 8.50 / 7.87 at slow, 16.32 / 14.84 / 13.12 at fast and 10.69 / 9.78 / 9.00 at slow with low resistors (scratch). Fast over typical at 125 C fell only from 1.29 to 1.26, the slow low-R current rose to 9.0 uA, where the low-R range would be near 1.16, and a typical die held to the fast bound gains 0.2 uA, about 1 ps of F. It was dropped.
- The DAC's fixed-unit count stays at 34. With 33 the fast range would rise by 4.6%, but the slow f = 0 step would rise by 6% and F by about 1 ps, and the slow step is the tighter limit.

### Bias reference over supply: the fine range at 1.71 V

The figures in this section were taken with the cell of 890e31e, before the boost branch of the next section.

The cell of the section above ran the fine range below 1.2 coarse steps at the supply's low end when hot. The line bench at 1.71 V and 125 C (`signoff sim signoff/sabrik.toml line --corner tt,fast --samples 0 --at vdd=1.71 --at temp=125`, schematic, the row `fine_range_low_supply`) read 1.066 on a typical die (11.25 uA, R 63.9 / 61.2 ps, tc 57.4 ps, F 301.3 / 302.9 ps) and 0.875 at fast with low resistors (R 50.1 / 42.6 ps, tc 48.7 ps). The `fine_range` row runs each corner only at its own supply, so neither point had been run.

**Cause.** The reference's supply coefficient (-1.9 to -2.8 %/%) raised the current by about 12% as the supply fell by 5%. R goes as V/I and fell 12 to 13%, while the coarse step, plain CMOS, grew 5%. The coefficient had been set for the ripple, but at 20 MHz the supply term at the bias diodes carries the compensation (section below), and the DC coefficient only moved the fine range with the supply.

**What the fine line needs.** A scratch copy of the line bench's path deck with an ideal current in place of the reference (6, 9 and 13 uA at tt, ss and ff, 1.71, 1.8 and 1.89 V, -40, 25 and 125 C) gives the fine range and F against the current. Interpolated in log-log, the fine range reaches 1.2 at 125 C at 9.9 uA on a typical die at 1.71 V, 10.9 uA on fast silicon at 1.71 V and 8.6 uA on slow silicon at 1.71 V, with either resistor corner, since the ideal current does not see them. F of a hot typical die at 1.8 V stays near 300 ps, where `code_window_hot` read +6.0 ps, only above about 9.5 uA. The interpolation read the old reference's fine range within 2% of the line bench at the points inside the map (1.05 against 1.066 at tt, 1.71 V, 125 C; 1.21 against 1.212 at fast, 1.89 V, 125 C) and 4% high outside it (0.91 against 0.875 at 15.4 uA). A reference whose current rises with the supply, falls on both slow and fast silicon against the typical die by less than the threshold difference alone gives, and changes little with the resistors meets all three.

**A typical die at 1.71 V and 125 C loses its 800 MHz lock pair.** On the ideal-current map its fine range is 1.2 at 9.9 uA, where F is about 312 ps, the quarter period at 800 MHz. Fast silicon carries about 1.2 times the typical current in every form of this reference tried below, and at 1.71 V, 125 C it holds 1.2 only up to 10.9 uA, so the typical die gets 9.0 uA there and F is 319.1 ps (line bench). Its code window at 800 MHz was already -7.8 ps with the old cell. The fine range is the specification's row at every corner, so it is kept, and the specification's lock and spare rows are unmet at that crossing (`lock_corners` and `range_spare` in `signoff/pending`).

#### Attempts

Each attempt was tuned by R1's length so that a typical die at 1.71 V, 125 C carries 9.3 or 9.0 uA, its currents taken from operating points of bias_ref alone into five reference diodes at the 30 points, and its fine range and F projected from the ideal-current map (scratch). "Worst" is the lowest projected fine range over the 27 crossings and slow with low resistors at 1.71 V.

| Attempt | Change from the previous cell | Supply coeff. at tt, -40 / 25 / 125 C (%/%) | ss / tt, ff / tt at 1.8 V, 125 C | Low R over high R at slow | Worst (where) | F at tt, 1.8 V, 125 C (ps) |
|---|---|---|---|---|---|---|
| A | R2, R3 and the nfet diode removed, 9.3 uA | +0.2 / +0.2 / +0.1 | 0.80, 1.25 | 1.25 | 1.10 (slow, low R) | 301.6 |
| B | as A, `xpl` 3/2, 2.5/2 and 2/2 um | +0.2 | 0.81, 1.21 | 1.13, 1.09, 1.04 | 1.175, 1.177, 1.147 (fast, 1.71 V, 125 C; the last slow, low R, -40 C) | 302 |
| C | as B at 3/2 um, R2 to the nfet diode kept (150 and 300 um) | -0.6, -0.4 | 0.78 to 0.79, 1.23 to 1.24 | 1.06 to 1.07 | 1.156 to 1.161 | 304.0 to 304.7 |
| D | as B at 3/2 um, `xph` a standard pfet | +0.2 | 0.76, 1.27 | 1.08 | 1.128 (fast, 1.71 V, 125 C) | 301.7 |
| E | as B at 3/2 um, R4 from vdd into `nd` (1,000 and 2,000 um) | +0.9, +0.6 | 0.83 to 0.85, 1.20 to 1.21 | 1.26, 1.21 | 1.02, 1.09 (slow, low R) | 298.6, 299.9 |
| F | as B at 1.6 to 2/2 um, R4 from vdd through a low-Vt nfet diode into `nd`, 9.0 uA | +0.8 to +1.1 at every temperature | 0.82 to 0.83, 1.21 | 1.13 to 1.17 | 1.18 to 1.20 | 300.3 to 301.5 |
| G (kept) | as B at 1.8/2 um, R4 into `nd` from a standard pfet diode, 9.0 uA | +0.5 / +1.3 / +1.8 | 0.83, 1.19 | 1.05 | 1.21 (fast, 1.71 V, 125 C) | 297.3 |

- **A: without the subtraction the resistor spread came back.** The core alone follows the resistor nearly as 1/R at its old density (1.25 from low to high at slow), so slow with low resistors ran out first.
- **B: a narrower `xpl` flattened the resistor spread but not fast against typical.** In strong inversion its overdrive takes most of the threshold difference, so V1 falls with the current. Fast silicon stayed at 1.21 times typical at 125 C, and with the typical die at 9.3 uA the fast die carried 11.2 uA, above the 10.9 uA that its fine range allows at 1.71 V.
- **C and D made fast worse.** R2's diode brought the negative coefficient back, and a standard-Vt `xph` widened the threshold difference's process spread.
- **E: a plain supply resistor into the mirror diode carried too much of the current.** For +1 %/% it needs about two thirds of the output, which then follows 1/R.
- **F: a linear supply branch holds +1 %/% at every temperature, but its resistor spread costs slow with low resistors**, and with the typical die at 9.0 uA at 1.71 V it carries only 9.5 uA at 1.8 V, 125 C, where F reads about 301 ps.
- **G: the top-up through a pfet diode rises more steeply with the supply than a resistor alone.** At 125 C it adds 1.25 uA at 1.71 V and 1.91 uA at 1.8 V, where F needs it, and at -40 C under 0.3 uA, where F has room. Its share of the output is small, so the resistor spread stays at 1.05.
- **A narrower pfet source in the starved stage (3.8 and 3.6 um against 4.1 um)** raised R on the falling edge, the shorter one at tt and fast when hot, by 7 and 12% at 9 uA (ideal current, scratch). It also lengthened F on the falling edge at tt, 1.8 V, 125 C by 7.8 and 13.8 ps, which would take back more current than the fine range gains, so the stage is unchanged.

#### The kept cell

`xpl` is 1.8/2 um, R1 30.49 um, and the top-up is a standard pfet diode of 2/2 um behind a 4/0.15 um enable switch, with R4 150 um into `nd`. R2, R3, the nfet diode and their switches are gone. V1 is 55 to 90 mV. The top-up carries under 0.3 uA at -40 C and 1.2 to 2.7 uA at 125 C from 1.71 to 1.89 V (scratch operating points). `a` stays at 0.447 V at ss, 1.71 V, -40 C.

Line bench on the kept cell (`make supply-grid`, which runs `signoff sim signoff/sabrik.toml line --corner tt,slow,fast --samples 0 --at vdd=1.71,1.8,1.89 --at temp=-40,25,125`, schematic). The first nine rows are the corners at their own supplies, the last two the row `fine_range_low_supply`:

| Corner | Supply (V) | T (C) | I (uA) | Range (coarse) | Range low R | Step min / max (ps) | F rise / fall (ps) | tc rise / fall (ps) | R rise / fall (ps) | Split (ps) | Reference supply coeff. (%/%) | Starved coeff. at 20 MHz, p / n (%/%) | Start-up (ns) | Window at 800 MHz (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | -40 | 11.97 | 1.563 |  | 1.25 / 5.24 | 281.0 / 270.7 | 48.79 / 48.80 | 76.3 / 89.7 | 15.38 | +0.42 | -2.29 / -2.26 | 143 | +17.7 |
| tt | 1.8 | 25 | 10.28 | 1.590 |  | 1.33 / 4.75 | 288.3 / 285.4 | 50.27 / 50.69 | 80.9 / 80.6 | 7.05 | +1.31 | -2.36 / -2.19 | 165 | +8.9 |
| tt | 1.8 | 125 | 9.90 | 1.305 |  | 1.22 / 4.57 | 290.7 / 297.9 | 53.17 / 53.89 | 76.9 / 70.3 | 8.90 | +1.86 | -2.17 / -1.92 | 183 | +3.4 |
| slow | 1.71 | -40 | 9.37 | 1.531 | 1.426 | 1.58 / 7.24 | 401.8 / 349.6 | 63.54 / 62.87 | 97.3 / 120.3 | 61.37 | +0.25 | -2.25 / -2.58 | 168 | -142.2 |
| slow | 1.71 | 25 | 7.77 | 1.596 | 1.507 | 1.73 / 6.46 | 399.5 / 372.5 | 64.37 / 64.38 | 102.7 / 112.2 | 32.17 | +0.81 | -2.50 / -2.48 | 196 | -162.7 |
| slow | 1.71 | 125 | 7.39 | 1.403 | 1.339 | 1.56 / 5.57 | 386.8 / 384.3 | 66.51 / 67.00 | 94.4 / 94.0 | 5.14 | +1.86 | -2.40 / -2.17 | 215 | -156.3 |
| fast | 1.89 | -40 | 15.11 | 1.648 |  | 1.04 / 3.67 | 205.2 / 210.7 | 38.20 / 38.54 | 63.5 / 64.2 | 4.09 | +0.94 | -2.21 / -1.97 | 125 | +154.4 |
| fast | 1.89 | 25 | 13.42 | 1.445 |  | 1.06 / 3.82 | 215.7 / 221.4 | 39.94 / 40.48 | 66.5 / 58.5 | 5.43 | +1.58 | -2.14 / -1.89 | 143 | +142.2 |
| fast | 1.89 | 125 | 12.89 | 1.214 |  | 0.93 / 3.85 | 225.7 / 235.5 | 43.05 / 43.87 | 65.4 / 53.3 | 12.30 | +1.84 | -1.91 / -1.65 | 161 | +123.8 |
| tt | 1.71 | 125 | 9.04 | 1.310 |  | 1.30 / 4.80 | 316.2 / 319.1 | 56.77 / 57.39 | 80.7 / 75.2 | 4.85 | +1.68 | -2.11 / -1.92 | 195 | -33.6 |
| fast | 1.71 | 125 | 10.85 | 1.224 |  | 1.04 / 4.21 | 259.6 / 264.6 | 48.10 / 48.75 | 71.3 / 59.7 | 8.94 | +1.56 | -1.79 / -1.64 | 180 | +55.3 |

- The fine range holds at all 27 crossings of supply and temperature with typical, slow and fast transistors (doc/supply_grid.md), at least 1.214 coarse steps (fast, 1.89 V, 125 C). Slow with low resistors reads 1.339 at 125 C, against 1.228 before.
- Against the old cell, the typical die at 1.71 V, 125 C went from 1.066 to 1.310 and fast from 0.875 to 1.224. At the corners' own supplies the fine range moved from 1.280 to 1.305 at tt, 125 C, from 1.373 to 1.403 at slow, 125 C and from 1.212 to 1.214 at fast, 125 C.
- F on a typical die at 1.8 V is 288.3 / 285.4 ps at 25 C (281.1 / 276.9 before) and 290.7 / 297.9 ps at 125 C (289.1 / 295.9). The code window at 800 MHz reads +3.4 ps at 125 C (`code_window_hot`, +6.0 before) and +8.9 ps at 25 C (`code_window`, 22.97).
- The reference's own DC coefficient is now +0.3 to +1.9 %/% (+0.4 / +1.3 / +1.9 on a typical die at -40 / 25 / 125 C), while at 20 MHz the starved current's coefficient is -1.65 to -2.58 %/% at the nine corner points (-1.1 to -3.8 before), so the diodes' term, not the reference, sets it. The ripple bench reads 18.85, 16.68 and 14.92 ps at slow, tt and fast (clean-clone CI run of 890e31e, 533 MHz, schematic), against 19.03, 17.12 and 14.15, and 19.97 and 15.24 ps on a typical die at -40 and 125 C (`signoff sim signoff/sabrik.toml ripple --corner tt --at temp=-40,125`), against 18.98 and 15.18.
- Between the loop's tracking and the wells' corner near 2 MHz the segment is no longer compensated, since the reference now moves the current the other way at DC; the specification's ripple row is at 20 MHz, and slower supply changes move master and slave alike, which the loop tracks.
- In 16 slow mismatch samples the largest fine step is 8.52 ps (sample 9) and 8.30 ps (sample 13), the other fourteen 5.25 to 7.11 ps, and the smallest step 0.88 ps (`signoff sim signoff/sabrik.toml line --corner slow --samples 16`), so `fine_step_max` stays a regression on yet another draw.
- Start-up from a zero seed and from a 10 ns ramp takes at most 215 ns (slow, 125 C), within the controller's 260 ns bias wait.
- **The whole IP's ten-cycle run at slow, 533 MHz did not finish.** In the clean-clone CI run of 890e31e the loop bench's settling run there settled on (1, 30)/(1, 29), but the ten-cycle run of the whole IP on transistors failed dynamic gmin stepping at its operating point, and so did its retry from the safe start; the retry from the warm start was still running when the bench reached its 90 minutes, so `model_settle`, `false_lock`, `lock_corners` and `model_pair` have no figure there. The same run converged in the CI run of f3911f8 with the old reference, so the new cell is the change, but which of its nodes stops the gmin stepping is not found yet: an operating-point-only copy of that deck with the new cell ended without output, and with the old cell it converged to a point with `nd` at 0.07 V, which is not the live bias (scratch, bypass on as in the bench). The four rows stand in `signoff/pending` as regressions until the whole IP's operating point converges at slow again.
- **`slave_delay` is missed again on the new draw.** The cell's devices changed in number, which moves the fixed-seed mismatch draw of every later device, as each change of this cell has (Mismatch samples of the slave). In the clean-clone CI run of 890e31e the tt samples read 27.4, 23.3, 21.8, 4.5, 30.9 and 22.7 ps at 533 MHz and 26.9, 22.3, 20.7, 3.2, 30.0 and 23.2 ps at 800 MHz, four of them over 25 ps, against 23.6 ps at worst before. The nominal runs read 14.9 and 17.1 ps. Samples 1 and 5 miss on the rising edge at 533 MHz (-27.4 and -30.9 ps), so the miss is again the split that mismatch in the slave's starved stage puts between its edges, and the row stands in `signoff/pending` as a regression for the same matching work as `fine_step_max`.
- In the clean-clone CI run of 890e31e the ms bench finds the pair on a typical die at 800 MHz, 125 C at coarse 0, spare 0 (`lock_pair_hot`), with no wrong guard read (`guard_refusal_hot`) and a slave error of 18.2 ps. At tt, 25 C the pairs are (3, 19/18) at 533 MHz and (0, 22/21) at 800 MHz, with nominal slave errors of 14.9 and 17.1 ps, and `slave_delay_corners` reads 12.7 to 19.6 ps where there is a pair. The strobe bench's shortest pulse is 44.97% at worst (slow, 800 MHz) and its edge error 16.34 ps at worst, and the loop locks at every corner and rate with a lock pair, with `false_lock` 0.

### Bias reference at 1.71 V: the 800 MHz lock pair below 125 C

The cell of the previous section left a typical die at 1.71 V, 25 C without a lock pair at 800 MHz. The ms bench (`signoff sim signoff/sabrik.toml ms --corner tt --samples 0 --at vdd=1.71 --at temp=25 --at fclk=800e6`, schematic, the row `lock_pair_low_supply`) read `spare_coarse` -1: the segment's shortest delay was 311.7 ps at 9.74 uA, and the master's 1,281.4 ps against a period of 1,250 ps, with `guard_q` reading 1 and no wrong read. At -40 C a pair remained at coarse 0 (segment 302.2 ps). The lock and guard rows run each corner only at its own supply, so the crossing had not been run.

**Cause.** The reference no longer raised its current as the supply fell (9.74 uA at 1.71 V against 10.27 uA at 1.8 V, 25 C), so F grew about 10% for 5% less supply. The fine range at 1.71 V below 125 C had room for more current (1.46 to 1.53 coarse steps on a typical die).

**What the segment needs.** The ms bench read the segment's shortest delay at 311.7 ps with 9.74 uA and 297.7 ps with 11.62 uA (attempt H below), about 843 ps·uA on 1/I, and the whole IP's master is about 33 ps longer than four segments. A pair at 1.71 V, 25 C therefore needs about 10.7 uA. Taking the fine range as 1/I from the supply grid of the previous cell, a typical die at 1.71 V, -40 C holds 1.2 up to about 14.3 uA, fast silicon at 1.71 V, 125 C up to about 11.0 uA, and `code_window_hot` (tt, 1.8 V, 125 C, +3.4 ps) needs about 9.5 uA. The current must rise by about a tenth from 125 to 25 C on a typical die at 1.71 V, on top of what the cell gave, but by no more than a quarter from 25 to -40 C.

#### Attempts

Currents from operating points of bias_ref alone into five reference diodes (scratch), fine range projected as 1/I from the supply grid of 890e31e; H's pair is from the ms bench.

| Attempt | Change from the cell of 890e31e | tt, 1.71 V, -40 / 25 / 125 C (uA) | fast, 1.71 V, 125 C (uA) | tt, 1.8 V, 125 C (uA) | Result |
|---|---|---|---|---|---|
| H | `xpl` 2.2/2 um | 13.96 / 11.62 / 10.53 | 12.60 | 11.40 | pair (0, 27/26) at tt, 1.71 V, 25 C, but fast at 1.71 V, 125 C projects a fine range of 1.05 |
| I | `xpl` 2.2/2 um, top-up removed | 13.95 / 11.43 / 9.16 | 11.07 | 9.24 | `code_window_hot` projects about -3 ps |
| J | core more dependent on temperature: `xpl` 4/4 um, R1 6 to 15 um, `xph` 0.5 to 4 um long, 1 to 10 in parallel | e.g. 15.64 / 11.92 / 9.00 | 10.69 | 9.07 | the 25 to 125 C ratio reached 1.31 to 1.36, but the -40 to 25 C ratio rose with it (1.30 to 1.48), so -40 C projects 1.10 |
| K (kept) | boost: nd fed by 2.4/16 of its own current less a copy of the top-up | 13.72 / 11.21 / 9.02 | 10.98 | 9.88 | below |

- **H and I: the core and the top-up are each needed where the other is not.** The core falls by about a fifth from 25 to 125 C, as a pair at 1.71 V, 25 C needs, but fast silicon carries 1.2 times the typical current, so any core large enough at 25 C is too large on fast silicon at 125 C once the top-up is added. Without the top-up, the hot typical die at 1.8 V falls short.
- **J: a steeper core bends the wrong way.** Its current rises alike from 125 to 25 C and from 25 to -40 C, while the fine range at -40 C allows only a quarter more than at 25 C.
- **K: the larger of the two wins.** The boost's nfet xk (2.4/4 um against xnd's 16/4 um) sinks 0.15 of nd's current from `mx`, xt (as xp4) sources the top-up's current into it, and the pfet diode xmx carries the difference, which xmxo returns into nd. While the top-up is the smaller, nd carries the core over 1 - 0.15 and the top-up cancels; once it is the larger, `mx` rises, the boost carries nothing and nd carries the core plus the top-up. Hot, the top-up wins at every corner but fast at 1.71 V (10.98 against 10.85 uA), so the 125 C rows keep their currents; at 25 and -40 C the boost wins and lifts the current by 2 to 17%, least at 1.89 V and 25 C. The loop through xk and xmxo has a gain of 0.15, so it needs no start-up of its own. xk's width sets the trade: 2.2 um gave 11.01 uA at tt, 1.71 V, 25 C (a projected master of about 1,240 ps at the shortest code, against about 1,234 ps from the segment and master offset measured with 2.4 um) and 2.6 um 11.15 uA at fast, 1.71 V, 125 C (projected fine range 1.19).

#### The kept cell

Supply grid on 57c3a8a (`make supply-grid`, line bench, schematic, doc/supply_grid.md):

- The fine range is at least 1.212 coarse steps at the 27 crossings (fast, 1.71 V, 125 C, at 10.98 uA), 1.275 on a typical die at 1.71 V, -40 C (13.72 uA) and 1.328 at slow, 1.71 V, -40 C. Every point at 125 C reads within 0.002 of the previous cell.
- A typical die at 1.8 V carries 13.88 / 11.34 / 9.885 uA at -40 / 25 / 125 C (11.97 / 10.28 / 9.90 before), with F 271.4 / 257.3, 280.7 / 276.9 and 290.8 / 298.0 ps (rise / fall) and a fine range of 1.338, 1.450 and 1.306. The code window at 800 MHz reads 23.5 ps at 25 C (`code_window`, 8.9 before) and 3.3 ps at 125 C (`code_window_hot`, 3.4).
- Fast at 1.89 V, -40 C carries 17.22 uA (15.11 before) and reads a fine range of 1.449 and a smallest step of 0.878 ps.
- The split grows with the current in the cold: 19.1 ps on a typical die at 1.8 V, -40 C (15.4 before), 66.7 ps at slow, -40 C (61.4) and 34.9 ps at slow, 25 C (32.2), and `edge_split` stays in `signoff/pending`.
- Start-up takes at most 217 ns (slow, 125 C), within the controller's 260 ns bias wait.

ms bench at tt, 1.71 V, 800 MHz (`signoff sim signoff/sabrik.toml ms --corner tt --samples 0 --at vdd=1.71 --at temp=-40,25 --at fclk=800e6`, schematic):

- At 25 C the segment's shortest delay is 300.4 ps and the pair is (0, 29/28), pd turning between masters of 1,243.6 and 1,249.0 ps: `spare_coarse` 0, `lock_pair_low_supply` met, no wrong guard read. The slave error is 21.7 ps.
- At -40 C the segment's shortest delay is 291.1 ps and the pair is (0, 22/21), spare 0. The slave's rising edge misses by 29.0 ps (27.3 ps with the previous cell, same bench): the segment's rise/fall split there is -31.8 ps (-26.1 before), the cold split that `edge_split` records. No row runs the slave at that crossing.
- At 1.71 V, 125 C a typical die keeps 9.02 uA and F = 319.2 ps (line bench, supply grid), past a quarter period at 800 MHz, so it has no lock pair: the ms bench reads a segment of 317.4 ps, a master of 1,300.5 ps at the shortest code and `spare_coarse` -1 (same command at 125 C), and the specification's lock and spare rows stand unmet there in `signoff/pending` (`lock_corners`, `range_spare`).

Clean-clone CI run of 3d7aaba (schematic), against that of 890e31e:

- `lock_pair_low_supply` is met at -40 and 25 C (spare 0), `lock_pair_hot` (spare 0), `guard_refusal` and `guard_refusal_hot` (no wrong read), `code_window` 23.5 ps and `code_window_hot` 3.3 ps.
- Ripple jitter reads 18.75, 17.36 and 13.75 ps at slow, tt and fast (18.85, 16.68 and 14.92 before), and 20.88 ps on a typical die at -40 C (`signoff sim signoff/sabrik.toml ripple --corner tt --at temp=-40` on 57c3a8a, 19.97 before).
- In 16 slow mismatch samples the largest fine step is 7.94 ps (sample 4) and the smallest 1.02 ps, so `fine_step_max` is met on this draw; the draw moves with every cell change, as the matching of the starved sources still has to hold it.
- `slave_delay` misses on this draw too: the tt samples read up to 32.0 ps at 533 MHz (sample 1) and 29.8 ps at 800 MHz, five of twelve over 25 ps, now mostly on the falling edge, with nominal runs of 17.0 and 17.4 ps. It stays a regression in `signoff/pending` for the starved sources' matching.
- The loop locks at tt and fast at both rates with `false_lock` 0, and `same_pair` is now 1 at tt, 533 MHz and fast, 533 MHz, 0 at tt, 800 MHz. At slow, 533 MHz the whole IP's ten-cycle run again ran the loop bench out of its 90 minutes, and the power bench ran out of its 40, so both stay pending without a figure.

### Supply term at the bias diodes

The figures in this section were taken with the reference before its supply redesign (previous section), which gave the starved current a negative DC coefficient.

The reference gives the starved current a negative supply coefficient at DC, but the DAC's reference mirrors pass little of it at 20 MHz. At the ripple frequency the starved current was therefore flat or slightly positive (+0.13 to +0.40 %/%). A term now acts after the mirrors, at the `vbp` and `vbn` diodes, and lowers the starved current as vdd rises from a few MHz to beyond 50 MHz. It has two parts.

- **The diodes' wells.** `xmdp` sits in its own nwell and `xmdn` in an isolated pwell (deep nwell). Each well is tied to its rail through 400 um of res_high_po (about 400 kohm) and held by a 0.25 pF MiM capacitor, the nwell to vss and the pwell to vdd. Above about 2 MHz the nwell stands still and the pwell moves with vdd. As vdd rises, each diode sees forward body bias and its threshold falls at the same current, so `vbp` rises by more than vdd and `vbn` falls. At DC both wells sit at their rails, so the DC current, its supply coefficient and the loading of `vbp` and `vbn` are unchanged. This part gives 70% of the DC coefficient at slow and 50 to 70% at fast, where the body effect is weaker (scratch AC deck).
- **Two small transconductors.** `xmap` (1/0.25 um, m = 2) sources current into `vbp` from a gate held still by its own RC, so the pfet diode carries less as vdd rises. `xman` (1/0.25 um) sinks current from `vbn` with its gate coupled to vdd by a MiM capacitor. Each copies a diode fed by one DAC unit at low current density and sits in the diode's well. A unit-type device sized for the same current (`xmapc`, 0.42/3 um, two nfet units; `xmanc`, 1/2 um, one pfet unit) cancels each one's DC current, so the code shape is kept.

Per fine line this adds four 0.25 pF MiM capacitors (11.2 x 11.2 um), four 400 um poly resistors, a separate nwell, an isolated pwell, and about 1 fF of drain on each bias node. During a fast supply ramp the well junctions conduct for a short time while the capacitors charge (about 45 uA for a 10 ns ramp).

#### The line bench's figure

The line bench now prints the starved current's supply coefficient at 20 MHz beside the DC one (`starved_vdd_coef_*`, mid fine code 16, every corner, not for mismatch samples). The relative change of each source's current is taken as gm/Id times the change of its gate-source voltage (`vdd - vbp`, `vbn`). gm/Id is that of the bias diodes, from a 1 kHz probe current added to the reference, which scales every DAC unit alike. It includes the diode's own gds, so it reads about 8% above the device's gm/Id at slow (5.23 against 4.82 for the pfet diode, scratch deck with device names). The DC figure comes from operating points 1% either side of the nominal supply, through the same `relative_sensitivity` as the reference's coefficient. The 20 MHz figure is the in-phase part of an AC run with unit AC on vdd and `en`, and the quadrature part is printed too.

| Corner | DC p / n (%/%) | 20 MHz before p / n | 20 MHz after p / n | quadrature after p / n |
|---|---|---|---|---|
| tt, 1.8 V, 25 C | -2.33 / -2.10 | +0.39 / +0.20 | -2.21 / -2.20 | +0.05 / -0.16 |
| slow, 1.71 V, 125 C | -2.42 / -2.31 | +0.33 / +0.13 | -2.39 / -2.26 | +0.08 / +0.02 |
| fast, 1.89 V, -40 C | -2.23 / -2.04 | +0.40 / +0.25 | -2.14 / -2.04 | +0.05 / -0.26 |

Both columns come from the line bench (`signoff sim signoff/sabrik.toml line --samples 0`, schematic). "Before" is the previous cell run with the new bench code. The DC coefficient moved by at most 0.004. At 20 MHz the in-phase part is within 6% of the DC one at every corner, and only the nfet side at tt is more negative than DC, by 5%.

The coefficient follows the code, because the transconductors' part scales as 1/I(f) and the diodes' gm/Id falls with current. The low codes are overcompensated at 20 MHz by up to 45% and the high codes undercompensated by up to 30% (scratch AC deck of the line bench's parts, schematic):

| Corner | f = 0, p / n | f = 16, p / n | f = 31, p / n |
|---|---|---|---|
| tt | -3.15 / -3.04 | -2.21 / -2.20 | -1.70 / -1.72 |
| slow | -3.27 / -3.03 | -2.39 / -2.26 | -1.90 / -1.81 |
| fast | -3.12 / -2.91 | -2.14 / -2.04 | -1.62 / -1.56 |

Between the reference's own roll-off and the wells' corner, the nfet coefficient dips to about -1.3 %/% at 3 MHz at tt and fast (scratch AC deck).

Over temperature the DC coefficient moves with the present reference, while the 20 MHz one stays between -1.1 and -3.8 %/%. At slow, -40 C the DC coefficient is +2.10 / +6.43 against -1.11 / -2.54 at 20 MHz. At fast, 125 C it is -12.1 / -12.1 against -3.80 / -3.33 (line bench temperature rows, schematic). These DC figures are the present reference's, which its temperature redesign will change.

#### Line bench before and after

Line bench, `signoff sim signoff/sabrik.toml line --corner C --samples 0`, schematic, the corners' own temperatures. Delays in ps, rise / fall where two are given.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| F (seg_f) | 279.7 / 275.2 | 279.5 / 275.5 | 383.6 / 380.3 | 383.4 / 380.6 | 203.4 / 208.2 | 203.3 / 208.5 |
| R (seg_r) | 72.84 / 72.92 | 72.28 / 73.05 | 91.67 / 90.79 | 91.08 / 90.97 | 62.29 / 62.51 | 61.77 / 62.57 |
| tc_max | 50.67 | 50.67 | 66.99 | 66.99 | 38.53 | 38.53 |
| fine range (coarse steps) | 1.438 | 1.427 | 1.355 | 1.358 | 1.616 | 1.603 |
| fine range, low resistors | | | 1.232 | 1.225 | | |
| fine step min / max | 1.186 / 4.358 | 1.178 / 4.289 | 1.489 / 5.457 | 1.483 / 5.411 | 1.058 / 3.646 | 1.047 / 3.606 |
| split_max | 8.168 | 7.779 | 6.296 | 5.079 | 3.370 | 4.035 |
| bias_settle_ps | 542.5 | 547.5 | 872.5 | 882.5 | 402.5 | 412.5 |
| window_margin_ps | 26.36 | 26.02 | -151.2 | -151.7 | 159.0 | 158.8 |
| vdd_sens (%/%, DC) | -1.051 | -1.055 | -1.002 | -1.004 | -0.828 | -0.831 |

The transconductors' DC current does not cancel exactly (the short devices see a different drain voltage than their diodes), which moves R by up to 0.6 ps and the split by up to 1.2 ps. The 0 to 31 settling at the slow corner is 882.5 ps against 925.

The settling grows at every temperature row, by 5 to 15 ps except at fast, 125 C (line bench temperature rows):

| Corner, temperature | bias_settle_ps before | after |
|---|---|---|
| tt, -40 / 25 / 125 C | 587.5 / 542.5 / 777.5 | 597.5 / 547.5 / 787.5 |
| slow, -40 / 25 / 125 C | 1,308 / 922.5 / 872.5 | 1,313 / 937.5 / 882.5 |
| fast, -40 / 25 / 125 C | 402.5 / 477.5 / 1,078 | 412.5 / 492.5 / 1,127 |

At slow, 25 C the settling passes 925 ps (937.5 against 922.5), and at fast, 125 C it grows by 49 ps, where the low current leaves `vbp` with a high diode resistance. The settling over temperature was already open at -40 C, and the reference's temperature redesign will move every one of these rows.

16 mismatch samples at slow (`signoff sim ... line --corner slow --samples 16`, schematic): the largest fine step is 7.676 ps (sample 13) and the smallest 0.877 ps, against 8.473 ps (sample 1, two samples over 8 ps) and 0.877 ps before. The new devices come before others in the netlist, so every sample draws new mismatch: no sample's figures match its earlier ones (sample 1 now 4.79 ps, sample 13 7.68 against 6.33 ps), and the better worst case is the draw, not the design. `split_k0_ps` over the samples spans 4.6 to 82.0 ps against 6.0 to 93.4 ps.

#### Segment ripple sensitivity (scratch)

A scratch deck of the line bench's path (coarse chain, tap mux, fine line, next input stage and the bias reference, all on one vdd) runs the segment at 533 MHz at a fixed code with 50 mV pk-pk of 20 MHz ripple through 1 ohm on vdd (51 mV pk-pk at the cell). It reads every edge's delay from 250 to 400 ns (three ripple periods, after the wells have settled). Codes and tap enables follow vdd. Without ripple the delay is the same on every edge (0.00 ps pk-pk). The figures are with the codes held, so they leave out the loop's code motion.

| Corner, code (delay) | Edge of out | Before (ps pk-pk) | After (ps pk-pk) |
|---|---|---|---|
| slow, k = 1, f = 21 (469 ps, lock at 533 MHz) | falling | 14.8 | 5.8 |
| | rising | 18.3 | 10.8 |
| tt, k = 3, f = 10 (469 ps, lock at 533 MHz) | falling | 15.6 | 6.1 |
| | rising | 16.3 | 7.8 |
| slow, k = 1, f = 0 (540 ps) | falling | 15.1 | 4.4 |
| | rising | 16.9 | 1.6 |
| slow, k = 1, f = 31 (449 ps) | falling | 14.9 | 8.3 |
| | rising | 19.0 | 13.6 |

The rising edge of out, which the starved nfet source sets, keeps more ripple than the falling edge at every code. At f = 0, where the 20 MHz coefficient is 35% more negative than DC, the segment is not overcompensated.

#### Power-up

The wells and the transconductors' gates start far from their operating points after a supply ramp. The nwell lags vdd until the diode's source junction clamps it, the pwell is kicked up through its capacitor, and `xmap` and `xman` start fully on, and each then recovers through its 400 kohm resistor. In a scratch deck of bias_ref and one fine line at f = 16 from a 10 ns ramp, `vdd - vbp` and `vbn` come within 2 mV (about 1% of the current) 715 ns after the ramp at slow against 578 ns before, and 545 against 472 ns at tt (schematic). The wells alone give 560 ns at slow and the transconductors alone 637 ns. The controller's guard window covers a line that is still settling, but the lock from reset may take longer, and the loop and rtl benches have not been run with this cell. Anti-parallel MOS diodes across the four resistors, which stay off for a 50 mV ripple, would shorten the large-signal part of the recovery; this was not tried.

#### Attempts

| Attempt | 20 MHz p / n at slow | at tt | at fast | Settling at slow, 125 C |
|---|---|---|---|---|
| wells only, 200 um resistors | -1.37 / -1.59 | -0.97 / -1.37 | -0.68 / -1.04 | not run |
| wells, one unit each side (4/1 um) | -1.85 / -2.24 | -1.52 / -2.20 | -1.29 / -2.00 | not run |
| wells, two units into vbp, one from vbn (4/1 um) | -2.35 / -2.24 | -2.14 / -2.20 | -2.04 / -2.00 | 902.5 ps (with 400 um resistors) |
| as above, 400 um resistors, 2/0.5 um | -2.45 / -2.25 | -2.27 / -2.22 | -2.21 / -2.06 | 892.5 ps |
| as above, 1/0.25 um and short cancelling devices (kept) | -2.39 / -2.26 | -2.21 / -2.20 | -2.14 / -2.04 | 882.5 ps |

The coefficients are from scratch AC decks except the last two rows, which the line bench confirmed. The settling figures are the line bench's. With 200 um resistors the nfet side kept up to -0.5 %/% in quadrature at 20 MHz at tt and fast, which 400 um cut to -0.16 and -0.26.

No supply regulator for the lines was tried, so there is no headroom figure for one.

#### Failures

- **The kit's pwell-to-deep-nwell diode gave a false AC answer.** With `sky130_fd_pr__model__parasitic__diode_pw2dn` on the pwell node, the well's coupling at 1 kHz fell to about a third of what its resistor and capacitors give. The result also jumped with the diode's area (30 against 48 um2) and with the choice of KLU or the sparse solver, although the diode's operating point (19 fF, 1 pA) was sane. A deck of the resistor, a plain 270 fF capacitor and the diode alone showed it too. The junction is now an estimated 20 fF capacitor to vdd, and KLU and the sparse solver then agree to three digits.
- **The transconductors slowed the bias settling.** `vbp` has little capacitance of its own, because its units are minimum width, so each fF on it adds about 10 ps at slow. At 4/1 um the transconductors and two full cancelling units raised the slow settling from 872.5 to 902.5 ps, and at slow, 25 C from 913 to 948 ps (scratch settling deck). With the wells alone it did not move. At 1/0.25 um, with one short cancelling device a side, it is 882.5 ps (line bench, slow).

- **The whole IP lost its operating point at fast.** In the first clean-clone CI run with the supply term (bccdf15) the loop bench's ten-cycle run at fast, 533 and 800 MHz ran 40 CPU minutes each without a result. From the 27 C guess at -40 C the whole IP's operating point failed dynamic gmin stepping, true gmin stepping and source stepping and went on to the transient operating point, which does not settle the bias reference. The same deck converged at once without the supply term, with the wells alone, and with the transconductors alone (scratch copies of the run's deck, operating point only, 36 s of analysis). With the transconductors in the diodes' wells it failed, so their bodies now sit on the rails. A raised iteration limit (`itl1=1000`), `rshunt=1e12` and dropping the new nodes from the guess did not help. The DC operating point is unchanged, since each well sits at its rail at DC.
  Outside the wells the transconductors lose their own body term, and the coefficient at 20 MHz at the mid code falls to -2.12 / -2.11 %/% at tt, -2.35 / -2.16 at slow and -1.78 / -1.87 at fast (pfet / nfet, against -2.34 / -2.13, -2.56 / -2.45 and -2.13 / -1.88 at DC), with the 0 to 31 settling at 887.5 ps at slow. The ripple bench reads 17.1, 19.0 and 14.1 ps at tt, slow and fast (line and ripple benches, `signoff sim`, schematic).

The cell and the supply term below were merged and the line bench run again on both (`signoff sim signoff/sabrik.toml line --corner tt,slow,fast --samples 0 --at temp=-40,25,125`, schematic). The current reads 12.81 / 11.29 / 10.11 uA at tt, 9.41 / 8.31 / 7.55 at slow and 16.49 / 14.55 / 12.92 at fast (-40 / 25 / 125 C). The fine range is at least 1.212 coarse steps (fast, 125 C) and 1.221 with low resistors at slow, the smallest step at least 0.93 ps, and the 0 to 31 settling at most 882.5 ps (slow, 125 C), so the settling misses of the supply term's own runs on the old reference are gone. F at tt is 280.9 / 277.2 ps at 25 C and 289.0 / 296.2 ps at 125 C. The code window at tt, 800 MHz, 125 C is +5.9 ps. In 16 slow mismatch samples the largest fine step is 8.75 ps (sample 12) and 8.06 ps (sample 6), the other fourteen 4.74 to 7.86 ps, on yet another draw (`signoff sim ... line --corner slow --samples 16`), so `fine_step_max` stays a regression that the sizing of the starved sources for matching must repair.

### Ripple jitter estimate

This was an estimate made before the ripple bench existed, and the bench below replaces it. With the bias of that version the segment's sensitivity is -1.07 %/% (line bench, slow, schematic). 50 mV pk-pk is 2.9% of 1.71 V, which on the slave's 469 ps at 533 MHz gives 14.7 ps, plus up to one fine step (6.0 ps), about 21 ps, if the compensation held at 20 MHz. It does not. Taking the CMOS part at -1.8 %/% and the starved share near 14%, the sensitivity at 20 MHz is near 1.4 %/%, which gives 19 ps, or about 25 ps with dither. Both exceed the 18 ps at which the plan calls for a replica-biased source-follower supply for the lines. The ripple bench has to confirm them.

### Ripple bench

The ripple bench (`benches/ripple.py`, decks `ripple_segment.cir` and `ripple_slave.cir`) judges `ripple_jitter`. It measures the slave's jitter with 50 mV pk-pk of 20 MHz ripple on `vdd` at 533 MHz, with the codes moving as the loop would move them under the same ripple.

#### How the bench works

- **Supply path.** A sine source (the corner's vdd with 25 mV amplitude at 20 MHz, starting at its mean) feeds the IP's rail through 2 ohm, which stands for the package, bond wire and grid up to the IP's pins. The IP has no decoupling of its own, so the same resistance carries the slave's switching current, and the rail reads 52.3 to 54.2 mV pk-pk. The DQS driver (kit inverter and a copy of the restoring inverter behind 50 ohm) and the controller's output sources sit on a quiet rail, since they stand for blocks outside the IP.
- **Segment session.** One ngspice session holds the slave segment with its own loads (strobe buffer, 100 fF, dummy input stage) and the bias reference. The codes are held through `ld`. With a quiet supply it measures (0, 31), (2, 31) and (0, 0), which give F, tc and R for each output edge. It then measures eight fine codes about the pair that tracking settles on, taking the master as four segments plus the ms bench's offset guess. With the ripple on, it runs one ripple period of DQS at the pair's low-delay code and fits each output edge's delay to mean + c·cos + s·sin of the ripple phase.
- **Code sequence.** The controller's tracking law in lock (rtl/dll_fsm.sv) makes one fine step per update, every second `clk_ctl` cycle (16 `ref` cycles, 30 ns at 533 MHz), toward more delay where pd_q is 1, with the carries of model/segment.py. pd_q at an update holds the decision on the master edge launched three `ref` cycles earlier. The master carries the ripple of its four segments (falling, rising, falling and rising output edges, each at its own time in the period), so four times the slave's. A new scode reaches the slave 2.5 DQS periods after the rising DQS edge whose filter sample first sees it, because the filter needs two equal samples and the latch then moves after the next falling output edge.
- **Worst phase.** The behavioural sweep runs the loop for 40 updates before the run, from eleven start codes about the pair and at 120 first-update times across one update interval (1,320 cases), and predicts each case's slave TIE. The worst case is replayed on transistors (slave, code_filter, strobe_buf), with scode driven as the controller's outputs are (50 ps edges, 15 ps between bits, 200 ohm). The run settles for 4 DQS cycles and is judged over the next 150 ns (three ripple periods, 160 edges), with steps of at most T/200.
- **Figure.** TIE is taken at node `slave` (the strobe buffer's input) for each edge, against the ideal DQS source edges delayed by that edge's own mean delay over the window. The split between the edges stays out, since `edge_split` and `slave_delay` judge it. `jitter_pp_ps` is the peak-to-peak TIE of both edges together. It comes from a noiseless transient, so it is ripple jitter only, with the code motion included. The bench also prints the slow drift of the transistor TIE against the model's, and the figure with that drift taken out, as a check.

#### Results

All figures are from `signoff sim signoff/sabrik.toml ripple --corner C --samples 0` (schematic, 533 MHz, 50 mV pk-pk at 20 MHz, 2 ohm).

| Corner | Pair | Sensitivity at 20 MHz, rising / falling output edge (%/%) | Codes held (ps) | Model, worst phase (ps) | Code motion alone, model (ps) | Drift over the window, rising / falling (ps) | Without the drift (ps) | jitter_pp_ps, rising / falling / both (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 25 C, 1.8 V | (3, 13)/(3, 12) | -1.51 / -0.90 | 19.4 | 24.5 | 5.4 | -1.06 / -2.68 | 23.98 | 23.26 / 15.10 / 23.26 | 214 |
| slow, 125 C, 1.71 V | (1, 26)/(1, 25) | -1.57 / -0.77 | 20.9 | 24.6 | 3.7 | -1.13 / -2.89 | 24.66 | 23.78 / 12.84 / 23.78 | 172 |
| fast, -40 C, 1.89 V | (6, 13)/(6, 12) | -1.31 / -0.95 | 15.9 | 20.1 | 4.3 | +0.44 / -0.48 | 20.24 | 20.50 / 15.84 / 20.50 | 316 |

The row reads as met at every corner, by 1.7 ps at tt, 1.2 ps at slow and 4.5 ps at fast, but at tt and slow the margin is smaller than the swing of the raw figure with the bench's own settling (below), which reaches 26.25 ps at tt in a later window. Without the drift the figures are 23.98 and 24.66 ps, and the model gives 24.5 and 24.6 ps, so the row sits within about 1 ps of its limit at tt and slow and is not settled by this bench. The code walks over three codes at every corner (one fine step is 1.7 to 2.5 ps on the slave and four times that on the master). Over all phases the model gives 21.5 to 24.5 ps at tt, and its TIE follows the transistors' to 0.2 to 0.7 ps rms.

#### What dominates

- **The segment's own supply sensitivity at 20 MHz.** With the codes held, the slave moves by 15.9 to 20.9 ps pk-pk, most of the 25 ps. The rising output edge (from a falling DQS edge) reads -1.31 to -1.57 %/% and the falling one -0.77 to -0.95 %/%, so the rising edge sets the figure at every corner.
- **The bias reference adds almost nothing at 20 MHz.** With bias_ref on a quiet rail and the segment on the rippled one, the segment reads -1.46 / -0.88 %/% against -1.49 / -0.94 %/% with both rippled (scratch copy of the segment deck, tt, 25 C, schematic, ripple starting at its peak). The DC compensation does not reach the starved stage at this frequency, as the review found (DR58, DR64). A 20 MHz term at the fine line's bias diodes must therefore cancel part of the rising edge's -1.5 %/%.
- **The code motion adds 3.7 to 5.4 ps (model).** The master's ripple (about 55 to 63 ps pk-pk, twice the sum of the two edges') spans six to nine master fine steps, so pd follows the ripple and the code walks over three codes in a pattern that repeats every ten updates (300 ns). Its worst phase puts a slave step on top of the ripple's peak.

Scaling both edges' 20 MHz terms on the behavioural level (tt, the same sweep) gives 22.3 ps at 0.9 of today's sensitivity, 20.4 ps at 0.8 and 14.6 ps at 0.5, with the code still walking over three codes and adding about 5 ps. The rising edge's -1.5 %/% at 20 MHz must come down by about 10% at tt and slow for the row to hold with a margin of about 2 ps whatever the bench's start-up drift does. These are model figures, and the bench must be rerun on the changed cells.

#### Bench failures

- **The slave's TIE drifts against the model's over the run (open).** A straight line fitted to each edge's transistor-less-model TIE changes by -1.06 ps (rising) and -2.68 ps (falling) over the window at tt, -1.13 and -2.89 ps at slow and +0.44 and -0.48 ps at fast (`signoff sim`). The drift is there without the code motion and without the ripple, so part of it is the bench's start-up: with the codes held and the ripple on it reads -0.70 and -1.90 ps, and with the codes held and no ripple the slave alone wanders by 0.72 ps (rising) and 1.29 ps (falling) pk-pk over the window (scratch copies of the bench, tt, schematic). When DQS and the filter start, the rail's mean drops by about 1 mV through the 2 ohm (0.9 mV in the segment deck at tt), and the slow bias nodes settle over hundreds of ns (the DAC mirror takes 651 ns to 1% at tt). It does not settle within the run: with the window moved 107 ns later (60 settling cycles) the drift at tt grows to -3.07 and -3.46 ps, and the figure reads 26.25 ps against 23.26 ps, while at slow the drift falls to -0.48 and +0.89 ps and the figure reads 24.79 ps against 23.78 ps (scratch, the sweep picking its own phase in each). With the supply resistance at 1 mohm the drift at slow turns to about +1 ps and the figure reads 25.74 ps. With the drift line taken out, the figures hold at 23.8 to 24.0 ps at tt and 24.1 to 24.7 ps at slow in every one of these runs, close to the model's 24.5 and 24.6 ps. So the raw figure swings by about ±1.5 ps with the window's place in the bench's settling, and a slow effect tied to the code motion (the bias node settling after each DAC step, which the model leaves out) can't be ruled out as real. The bench keeps the raw transistor figure as `jitter_pp_ps` and prints the drift (`run0_drift_rise_ps`, `run0_drift_fall_ps`) and the figure without it (`run0_without_drift_pp_ps`). Settling the bench for longer costs about 0.9 CPU s a ns at tt and did not settle it in 107 ns.
- **A ripple started at its peak put the operating point 25 mV high.** The bias reference's slow path then settled toward the mean during the run, and the rising edge's drift against the model was -1.56 ps at tt and -1.84 ps at slow, against -1.06 and -1.13 ps with the ripple starting at its mean (steps of at most T/200). The raw figure read 25.32 ps at tt and 23.24 ps at slow, 24.04 and 24.14 ps with the drift taken out. The ripple now starts at its mean.

#### Checks of the bench

| Change (tt, 25 C, schematic, ripple starting at its peak) | jitter_pp_ps (ps) | CPU (s) |
|---|---|---|
| as first built (2 ohm, steps of at most T/50) | 25.29 (`signoff sim`) | 202 |
| steps of at most T/200 | 25.32 (`signoff sim`) | 173 |
| supply resistance 0.5 ohm, T/50 | 24.86 (scratch) | 170 |
| second transistor run at the next worst phase, 19.75 ns later, T/50 | 25.28 (`signoff sim`) | +166 |

A second run at the next worst case also read 22.19 against 22.21 ps at fast, so CI runs the worst case alone. Steps of at most T/200 cost little, since the edges in flight hold the step near that anyway, and the bench uses them. At fast every deck runs without bypass from the warm guess, because the segment session's gmin stepping fails at -40 C, and the bench takes 5.3 CPU minutes there against 3.6 at tt and 2.9 at slow.

#### With the supply term at the bias diodes

The figures above are on the previous bias reference and the fine line without its supply term. On the threshold-difference reference with the supply term (`signoff sim signoff/sabrik.toml ripple --corner tt,slow,fast --samples 0`, schematic, 533 MHz):

| Corner | Pair | Sensitivity at 20 MHz, rising / falling output edge (%/%) | Codes held (ps) | Model, worst phase (ps) | Code motion alone, model (ps) | `jitter_pp_ps` (ps) | Without the drift (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | (3, 14)/(3, 13) | -0.92 / -0.25 | 11.8 | 13.9 | 4.8 | 16.68 | 15.78 | 197 |
| slow | (1, 27)/(1, 26) | -1.12 / -0.19 | 15.0 | 16.6 | 3.6 | 18.87 | 18.27 | 167 |
| fast | (6, 11)/(6, 10) | -0.85 / -0.44 | 10.3 | 12.5 | 4.3 | 13.60 | 13.76 | 309 |

With the transconductors' bodies moved to the rails (the whole IP's operating point at fast, in the supply term's failures) the same runs read 17.12, 19.03 and 14.15 ps. `ripple_jitter` is met at every corner with 6 ps or more to spare, so the drift of the bench's own start-up (under 1 ps here) no longer decides it. The rising output edge still carries most of the ripple, because the starved nfet source sets it and the restoring inverter's pfet is not compensated.

- **A transient's count limit outlived its run.** The first run of the bench on the merged cells stopped in its ripple period with "the transient reached its limit of 3716 time points", the limit of the session's first, 1.7 ns run. ngspice keeps every `stop after` of a session until it is deleted, so every transient now clears the last one's conditions first (`delete all`), and the transistor acquisition sets its stop on `cal_fail` after that (test on a real ngspice run with two transients).

## Segment minimum path

Every segment inverts. A one-inverter input stage (4.5/1.8 um) drives tap 0, the chain's buffers are non-inverting, a two-level TG tree takes one of 16 taps, and one starved stage drives a restoring inverter, which drives the next input stage and one dummy. The code latch drives the TG gates directly, and ``lck`` comes from two inverters on ``out``. The first loop's segment gave F = 356 ps at tt, 481 at slow and 285 at fast, with a two-inverter out buffer in front of a two-inverter input stage. The line bench now gives F = 289.6 / 286.5 ps (rise / fall) at tt, 376.9 / 374.3 at slow and 216.1 / 226.5 at fast, tc = 49.3 / 64.8 / 37.6 ps and R/tc = 1.82 / 1.47 / 2.15.

- **The first loop's mux pfets slowed the rising edge by 50 ps.** With 0.6 and 0.48 um pfets the mux took 152 ps rising and 101 ps falling at slow, a 60 ps split (scratch deck of the segment path). With 2 um pfets beside 1.2 um LVT nfets it takes 113 and 101 ps. Narrower leaves behind wider group gates cost 18 ps of F at tt and 31 ps at slow.
- **Unequal mirror ratios tilted the split over the fine range.** With sources of 3.64/1.82 um, R was 72 ps rising and 93 ps falling at slow, and the split moved 22 ps from f = 31 to f = 0. With 4.1/1.65 um, R matches within 1.7 ps at every corner and the split stays flat over the code. The restoring inverter's p/n ratio centres it.
- **A small first inverter in the chain buffers split the coarse steps at fast.** With 3/1.2 um ahead of 4.5/1.8 um the rising step was 2.1 ps shorter than the falling one, which gave 23.5 ps of split at k = 7 (line bench, fast). With 4.2/1.7 um the steps match within 0.6 ps and tc falls by 1.5 to 4 ps.
- **A standard-Vt switch nfet** cost 17 ps of F at slow and did not narrow the split's spread over the corners.
- **A minimum ``lck`` buffer lagged ``out`` by 150 ps at slow.** Taking ``lck`` from x1 instead cost 10 ps of F for 5 ps less lag. The buffer is now 2.52/1.26 then 6/3 um, which costs about 3 ps of F at tt and gives a lag of 91 ps at tt (line bench).
- **A short bench pulse hid a history effect.** With two edges 0.6 ns apart, R on the rising edge read 75 ps instead of 90 ps at fast, because at f = 0 the starved node settles slowly near the rail. With a continuous 800 MHz clock, D_rise at f = 0 is 5 ps shorter at tt and 11 ps shorter at fast than for isolated edges; at 533 MHz the difference is under 1 ps. The bench spaces its edges 1 ns apart. The effect is open, and the first DQS edges after the preamble see it.
- **Mismatch in the L = 0.15 um starved-stage mirrors splits the edges (open, serious).** In 8 slow samples of the line bench ``split_k0_ps`` was 41.8, 11.3, 2.7, 3.9, 22.9, 45.2, 60.3 and 26.0 ps, and ``fine_step_max_ps`` exceeded 8 ps in 2 of 8 (8.06 and 8.15), both on the rising edge, where R spread from 49 to 131 ps. The nfet pair dominates. An nfet pair at L = 0.3 um halved the spread of the split over six seeds (26 against 51 ps) for 1 to 4 ps of F, but the split then spread 24 ps across the corners. Both pairs at L = 0.3 um unbalanced R across the corners (91/107 ps at slow, 75/69 ps at fast). L = 0.5 um cost 25 to 43 ps of F.
- **Mismatch in the starved sources made the slow fine step exceed 8 ps.** The step at f = 0 is about R/16, and with the rising R spreading from 49 to 131 ps between slow samples, two of eight gave 8.06 and 8.15 ps. The fixed DAC units went from 31 to 34 on both sides, which cuts R at slow from 98 to 85 ps and shortens F by 4 ps. In eight slow samples the largest step is then 6.92 ps (line bench on the committed netlists, run through the bench script with the sign-off tool's slow sample headers, seeds 1 to 8). R is 1.28 coarse steps at slow, the low-resistor crossing falls to 0.99, and the current spans 65:34 rather than 2:1. The controller's table of s(f) still assumes 31 fixed units, which moves an equal-delay carry by under 1 ps. The spread of the split between samples is unchanged, because the starved sources are untouched.
- **Shorter fixed units unbalanced the two edges across corners.** Fixed units built as two-unit devices at half length cut the gate area on iref and vrp by three quarters, but the short pfets gave 4 to 6% more current a square and the split reached 14.2 ps at fast. With only the nfet shortened, the split reached 11.3 ps at fast. The fixed units stay at the unit size.
- **The DAC's pfet reference settled 300 ns after bias_ref.** At power-up vrp has to fall about 0.9 V across 67 pfet gates of 2/4 um on a current of only iref. vrp now carries twice iref into ten diode units, and the pfet-side current reaches 1% at 499 ns at tt and 635 ns at slow, instead of 649 and 799 ns. The nfet side settles to 1% at 435 and 571 ns (scratch deck of bias_ref and five fine lines from a supply ramp). Both still exceed the 440 ns bias wait at slow, which the controller's guard window covers. A start-up pull on iref is the next step.
- **The line bench ran over its CPU budget with the new latch.** The supply, R and tc runs moved to a path deck without the latch, the segment deck keeps one run, and the settling deck drives the fine bits directly. A corner run takes 212 to 316 CPU s with the window and bias parts, against 240 s.

### Rows out of reach

Three attempts at F + tc ≤ 312.5 ps at tt and slow and at F < 312.5 ps at slow, on the scratch deck of the segment path (no latch, with the previous bias_ref). The design point then read F + tc = 336.0 / 329.1 ps (rise / fall) at tt and 434.6 / 427.7 ps at slow.

| Attempt | F + tc, tt (ps) | F + tc, slow (ps) | F, slow (ps) | R/tc at slow |
|---|---|---|---|---|
| 1. sources 1.13 times wider | 323.4 / 317.0 | 421.8 / 414.9 | 357.1 / 349.7 | 1.12 |
| 2. every inverter 1.33 times wider, sources rebalanced, restoring inverter 7.2/2.08 um | 327.0 / 318.8 | 421.0 / 413.5 | 358.9 / 350.7 | 1.28 |
| 3. as 2, sources 1.49 times wider | 308.2 / 304.8 | 403.0 / 397.8 | 340.8 / 335.1 | 0.89 |

Only attempt 3 meets F + tc ≤ 312.5 ps at tt, and it breaks the fine range at slow. The best result that keeps the fine range is 318.8 ps. At slow F + tc misses by about 90 ps and F by about 35 ps (best 350.7 ps with the fine range kept). Attempt 2 was not adopted, because it adds about 1.2 mW at 800 MHz, its split reaches 10.1 ps at fast, and it changes no row's outcome. So 800 MHz locks at tt without a spare code, and at slow the highest clock is about 663 MHz, or 566 MHz with a spare code (line bench figures).

These three attempts are the recorded attempts for every row that misses because the segment can't reach a quarter period at 800 MHz: `range_spare` (no spare code at tt and no pair at slow), and at slow, 800 MHz `lock_corners`, `slave_delay_corners` (read at the minimum code), `lock_time` and `relock_time` (the guard refuses, so the model never locks).

## Rise/fall split over temperature

### Where the split arises

We split the segment path into its blocks on a scratch copy of the line bench's path deck (chain, mux and fine line, the same input edge and load, no latch), with probes at `t0`, the selected tap, the mux output, `x1` and `out`. Each entry is the block's delay in the rise pass (the segment's output rising) minus its delay in the fall pass. The coarse chain is read at k = 7 (seven buffers), every other block at k = 0. The split columns are the whole path at k = 0. The deck reproduces the line bench: `split_k0_ps` reads 23.95, 8.17 and 19.86 ps at tt, -40, 25 and 125 C on the bench and 24.0, 8.2 and 19.9 ps on the deck. All figures are schematic.

With the previous bias reference (its current in the third column):

| Corner | Temp (C) | I (uA) | Input stage | Coarse chain, k = 7 | Tap mux | Starved stage, f = 31 / 0 | Restoring inverter, f = 31 / 0 | Split, f = 31 / 0 (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 16.6 | 20.8 | 11.0 | 19.2 | -37.6 / -64.6 | 21.6 / 39.1 | 24.0 / 14.3 |
| tt | 25 | 11.5 | 15.4 | 6.3 | 11.3 | -35.9 / -54.7 | 17.4 / 36.6 | 8.2 / 8.1 |
| tt | 125 | 5.5 | 6.4 | 0.3 | 2.8 | -15.3 / -8.3 | 6.4 / 19.9 | 0.3 / 19.9 |
| slow | -40 | 15.5 | 28.5 | 19.2 | 51.5 | -34.7 / -55.6 | 27.9 / 47.7 | 73.1 / 71.9 |
| slow | 25 | 12.7 | 21.0 | 11.4 | 32.4 | -30.5 / -48.9 | 19.2 / 34.6 | 42.2 / 38.9 |
| slow | 125 | 7.7 | 9.2 | 2.2 | 12.0 | -16.7 / -24.0 | 1.0 / 9.6 | 5.4 / 6.3 |
| fast | -40 | 15.6 | 16.1 | 6.1 | 4.0 | -42.2 / -62.4 | 21.0 / 41.5 | -1.1 / -1.3 |
| fast | 25 | 9.5 | 12.2 | 3.2 | 1.5 | -35.7 / -42.0 | 22.5 / 44.7 | 0.4 / 15.7 |
| fast | 125 | 2.5 | 5.5 | -0.7 | -2.1 | 28.6 / -10.8 | 29.7 / 56.4 | 61.7 / 47.8 |

To separate the current's part, the same deck was run with the fine line's reference forced to the corner's 25 C value (11.52, 12.68 and 9.46 uA at tt, slow and fast), a scratch stand-in for a reference that is flat over temperature:

| Corner | Temp (C) | Input stage | Coarse chain, k = 7 | Tap mux | Starved stage, f = 31 / 0 | Restoring inverter, f = 31 / 0 | Split, f = 31 / 0 (ps) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 20.8 | 11.0 | 19.2 | -53.0 / -92.7 | 27.7 / 55.0 | 14.7 / 1.8 |
| tt | 125 | 6.4 | 0.3 | 3.3 | -13.0 / -14.4 | -1.1 / 5.2 | -4.4 / 0.1 |
| slow | -40 | 28.5 | 19.1 | 51.5 | -40.9 / -73.9 | 29.1 / 51.8 | 68.2 / 57.8 |
| slow | 125 | 9.2 | 2.2 | 12.2 | -10.4 / -14.3 | 0.2 / 4.2 | 11.2 / 10.9 |
| fast | -40 | 16.1 | 6.1 | 3.6 | -57.4 / -88.9 | 35.2 / 68.5 | -2.4 / -1.5 |
| fast | 125 | 5.6 | -0.5 | -0.8 | -11.6 / -0.5 | 2.9 / 12.9 | -3.9 / 16.6 |

The 25 C rows are those of the first table. What we read from the two tables:

- Every CMOS block (input stage, chain, mux, restoring inverter) gives the rise pass more delay in the cold. From -40 to 125 C at f = 31 and flat current, the sum of those terms falls by 59 ps at tt and 87 ps at slow. The starved stage moves the other way by 40 and 30 ps, so the split falls by 19 ps at tt, 57 ps at slow and under 2 ps at fast.
- The tap mux is the largest single term at slow (51.5 ps at -40 C, 12.2 ps at 125 C). Its rising edge crosses mid-rail through two TGs in series whose standard pfets have little overdrive at 1.71 V in the cold.
- The current's part: the previous reference's threefold fall in current adds about 5 ps to the swing at tt and 11 ps at slow, and sets the R imbalance hot. At tt, 125 C, R_rise - R_fall is 19.6 ps with the previous current and 4.5 ps with the stand-in. At fast, 125 C the previous 2.5 uA gives 62 to 72 ps, which the stand-in brings back to 17 ps.
- A second term is in the fine range. R_rise - R_fall at flat current runs from -12.8 ps (tt, -40 C) to +20.5 ps (fast, 125 C), and no width moves that spread (see below). Fast at 25 and 125 C misses on it, with a split of 15.7 and 16.6 ps at f = 0 (R_rise - R_fall 15.3 and 20.5 ps) and under 4 ps at f = 31.

The premise that a flavour mismatch causes the swing does not hold in this kit. A standard-Vt nfet slows with temperature as much as the LVT one does. In a scratch chain of inverters (fan-out 3) at tt the falling edge slows from 45.5 to 56.6 ps (standard nfet, 1.8 um) against 36.7 to 46.7 ps (LVT) between -40 and 125 C, while the standard pfet's rising edge stays between 51.3 and 53.2 ps. At 1.8 V the standard pfet sits near its zero-temperature-coefficient bias and every nfet does not. The only lower-threshold pfet, pfet_01v8_lvt, has a minimum length of 0.35 um, and the kit has no higher-threshold nfet at 1.8 V.

### Attempts at the split over temperature

Every attempt is on the scratch path deck at 3 corners × 3 temperatures with the flat-current stand-in, so the bias reference's own fall does not hide the segment's part. "Swing" is the split at f = 31, k = 0 at -40 C minus that at 125 C. Today's design reads a worst |split| of 72.3 ps, swing 19.1 / 57.0 / 1.5 ps (tt / slow / fast), and F = 281.8 / 273.6 ps at tt, 25 C on this deck.

| Attempt | Worst split (ps) | Swing tt / slow (ps) | F at tt, 25 C (ps) | F at tt, 125 C (ps) |
|---|---|---|---|---|
| 1. Standard-Vt nfet, one block at a time (input stage, mux, starved switch, restoring inverter), widths matched | 70.8 to 98.3 | 16.5 to 27.1 / 53.9 to 67.5 | 284.5 to 304.8 rise | not run |
| 1a. Every signal-path nfet standard-Vt, 1.33 times wider | 133.3 | 27.6 / 73.5 | 339.1 / 302.6 | not run |
| 2. Re-ratios: each of ten widths 1.3 times (input p and n, mux p and n, starved switches, sources, restoring inverter p and n) | 55.0 to 101.8 | 15.5 to 23.9 / 52.7 to 61.4 | 262.4 to 292.4 rise | not run |
| 2a. Starved pfet switch 1.0 um, or pfet_01v8_hvt at 2.5 and 4.0 um | 53.9 to 67.4 | 19.9 to 28.6 / 54.8 to 61.1 | 260.5 to 300.3 rise | not run |
| 3. Mux pfets pfet_01v8_lvt, L = 0.35 um, W = 2 um, in leaves and group gates | 49.6 | 3.5 / 23.6 | 287.4 / 284.2 | 302.6 / 302.9 |
| 3a. As 3, leaves only or group gates only | 65.2 / 58.2 | 10.4 / 40.2, 13.4 / 42.3 | 284.7 / 277.4, 284.9 / 280.7 | 292.1 / 292.2, 291.4 / 296.8 |
| 3b. As 3 at 1.5 to 3 um, with 0.8 to 1.2 um mux nfets, one with a 2.0 um restoring nfet | 21.9 to 67.4 | 0.2 to 8.3 / 19.2 to 29.3 | 288.0 to 293.0 / 275.3 to 309.8 | 303.6 to 308.6 / 292.2 to 330.9 |
| 4. Tristate-inverter mux (two inverting levels, the same select nets) | 58.4 to 87.6 | -10.8 to -17.1 / -10.9 to -26.0 | 351.0 to 366.2 / 389.5 to 423.4 | not run |
| 5. Restoring inverter's pfet as pfet_01v8_lvt, L = 0.35 um, W = 3.5 and 4.75 um | 100.8 / 189.6 | -13.0 / 33.6, -18.1 / 33.9 | 303.3 / 326.1, 303.7 / 364.4 | not run |

No attempt reaches 10 ps at every corner and temperature. The widths move the split at all corners together and leave the slow swing at 53 to 61 ps, and the R imbalance's spread of about 33 ps over corners and temperatures stays as it is. Only the low-Vt pfets in the mux (attempt 3) make a pull-up track the nfets. They cut the slow swing to 21 to 24 ps and the tt swing to under 4 ps. The cost is 6 to 11 ps of F at tt, 25 C and 17 to 21 ps at tt, 125 C, because the rising edge now slows with heat as the falling one already does. The slow corner also sits 33 to 44 ps above tt at 25 C, so the worst split stays at 49.6 ps, and the sign-off corner slow, 125 C rises from 11.2 to 22.2 ps. Narrower mux nfets bring slow toward tt (best worst split 21.9 ps, with 0.8 um nfets), but F at tt, 25 C then grows by 9 ps rising and 26 ps falling. No cell was changed. A tracking split costs hot F in this kit unless the fall path is made flat, for instance by a reference current that rises slightly with temperature, which is the bias reference's decision. The R imbalance lives in the minimum-length source mirrors, whose diodes are in the BIAS DIODES section.

The scratch runs are the path deck above, driven by a script outside the project (one run per corner and temperature, one ngspice at a time), with the cells edited per attempt. Attempt 3's R imbalance is unchanged (-10.7 to +23.3 ps over the nine conditions), and attempt 5 moves it to -97 to +17 ps.

### Line bench figures

`signoff sim signoff/sabrik.toml line --corner tt,slow,fast --samples 0 --at temp=-40,25,125`, schematic, before and after the commit. No cell changed, so both runs read the same figures; the after run also ran every corner at fclk = 800e6 (the new row's parameter), with identical figures and `window_fclk_mhz` = 800 in all 18 runs.

| Corner | Temp (C) | split_max (ps) | split_k0 (ps) | split_mid (ps) | F rise / fall (ps) | tc_max (ps) | fine_range_coarse | window_margin (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 24.36 | 23.95 | 24.36 | 263.3 / 244.0 | 48.79 | 1.111 | 73.6 |
| tt | 25 | 8.17 | 8.17 | 6.85 | 279.7 / 275.2 | 50.67 | 1.438 | 26.4 |
| tt | 125 | 19.86 | 19.86 | 16.05 | 358.2 / 359.9 | 53.91 | 2.034 | -75.4 |
| slow | -40 | 77.16 | 73.45 | 77.16 | 374.9 / 306.7 | 63.52 | 0.965 | -87.3 |
| slow | 25 | 43.11 | 42.15 | 43.11 | 365.5 / 327.4 | 64.39 | 0.976 | -88.7 |
| slow | 125 | 6.30 | 6.30 | 3.45 | 383.6 / 380.3 | 66.99 | 1.355 | -151.2 |
| fast | -40 | 3.37 | 1.81 | 3.37 | 203.4 / 208.2 | 38.53 | 1.616 | 159.0 |
| fast | 25 | 15.71 | 15.71 | 12.92 | 246.6 / 249.1 | 40.48 | 1.850 | 94.4 |
| fast | 125 | 72.26 | 72.26 | 67.12 | 487.1 / 427.1 | 43.78 | 2.770 | -15.4 |

At fast, 125 C the bench exits non-zero after printing these figures, because its bias run ends at 2.41 uA instead of the operating point's 2.47 uA, so every row there reads "not measured".

### Code-change window on a hot typical die

`code_window_hot` runs the line bench's window at tt, 800 MHz, 125 C. The window measurement now takes its clock from `fclk` where a row names one (533 to 800 MHz, anything else or a garbled value fails) and keeps 800 MHz otherwise, and it prints `window_fclk_mhz`, so the log shows the rate judged. `signoff sim` at tt, fclk = 800e6, 125 C reads `window_margin_ps` = -75.4 ps (up -75.4, down -56.2) with the previous bias, where F is 358.2 / 359.9 ps. With the fine line's reference forced to its 25 C value at 125 C (scratch, stand-in for the flat reference), the margin is +22.0 ps at 11.52 uA and +6.5 ps at 10.14 uA, a 12% fall.

### Rows

`edge_split` now runs at every corner at -40, 25 and 125 C, which the line bench already runs for `fine_range`, and `code_window_hot` is new. The new row adds one line bench run (about 60 CPU s) to a sign-off run. The figures above are on the previous bias reference. On the threshold-difference reference with the fine line's supply term (line bench, `signoff sim`, schematic, the merged run in the bias reference's notes):

| Corner | Split at -40 / 25 / 125 C (ps) | Window at -40 / 25 / 125 C (ps) |
|---|---|---|
| tt | 17.05 / 7.58 / 8.88 | 30.1 / 22.9 / 5.9 |
| slow | 61.54 / 33.48 / 5.10 | -141.0 / -146.1 / -153.3 |
| fast | 3.84 / 5.52 / 12.32 | 166.4 / 151.9 / 124.0 |

- `code_window_hot` is met at +5.9 ps (tt, 800 MHz, 125 C), because the current there is now 10.11 uA and F 289.0 / 296.2 ps.
- `edge_split` still misses at slow, -40 and 25 C, at tt, -40 C and at fast, 125 C, and stands in `signoff/pending` with its best figure, 61.5 ps at slow, -40 C. The flat current removed the hot fast case's 72 ps and halved tt's cold swing, but the CMOS part of the swing stays. Three records of the attempts above are kept under `doc/out_of_reach/` (standard-Vt nfets, re-ratios, low-Vt mux pfets).
- The window at slow falls from -88.7 to -146.1 ps at 25 C, because the slow current is lower. `code_window` is judged at tt and fast, where the segment reaches 800 MHz.

## Code latch and code filter

- **Weak-keeper flops did not switch.** With 0.42/1 um keepers the slave node stuck at 0.77 V with about 450 uA of contention, because at L = 1 um the keeper is still too strong against a minimum inverter writing through a pass gate. The flops now use clocked feedback, which ``ld`` also cuts.
- **One small NOR drove all 72 clocked gates.** Its edges took about 500 ps with 400 to 600 uA of through-current, and clock-to-q was about 600 ps. The coarse and fine flops now have separate drivers behind a strong NOR.
- **Two minimum pass gates in series slowed the write.** Writing the master took about 300 ps, so setup was over 170 ps at tt. The master pass gate is wider and the load mux is gone.
- **A load-enable mux in front of each flop missed its deadline.** The path from ``en`` through the mux did not fit in half a period at slow, and a skewed bus loaded a mixed sample after ``en`` fell. ``en`` now gates the clock in the first NOR stage.
- **Comparing the filter's outputs was too slow.** q plus the compare took longer than T/2 at 800 MHz, tt, so ``en`` came from a half-updated sample. The comparator now reads the value held in each sample flop's master half, and the ``en`` flop has its own clock driver.
- **Latching the predecoded lines left six gates after the falling edge.** The first cut of the new latch captured on rising ``lck``, latched group and leaf one-hot lines while ``lck`` was low, and then decoded through NAND2s and inverters. From ``lck`` falling to the last enable took 495 ps at tt (scratch latch deck, 3 fF loads), because every stage ran at a fan-out of 5 to 8.
- **Opening the pass pfets straight from ``lck`` loaded ``lck`` too much.** About 60 fF on ``lck`` made the lck buffer 119 ps late, 375 ps from ``out`` falling, and the first tt window run gave -61 / -18 ps. The hold latches now hold the fully decoded enables and drive the mux gates themselves, and their pass gates open one gate after ``ck``.
- **A NOR2 could not charge a hold latch output through its pass gate.** Its series pfets left the output rising for over 100 ps. The leaf decode is a NAND2 fed by inverted predecodes.
- **The Gray-to-binary ripple did not settle within the high phase at slow.** f2 moved 420 ps after ``lck`` fell (slow, scratch), because four pass-gate XORs rippled from minimum flop outputs. A parallel prefix with restoring inverters moves it at 295 ps.
- **A latch set that powers up with no tap selected stops the segment.** With ``ck`` stopped high, the hold latches would never open again. They also open while no tap has both its leaf and its group on, and that guard never switched during normal changes (slow, scratch).
- **``bypass=1`` gave the window deck a false operating point at fast**, with every node near mid-rail and 340 mA from the supply. The window deck runs without bypass.
- **The change window at 800 MHz.** The line bench's window run makes carries (0, 0) to (1, 31) and back at 800 MHz and sweeps a change across the capture edge in six steps. The margin was -61 ps at tt with the first latch, -13.8 ps with the present latch and the first ``lck`` buffer, and +0.5 ps with the larger buffer (line bench, tt). It is +104.7 ps at fast and -170 ps at slow, where the segment does not reach T/4 at 800 MHz. No swept change left the mux without a tap at any corner. The tt margin is thin. The latch holds 612 devices, against about 400 for the old latch with the decode that moved out of the mux.

## Detector and range guard

- **The one-inverter input stage turned the detector over.** pd's D and CK input stages copy the segment's, so with one inverter the old clock chain sampled on ``ref``'s falling edge and inverted the decision. D now goes from its input stage straight into the sampling flop, the sampling clock has two inverters before the flop, and the resolving clock three. pd and pd_guard share one core behind the input stages.
- **Offset retune.** With the old clock inverter the offset was +10.8 ps at tt, and widening its nfet moved it non-monotonically (+5.4, +7.4, +7.5 and +11.7 ps for 1, 1.5, 2 and 3 um). The clock inverter is now 0.5/1 um, and a 2/1 um dummy on the D input stage trims D smoothly, about 6 ps per um. The walk offset is +0.22 ps at tt and -5.5 ps at slow (ms bench), +1.5 ps at fast (scratch walk).
- **Two inverters on the guard's D path refused good lines.** They cost 28 to 34 ps at fast, which would refuse 800 MHz at tt for F above about 284 ps. The guard has one 0.84/0.8 um inverter, and its core's threshold is -15.7 ps at fast, -20.7 at tt and -31.7 at slow (ms bench walks at 800 MHz, each corner at its own temperature). It is sized at fast to cover 1% of duty at 800 MHz (12.5 ps). It does not cover 1% at 533 MHz (18.8 ps), where the minimum master delay is at least 400 ps short of T at every corner run.
- **A segment fed by a segment is slower than one fed by the bench driver.** In a master run at tt, 800 MHz, each segment was 4.5 ps slower on a rising input edge and about 12 ps slower on a falling one than the lone segment, because the restoring inverter's edge follows the starved ramp into it. The ms bench aims its pair search at the master's measured offset.
- **False operating points with bypass.** With ``bypass=1``, after dynamic gmin stepping failed, the master deck twice came back with every logic node near 0.8 V and the bias at a third of its current. A session whose log says so is rerun without bypass, and every run checks that its logic nodes start at a rail.
- **A held latch of a detector could start at its balance point.** Every ms deck starts with its clock low, where pd's and the guard's sampling and resolving flops hold in their slave latches and the hold flop in its master. With mismatch the operating point twice left the sampling flop's slave between the rails, with its output at 1.06 V (tt, 533 MHz, sample 3, CI run of 9d0b3fd) and at 0.25 V (tt, 800 MHz, sample 2, CI run of acb1506), and the bench stopped, as it must. The master, guard and detector decks now start every held latch in the state of the nominal operating point through `.ic` (the sampler's output high, the resolver's output low, the hold flop's master low). The first `ref` edge overwrites the sampler before any decision is read, and the nominal runs give the same figures as before (ms bench, tt, 800 MHz, `signoff sim`, schematic). Sample 2 at 800 MHz now runs through and reads a slave error of 34.3 ps.
- **Parsing the master deck costs as much as simulating it.** Parameter expansion took 63 s and parsing 33 s for about 2,800 devices, against 58 s of analysis, and a ``reset`` repeats both.

- **The bench driver stretches ``ref``'s high time.** It adds 5.2 to 7.9 ps of high time at the ``ref`` pin, so the first guard runs at "49 and 51%" were really at about 49.45 and 51.45%. The ms bench now corrects the source by the stretch measured at the detector walk's clock pin, which carries ``ref``'s loads, and the pin duties land within 0.02% of 49% and 51%.
- **The guard refused lines short of a period (typical die, 800 MHz, 125 C).** The guard's core reads m2's falling edge, which follows `ref`'s falling edge, against `ref`'s next rising edge. A margin that makes it read high on every line just past a period at 49% duty (12.5 ps at 800 MHz) makes it read high at 51% on lines up to about twice (margin + 12.5 ps) short of one, so no sizing serves both ends of the duty range. On a typical die at 125 C the master at (0, 31) is 1,196.2 ps, 53.8 ps short of the period, and a lock pair exists at (0, 24) and (0, 23). The core read m2 high at 51.00% pin duty, where m2 falls about 18 ps before the edge, inside the walked threshold of -20.9 ps, so `guard_q` was 1 (ms bench, tt, 800 MHz, 125 C, `signoff sim`, schematic). In the model the controller then never locked there. The guard now refuses only where its core reads high and pd reads the master low, through a NOR of the core's held output and `pd_q`. pd times the master's rising edge against `ref`'s rising edge, so past a period it reads low at any duty, and short of it it reads high wherever the master rose within `ref`'s high time before the edge, which holds for every line that the core reads high. The core only has to read high on every line past a period, and its threshold covers 1% of duty at 800 MHz at every corner. The refusal ends where the master rises within `ref`'s high time of the edge after next, above 1.49 T at 51% duty, while the slow corner's master at (0, 31) is 1.26 T at 800 MHz.

  | Point (ms bench, schematic) | Master at (0, 31) | Core at 49 / 51% | pd at 49 / 51% | `guard_q` at 49 / 51% | Guard margin |
  |---|---|---|---|---|---|
  | tt, 800 MHz, 125 C, before | 1,196.2 ps | 0 / 1 | 1 / 1 | 0 / 1 | -6.5 ps |
  | tt, 800 MHz, -40 C | 1,108.9 ps | 0 / 0 | 1 / 1 | 0 / 0 | 141.2 ps |
  | tt, 800 MHz, 25 C | 1,144.6 ps | 0 / 0 | 1 / 1 | 0 / 0 | 103.7 ps |
  | tt, 800 MHz, 125 C | 1,196.2 ps | 0 / 1 | 1 / 1 | 0 / 0 | 50.2 ps |
  | slow, 800 MHz, -40 C | 1,540.1 ps | 1 / 1 | 0 / 0 | 1 / 1 | 288.6 ps |
  | slow, 800 MHz, 125 C | 1,571.6 ps | 1 / 1 | 0 / 0 | 1 / 1 | 283.4 ps |
  | fast, 800 MHz, -40 C | 827.9 ps | 0 / 0 | 1 / 1 | 0 / 0 | 423.4 ps |
  | fast, 800 MHz, 125 C | 939.0 ps | 0 / 0 | 1 / 1 | 0 / 0 | 308.5 ps |
  | fast, 533 MHz, -40 C | 828.0 ps | 0 / 0 | 0 / 0 | 0 / 0 | 1,048.3 ps |
  | fast, 533 MHz, 125 C | 939.2 ps | 0 / 0 | 0 / 1 | 0 / 0 | 933.4 ps |

  Every point reads no wrong `guard_q`. The rows at 533 MHz show the other half of pd's range: a master shorter than `ref`'s low time is read low by pd, and the core, far from its threshold, holds `guard_q` low. These points come from `signoff sim` runs of the ms bench made while the guard run still sat in the master session, which simulates the same circuit and edges. The fast corner's core threshold is -15.7 ps at -40 C and -14.7 ps at 125 C, above the 12.5 ps of 1% duty at 800 MHz.

  The margin is the master delay by which the line could move before `guard_q` reads wrong, from the core's walked threshold, pd's walked offset and the master's own delay. Before the change it counted the core alone. With the new guard the model locks from reset on a typical die at 800 MHz and 125 C in 614 cycles at (0, 22), and at slow, 800 MHz it still refuses through the guard (`cal_fail` after 814 cycles, `false_lock` 0) (model bench, `signoff sim`, schematic fits).
- **The guard run needs the whole master, in a deck of its own.** pd must read the master for the guard to decide, so the guard run moved from a deck of the first two segments to the master deck at the minimum code, whose `ref` source is now a PWL (50% for the master runs, which read the same figures as with the pulse source). Run first in the master session, the guard left the session's operating point guess at the minimum code, and every later master run at fast then failed gmin and source stepping before it converged, so the fast bench run took 1,314 CPU s against 703 s (ms bench, fast, 533 MHz, `signoff sim`). The guard run is now its own deck. It costs about 130 CPU s more than the two-segment deck at tt, 800 MHz, 125 C, and the whole fast, 533 MHz bench run took 907 CPU s against 703 s before the change (`signoff sim` on this machine, each beside other runs). In the clean-clone CI run of f3911f8 the ms bench printed 130 CPU minutes against 44 in that of aeb326f, while the benches this change leaves alone took 2.4 to 3.4 times their earlier CPU, because the machine was slower.
- **The detector on the master locks short of a period.** The master's lock error is -5.5 ps at tt, 800 MHz, -12.0 ps at tt, 533 MHz and -19.0 ps at slow, 533 MHz, against walk offsets of +0.2 and -5.5 ps (ms bench). With the slave driven by the bench's faster edge, the slave comes out 15 to 21 ps short of T/4. Driving ``ref`` and ``dqs`` with a segment's own output edge is the next step.
- **Master sessions dominate the ms bench's CPU.** Codes now change through ``alter`` on the code sources with no ``reset``, and a session runs every code it is given, but a run still takes 370 to 1,180 CPU s, because a pair move starts a new session of about 96 s of parsing plus 60 to 90 s a code, and every fast session needs the rerun without bypass.
- **The detector's hysteresis came from its slave latch.** Walking d later, pd turned from 1 to 0 at +1.35 ps, and walking back it returned to 1 only at -3.0 ps, a band of 4.4 ps at tt, 9.2 ps at slow and 3.7 ps at fast, alike at 800 and 533 MHz (scratch detector walk in 0.5 ps steps, schematic). The slave's input TG opened onto mb at the sampling edge while the master was still regenerating, and the slave node still held the previous decision. At a d skew of +0.24 ps (tt, 800 MHz), m at the edge was 0.43 or 0.41 V whatever the previous decision, but 40 ps later mb was 1.07 V with the slave high and 0.56 V with it low, and the master resolved to the previous decision each time. The slave now reads the master through its own minimum inverter on mb (Xmp10/Xmn10), and qn is taken from s, so the flop still inverts. An inverter on m also removed the band, but its gate load moved the offset by -5.3 ps at tt and the guard by 12 ps. With the inverter on mb the offset moved -0.6 ps at tt and the guard -3.1 ps at fast, and ddum3 (2/1 to 1.5/0.75 um) and the guard's Xmng (0.6 to 0.8 um) restore them. The band is now below the walk step at every corner and both rates (0.26 ps at tt, 0.31 ps at slow, 0.15 ps at fast in 0.25 ps walks at 800 MHz). The offset is -0.1 ps at tt, -4.7 ps at slow and +1.6 ps at fast, and the guard threshold is -14.5 ps at fast against -14.6 ps before. pd_q sits at a rail at every hold point across the 0.25 ps walks. The loop bench's fit now gives a hysteresis of -0.12 ps at tt and -1.5 ps at slow, within its 1.5 ps walk step, and the settling run settles on two codes at tt, 800 MHz ((0, 20) and (0, 19), 150 cycles) and at slow, 533 MHz ((1, 23) and (1, 22)), where the loop now locks (loop bench, tt and slow, schematic).

- **At slow, 800 MHz pd's hold flop missed a late hold, so the guard never refused (found by the loop bench's transistor acquisition).** Where there is no lock pair the loop bench now runs acquisition from reset with pd and pd_guard on transistors as well as in the model. At slow, 800 MHz the model refused at the guard (cal_fail after 750 cycles, the master held at (0, 31)), but on transistors ``guard_q`` and ``pd_q`` stayed at their power-up 0 although m2 was high at every ``ref`` edge: the controller left the guard at its first read, walked the coarse code to 15 and set ``cal_fail`` there (502 cycles), so the loop still refused, but not through the guard. In a scratch deck of pd_guard alone (slow, 800 MHz, m2 737 ps after ``ref``), ``guard_q`` rose with ``hold`` tied high or rising up to 463 ps after ``ref``'s rising edge, and stayed 0 with ``hold`` rising 521 ps or more after it: pd's hold flop needs ``hold`` by about 490 ps. Two causes: the behavioural divider put ``hold``'s half-way crossing 38 ps plus a bridge step late (the bridge's ramp was left out of the delay), at about 500 ps; and div8's own ``hold`` rose 445 ps after ``ref`` (scratch div8 at slow, 800 MHz), 45 ps inside the limit. The model's divider now takes the ramp and the bridge off its fitted delays (test: ``hold`` crosses 330 and 350 ps after ``ck`` as fitted), and div8's hold flop takes its clock from ckn and ckbuf, two inverters earlier, so ``hold`` rises 346 ps after ``ref`` at slow and 192 ps at fast (was 251), with ``clk_ctl`` within 5 ps of where it was. An earlier ``hold`` is safe at every corner, since the hold flop loads once a cycle at a fixed point after ``ref`` and ``hold`` stays high for a whole cycle after it rises. With both changes the transistor acquisition at slow, 800 MHz refuses at the guard as the model does: ``cal_fail`` after 750.17 cycles against 750.10, holding (0, 31) only, so ``settle_error_pct`` is 0.009% and ``same_pair`` 1 there (loop bench, slow, 800 MHz, `signoff sim`, schematic). At tt the settling runs hold the same pairs as before the change, (3, 16)/(3, 15) at 533 MHz and (0, 20)/(0, 19) at 800 MHz, and both rates lock (loop bench, tt, `signoff sim`, schematic).

## Strobe path

- **The filter's enable moved at the latch's capture edge.** The first filter registered ``en`` on the rising edge of ``lck``, which is now the edge at which the code latch captures. The filter now keeps two falling-edge samples, compares them, and holds the result in a latch open while ``lck`` is low, so ``en`` moves only in the low half, where the latch's clock gate ignores it.
- **Comparing the flops' outputs was too late at 800 MHz.** ``en`` came 431 to 485 ps after ``lck`` fell at tt and 574 ps at slow, against a 625 ps half period (scratch deck of the filter at 800 MHz with ``scode`` moving across the sampling edge, 15 ps between bits). The compare reads the sample flops' master nodes and the previous-sample latches, and ``en`` settles 151 ps after the edge with ``scode`` steady and 448 ps with it moving (slow).
- **The park latch resolved too slowly when ``park`` moved as it closed.** With a weak keeper and the gate's load inside its loop, the next strobe pulse started 50 to 173 ps late, 36.1% of the period at tt, 800 MHz (scratch deck of strobe_buf with 40 ``park`` edges 5 ps apart). The keeper is a full clocked inverter, the gate is driven through a two-inverter buffer, and the latch is open only while both ends of that delay are low. The worst pulse in the same sweep is 48.4%. The cost is 348 ps from the slave's falling edge to the strobe's rising edge at tt, against 184 ps.
- **Coarse steps at 800 MHz land on a rising tap.** In the strobe bench at tt, 800 MHz, the step (1, 13) to (0, 13) gave one edge at 355 ps, between 371.5 and 322.3 ps, 16.6 ps from the nearer. At slow the step (0, 18) to (1, 18) gave 23.8 ps. The enables follow ``lck``, which trails the slave's output. This is the change window of the code latch above, and it leaves little of the 25 ps.

## Power

The power bench (`benches/power.py`) runs the analog IP on transistors at tt, 800 MHz with `ref` and `dqs` toggling every cycle through the bench driver, 100 fF on `strobe`, and the codes at the pair that the ms bench's one-segment search aims at. The master codes start one coarse code up and move to the pair during the warm-up, as after acquisition. Each block of the top cell draws from its own supply, so the total splits into bias, master line, detector and divider, and slave path, and the current at the operating point before the clocks start gives the static share. The controller's share is a Liberty estimate (`benches/controller_power.py`): Yosys maps the RTL onto sky130_fd_sc_hd, Icarus runs the netlist to lock and records two tracking updates with `pd_q` dithering, and OpenSTA weights that activity with the tt Liberty. The controller can't run on transistors in CI, because its netlist would need tens of gigabytes.

| Run (power bench, tt, 800 MHz, schematic) | Total | Analog | Static | Master | Slave | Detector | Bias | Controller |
|---|---|---|---|---|---|---|---|---|
| before the cuts (17bcd0f, `signoff sim`) | 16.18 | 14.33 | 3.64 | 10.33 | 3.35 | 0.43 | 0.22 | 1.85 |
| chain held, latch gated, controller gated (scratch merge) | 9.47 | 8.47 | 3.61 | 5.65 | 2.18 | 0.43 | 0.22 | 1.00 |
| chain held, DAC halved, controller gated (scratch merge) | 10.65 | 9.65 | 2.95 | 6.59 | 2.41 | 0.43 | 0.22 | 1.00 |
| all four cuts (9d0b3fd, clean-clone CI run) | 8.83 | 7.82 | 2.97 | 5.12 | 2.05 | 0.43 | 0.22 | 1.01 |
| chain held, controller gated (acb1506, `signoff sim`) | 11.30 | 10.30 | 3.61 | 7.11 | 2.55 | 0.43 | 0.22 | 1.00 |
| chain held, DAC halved, controller gated: this version (`signoff sim`) | 10.65 | 9.65 | 2.95 | 6.59 | 2.41 | 0.43 | 0.22 | 1.00 |

All figures are in mW. The controller column is a Liberty estimate, the rest are schematic figures. From these runs the coarse chains save about 4.0 mW, the gated hold clocks of the code latches 1.83 mW, the DAC 0.65 mW and the controller's clock gates 0.85 mW. With all four cuts the IP drew 8.83 mW, but the same clean-clone CI run (9d0b3fd, 58.8 minutes, SIGNOFF FAIL) missed `fine_step_max` and `strobe_edge_delay`, and both the latch and the DAC were taken out. The fine-step misses turned out to come from the held chain's mismatch draw and not from the DAC (below), so the DAC is back, and this version draws 10.65 mW. The gated latch stays out, since its window cost is its own. Three attempts are recorded (the chain, the DAC and the latch, with the controller's gates beside them), and `power` stands in `signoff/pending` with this version's figure. What is left is mostly the master line's switching, the DACs' static current and the slave path with the strobe buffer.

### Kept: the held coarse chain, the controller's clock gates and the half-current DAC

- **Every coarse chain switched all fifteen buffers whatever tap was selected.** At 800 MHz the loop locks at k = 0, and one segment drew 2.57 mW at (0, 16), (4, 16) and (8, 16) alike (tt, scratch deck of one segment). Buffers 5, 9 and 13 now hold the chain behind them while their group is off: their first inverter pulls down through a 16 um footer switched by an enable from the group latches, and a 0.42 um pfet holds `mid` high. Every other buffer has the same stack with its footer tied on, and the first inverter's nfet is 1.78 um instead of 1.7 to make up for it. A segment now draws 1.77, 2.06 and 2.36 mW at those codes. The cost is a longer coarse step: tc rises by 0.9 ps at tt, 0.6 ps at fast and 1.1 to 1.5 ps at slow, and the fine range falls by about 0.025 coarse steps at every corner. F, R and the window move by under 2 ps (line bench at three corners).
- **Holding buffer 4 would have delayed a newly selected tap 4.** On a carry from (3, 0) to (4, 31) at tt, 800 MHz, the enable crosses half supply about 100 ps after t3 rises, because it is decoded from the hold latch outputs and drives a 16 um footer. Buffer 5 is held instead, so the buffer that drives a newly selected tap always runs, and a late enable only changes that tap's load for one edge (t4 0.3 ps later, scratch window deck).
- **One footer shared by four neighbouring buffers made every fourth rising step 0.7 ps short.** A selected tap is still rising when the next buffer pulls on the shared footer. Odd and even buffers now use separate footers, and the rising steps are flat to 0.12 ps at tt.
- **Held taps sit low, while a segment's taps idle high when its input idles low.** The input stage inverts, so a load through `ld` at idle that enables a group makes the held taps rise, and a newly selected tap behind a held buffer then puts a runt through the segment. The fit sweep's feed segment, which loads (0, 31), (8, 31) and (15, 31) at idle, sent seven pulses for six (loop bench, tt). Moving the hold to the second inverter, so that held taps sit high, passed the feed but broke the measured segment, whose input idles high (model bench, tt, scratch merge), so no single hold level suits both. The fit sweep's feed now stays at coarse code 0 with the measured segment's fine code, which leaves its output edge as it was. Its edge then reaches the measured segment about a feed's coarse span earlier, and at slow the group enables, which follow the hold latches about 1.6 ns after `ld` rises, came after the pulse: the clean-clone CI run of 9d0b3fd lost pulses in the fit sweep at slow, 533 and 800 MHz ("6 pulses sent, 5 rising and 5 falling edges came out"), so the loop and model benches gave no figures there. The sweep now waits its long settling (3 ns) after every coarse step as well as after fine steps of more than one code (loop bench at slow after the change, `signoff sim`, schematic: the fit passes, the loop locks at 533 MHz with a 10.8% settling difference, and at 800 MHz it refuses at the guard as the model does, as before). In the IP the masters change codes only inside the window, where the taps are low, and every coarse step of the controller is one code, whose new tap is driven by a running buffer. A slave load with `sld` that jumps across a group while DQS idles low can put one runt on the slave output while the strobe is parked (open, harmless to the strobe).
- **Every flop of the controller was clocked every cycle, though 54 of 305 change in lock.** The controller took 1.85 mW at 800 MHz (Liberty estimate). Registers that hold in tracking now sit behind latch-based clock gates (`rtl/clock_gate.sv`, mapped to sky130_fd_sc_hd__dlclkp_1 in the power flow only): the acquisition and learning registers, the sequencer's state, release and carries, the codes between updates, the lock detector's history and fill mask, the watchdog's loss state, the bus registers and the agreement stages of the live codes. Each enable is true whenever its registers would change, and the ports matched the previous RTL at every edge in the rtl, reset and power testbenches. The estimate is now 1.00 mW at 800 MHz and 0.73 mW at 533 MHz. What remains is the 56-flop live-code synchroniser (0.26 mW), which must sample the `clk_ctl` codes at every edge, 0.25 mW of logic and 0.10 mW in the two clock buffers, against 0.5 mW in the plan's budget. The synthesised netlist also misses setup at 100 MHz by 0.43 ns at tt in OpenSTA (wire-load model, synthesis not timing-driven), which the controller's OpenROAD flow has still to close. Sampling the live codes only while a code register is addressed reached 0.58 mW but made reads wait a few `clk_reg` cycles, which the register interface does not allow today.
- **Verilator never reset the gated bus registers.** Verilator starts every flop at zero, and the testbenches hold `rst_n` low from time zero, so a reset acts only at a clock edge, and the bus registers' gate was closed in reset. Each gate now also opens while its registers' reset is asserted.
- **OpenSTA annotates VCD activity on cell pins only.** A dump of the netlist's nets annotated just the 75 ports and gave 36 mW from default activity. The testbench dumps down to the cells' ports, and the bench fails if any pin is left on default activity. OpenSTA also gives no power to a net driven by a port, so one clkbuf_16 stands in for each clock tree.

- **The half-current DAC is back: the slow fine-step misses were the held chain's mismatch draw.** The clean-clone CI run of 9d0b3fd read 8.462 and 8.473 ps in slow samples 6 and 1 (`fine_step_max`, max 8 ps), and the DAC was blamed because its own 16-sample run on its branch had read 7.116 ps. Without the DAC, the next CI run (acb1506) read 8.599 and 8.579 ps in the same two samples, and with the DAC back they read 8.462 and 8.473 ps again (line bench, slow, 16 samples, `signoff sim`, schematic). Tying the chain's group enables high in the line deck gave every sample's figures to the last digit, so the held state does not move the steps: the chain's new devices move the mismatch draw of every device after them in the netlist, as the kick latch did for the slave (Mismatch samples of the slave). Both misses are on the rising edge, in the samples whose split at k = 0 is largest (89.7 and 86.9 ps). Over two seeds the split at k = 0 spread from 5.6 to 89.7 and from 3.4 to 78.7 ps with the held chain, against 1.6 to 38.4 and 3.0 to 40.3 ps on the netlists before it (16 slow samples each). The path at k = 0 holds the same devices in both, so why the new draws spread the split twice as wide is not explained. The repair is the starved sources' matching, which is not made yet, and `fine_step_max` stands in `signoff/pending` with 8.47 ps.
- **The fine line's DAC drew 29 iref, 2.9 mW for five lines at tt.** Every unit stays on, steered to the bias diode or the dump diode. The nfet units, which feed vbp, now run at half current (1.15 uA at tt), and the pfet bias diode is one finger of a two-finger source (2.11 against 2.05 um). A line draws 255 uA instead of 327 uA (operating point, tt, iref included), and every line-bench figure at tt, slow and fast is within about 2% of before. The largest fine step in 16 slow samples is 7.12 ps.
- **The bias settling after a 0 to 31 step is set by the unit drains, not by the diodes.** At slow, f = 31, vbn carries 89 fF, of which 83 fF are the drains of the 65 pfet units and their switches, against 2.1 kohm of diode (scratch AC deck). Halving a diode's current doubles that resistance, so the halved side has minimum-width units (0.42/6 um). The 0 to 31 settling at slow stays 872.5 ps, but at -40 C it slowed from 957.5 to 1,308 ps at slow and from 487.5 to 587.5 ps at tt (open, with the bias reference over temperature).
- **Halving both sides of the DAC broke the mismatch step.** With the nfet diode at half width as well, a line drew 179 uA, but the largest fine step in 16 slow samples was 8.67 ps against 8, on the rising edge, through the nfet source mirror. The fine range in the cold also fell by about 0.13 coarse steps. Every part scaled by four settled in 1.31 ns at slow, and a cascode between the units and each diode settled in 1.28 ns at half current (scratch decks).
- **A single half-width diode changed the mirror ratio.** Through the narrow-width effect a 2.1 um pfet diode gave 6% less stage current and a 0.75 um nfet diode 15% more, and the edges split by 25 to 47 ps. A diode that is one finger of a two-finger source fixed it.

### Tried and taken out: the gated latch hold stage

- **The gated hold stage cost more window than the strobe path had.** In the same CI run the strobe bench's coarse step up at slow, 800 MHz gave an edge 27.34 ps off (`strobe_edge_delay`, max 25 ps), and one tt mismatch sample of the ms bench stopped with pd's sampling node at 1.06 V in the operating point, which was not traced to a cause. The latch is reverted with its study below. A hold stage gated by the change must win its window back first (a wider `lck` buffer or gated stacks), and its power-up state must be rewritten without relying on a code change.
- **The hold stage of every code latch switched every cycle for a code that rarely changes.** `hold`, `holdb` and the pass gates of the 25 hold latches toggled on every `lck` cycle, although a master code moves at most once in eight cycles. The hold stage now opens only in a low phase whose captured code differs from the held one, and still whenever `ld` is high or no tap is on. Nine shadow latches on `hold` keep the Gray code the enables came from, each is compared with the first latch of its capture flop, and the result, masked by `en`, goes into a latch open while `lck` is high, which gates both hold clock stacks. One segment at tt, 800 MHz draws 1.225 mA with a static code against 1.429 mA before (scratch deck of one segment).
- **The gated hold clocks cost window margin.** `lck` carries 25 um of gate where it carried 19, and the series pfets open `hold` later. `lck_lag` went from 90.5 to 94.0 ps and the window margin from 24.6 to 10.2 ps at tt, from 131 to 143.8 ps at fast and from -150.9 to -183.5 ps at slow (line bench). The strobe bench's worst edge error at tt rose from 8.17 to 13.59 ps at 800 MHz.
- **Comparing the flop outputs did not settle before the falling edge.** q moves 260 to 300 ps after `lck` rises at tt, and the compare took about 250 ps more, so a carry's gate opened after `lck` fell. The compare reads each flop's first latch, as the filter's comparator does. Taking `hold` from an inverter on `holdb` was 33 ps late (margin -2.2 ps at tt), so `hold` comes from a NOR on a gated copy of `ck`.
- **A latch set that powers up with a wrong tap kept it until the code changed.** The old latch rewrote its enables every cycle. If the shadow latches power up equal to the captured code, a wrong tap or two taps would stand until the next change, and the controller's reset code was the guard's own minimum code. The fix tried was a controller that shows fine code 30 during the bias wait and moves to (0, 31) when it leaves, so every master latch takes a change before the first guard read (rtl bench, 29 cases passed). It went out with the latch. A set with no tap still recovers through the guard (tap 0 on 233 ps after start with `ld` low, scratch deck).

## Loop model and loop bench

- **The first whole sign-off run could not build the loop bench's netlist.** ``input_stage`` was defined inside coarse_chain.spice, so the schematics of pd and strobe_buf, which instance it, had no definition of their own and every loop run ended before simulating. ``input_stage`` is now a leaf cell in its own file, listed in the library and in both benches.

- **ngspice's default truncation tolerance let the step grow until a segment read 2% long** (28 ps at D(15, 0)). The model decks set ``trtol=1``, which holds the error near 0.3%.
- **The sparse solver was slow.** KLU with ``bypass=1`` cut 30 to 40% of the CPU time, and ``bypass`` moved delays by under 1 ps.
- **The behavioural segment's ramp start and output edge were placed by the time step**, with 1 to 2 ps errors at 50 steps a cycle. RC corners of 5 and 8 ps now put both under step control, and their lag is taken out of the fitted table.
- **A model source divided by the supply node and blew up** when the operating point fell back to source stepping. It divides by the supply's value, and the ramps are held by a conductance above 0.9 VDD.
- **A detector built from XSPICE flops jittered by a time step** (up to 37 ps). The model's detector is an analog track-and-hold with the fitted skew of the transistor pd (+5.0 ps at tt). The settling run uses the transistor pd itself.
- **A preset on the neighbouring coarse code locked to another pair**, because R > tc gives two valid pairs. The preset now sits on the pair's own coarse code, 64 ps away, and the model's walk checks it.
- **The whole-IP master came out 9 ps longer than the model.** ``ref`` also loads div8's clock input, and seg0's input stage slows by 4.9 ps on that edge. The settling run now carries that load and the model's seg0 carries the 4.9 ps, which leaves about 2.5 ps.
- **The first ten-cycle edge ran with an unsettled DAC**, and one cycle at the low code decided 0. ``ref`` now stays low for 3 ns before the first counted edge.
- **Register writes 0.3 ns apart were lost**, because ``d_source`` drops closer events. Writes are at least 1 ns apart and ``d_cosim`` has ``delay=1e-12``.
- **A fine step of 31 to 0 was not settled 500 ps later**, so the next pulse read 13.5 ps long. The fit waits 3 ns after such a step. This is the bias settling open in the fine line (561 ps at tt against 156 ps).
- **The loop bench costs about 21 CPU minutes a rate at tt**, over its 14-minute budget. A segment holds about 630 devices (tap_mux 240, code_latch about 230), so the whole IP has about 3,400 rather than 1,700. The fit takes 8.5 minutes, the ten-cycle run 9, the settling run 4 and the model run 2.

The model's segment is now its equations, D(k, f) = F + k·tc + R·s(f) + b·s(f)·(1 - s(f)), for each output edge apart, with four terms fitted at the corner from five codes on transistors ((0, 0), (0, 10), (0, 31), (8, 31) and (15, 31)), driven through the restoring inverter itself. The settling run's segments replay the delays measured on transistors at every code the run can visit, and the bench fails if the run visits one that was not measured.

- **A pure 1/I(f) fine curve missed the middle codes by 2 to 3 ps a segment.** With F, tc and R fitted from the ends of the fine range, the curve bowed below the line by 2.9 ps at f = 16 (tt, 533 MHz). A bow term fitted at f = 10 brings the largest difference between the equations and the transistor delays at the visited codes to 0.5 ps at tt, 533 MHz, and 1.4 ps at 800 MHz. At slow it is still 6.2 ps.
- **The first pulse after the operating point read up to a coarse step off**, because the code latch had not yet taken the code. Every sweep sends its first code twice and drops the first reading.
- **XSPICE flops default to a 1 ns output delay.** The model's latches applied each code 1 ns late, and its detector was late by as much. Every model flop sets both delays to 1 ps.
- **Two segments can't share one ramp.** A half-master model ran nine times faster, but its delay at lock is T/2, and the ramp is reset by the input's next edge before it crosses.
- **The behavioural segment's edges moved by 1.6 ps rms from cycle to cycle**, because of clipped edges and a 20 mV input threshold. A tanh output edge and a 100 mV threshold bring it to 0.4 ps rms, with a fixed offset of 0.35 ps a segment.
- **A code passed in the middle of the output edge, and a transmission line that delayed d, each stalled the time step.** The model latch passes the code 100 ps after the output's falling crossing, and d is delayed through four buffered RC sections.
- **The transistor pd has hysteresis.** Walking d later it turns from 1 to 0 at +2.5 ps, walking back it returns to 1 only at -3.4 ps, a band of 5.9 ps at tt and 7.5 ps at slow, against master steps of 6 to 10 ps, so the loop can cycle over three codes. The fit walks both ways, and the model detector uses both thresholds. The band came from the detector's slave latch and is now below the walk step (Detector and range guard).
- **div8's start state can't be set through its counter alone.** Initial levels settled in the operating point to other counts. The ten-cycle run first runs div8 alone from all eight states and takes the one whose ``clk_ctl`` rises after the wanted ``ref`` edge.
- **The whole-IP master was 30 ps longer than the replayed master at tt, 533 MHz**, because the fit's bias_ref drove only one fine line. Copies of the reference diode now load its other outputs.
- **Tracking ran off after carry learning in the model (tt, 533 MHz).** The model removed delay at every update, from (3, 14) to (0, 18), while the master was up to 130 ps early. A master edge on the sampling instant left the held level inside the digital bridge's ±10 mV band, the hysteresis logic kept that unknown for as long as d was early, and the bridge turned it into a low ``pd_q``. The held levels are now read by a bridge with no band, and the model locks in 644 cycles at 533 MHz and 574 at 800 MHz (model bench, tt).
- **A regenerating hold node stuck at mid-rail.** Positive feedback on the held level was tried first, but with time steps much longer than its time constant the implicit integration stayed on the unstable point.
- **The fit failed at fast.** Dynamic gmin stepping failed, and true gmin stepping with bypass gave a false operating point with ``out`` at 0.89 V. Runs whose log reports the failure are repeated without bypass, and the fast corner now runs through.
- **The whole IP's master is about 31 ps longer than the settling run at the same code** (ten-cycle run, tt, 533 MHz; the ms bench gives 32 ps). A segment fed by another segment's restoring inverter is slower than one fed by the bench driver. The ten-cycle run steps ``ref``'s period by ±3% at edge 7, so ``locked`` judges the count, the signs and the correction, while ``same_pair`` compares the whole IP's master with the period at both codes of the pair. ``same_pair`` stays missed until the fit drives seg1 to seg3 from a segment's edge.
- **The ten-cycle master was still settling.** It was 70 ps long 2 ns after the latches took the code and 8 ps long 3.3 ns after, so ``ref`` now stays low 6 ns before edge 0.
- **At tt, 800 MHz the loop cycled over three codes, and now fails in its ten-cycle run.** On the netlists before the DAC went to 34 fixed units, the settling run cycled over (0, 20), (0, 19) and (0, 18), because the detector's hysteresis (5.9 ps at tt) is close to the master's fine step at k = 0. On the present netlists it settles in 118 cycles on (0, 16) and (0, 15), while the model still cycles over three codes, and the ten-cycle run's whole-IP master is 54 ps longer than the replayed one, so both of its decisions ask for less delay and ``locked`` is 0 (loop bench, tt, 800 MHz, schematic). At 533 MHz the same runs lock at tt and at slow. The fit must drive seg1 to seg3 from a segment's own edge, and the detector needs a band well below one fine step.
- **The ten-cycle master read 18.7 ps long at 800 MHz because seg3 missed the loading pulse.** The latches start from the operating point's state, and while seg0 to seg2 loaded their codes, m3's low pulse shrank to 290 ps and seg3 swallowed it. seg3 then ran edge 1 at fine code 0 (376 ps against 315 ps), so the master of edge 1 was 1299 ps against 1238 ps settled, and the first decision was 0 (scratch master line with the ten-cycle run's ``ref`` wave, tt, 800 MHz, schematic, matching the ten-cycle run to 0.3 ps). At 533 MHz the wider pulse loads every latch. With three loading pulses before the low time, edges 1 to 4 read 1238.0 to 1238.2 ps, and the ten-cycle run now has three.
- **The replay read 4 to 7 ps longer than the whole IP's master.** The sweep held ``ld`` high, so the latch clocks stood still and the falling edge read 0.6 to 0.9 ps long. Its quiet deck also let the time step grow over the starved edge, so each edge read up to 0.6 ps long at 533 MHz. The sweep now raises ``ld`` only across code changes, and the replay steps at 5 ps at most. The replay is now 1.8 ps long at 800 MHz (0, 20) and 0.5 ps long at 533 MHz (3, 17) against the transistor master (scratch fit and replay, tt, schematic). A 250 ps ``ld`` window left the feed segment one code behind and read 4 ps long, so the window runs to the pulse. The replay costs about a quarter more at 533 MHz.


- **The first transistor acquisition read no `cal_fail` and no codes although both were in its VCD.** The run stops as `cal_fail` rises, so the event was also the last one, and the scenario's search took events only before the last; and the code held since before the reset's release is not a change after it, so the held codes came out empty. A run without a reference loss is now searched to its end, and the held codes include the one in place at the release (tests for both).
- **At fast, 800 MHz the settling run and the model visit three codes (open, analysed).** In this version's CI run the settling run dithered on (2, 24) and (2, 23) for three updates and then on (2, 23) and (2, 22), and the model did the same, so three codes were visited and `locked` is 0 although the ten-cycle run passed (decisions 1 then 0, whole-IP master 0.16 ps shorter than the replay). A `signoff sim` run of the loop bench at fast, 800 MHz on this version (schematic) repeats it: the model, given 16 more updates, runs 24, 23, 24, 23, 24, 23, 22, 23, 22, 23, 24, 23, ... at coarse code 2, leaving (2, 23) for (2, 24) and for (2, 22) alike. The cause is the operating point, not a drift: with that run's fit (F 224.5 and 225.8 ps, tc 37.5 and 37.8 ps, R 78.6 and 76.3 ps for the rising and falling edge, detector skew 0.79 ps, seg0's extra 1.2 ps less on the edge that ref's rise starts), the master at (2, 23) lies 0.2 ps short of the period plus the skew, inside the fitted detector band (0.25 ps), while (2, 24) is 7.2 ps short and (2, 22) 7.0 ps long. So the decision at (2, 23) is set by the last decision and by the time step's placement of the edge, and a bang-bang loop whose middle code sits on the threshold visits both neighbours; its error stays within one fine step of the period, as a pair's does. The bench counts only a pair held for eight updates as a lock, so `lock_corners` stays missed at fast, 800 MHz; no change to the design moves one code off the threshold at every corner and rate, and the criterion is kept. The bias reference change that followed (fine line and bias reference) moved R, and in the CI run after it the loop locks at fast, 800 MHz on (2, 15) and (2, 14), with the model on the same pair. In the CI run of 75b7a6c fast, 533 MHz did the same: the settling run cycled over (6, 13), (6, 12) and (6, 11) from 148 cycles on, while the model held (6, 13)/(6, 12), so `locked` was 0 there (loop bench, fast, 533 MHz, schematic). A 0.009 ps change in the reference correction had turned it into a pair and back (sign-off time and memory). The cause was the settling run's time step, not the detector (next entry).
- **The settling run's master jittered by up to 0.9 ps at one code.** At fast, 533 MHz we timed the behavioural master's rising edge against the next `ref` edge in every cycle of the settling run (`signoff sim`, schematic, 9b71149). At (6, 13) it read -10.81 to -10.93 ps, but at (6, 12) it read anywhere from -0.50 to -2.84 ps, cycle to cycle, and the detector's threshold lies inside that spread. So (6, 12) was decided either way, and the run visited both neighbours. The settling deck stepped at a fiftieth of a period (37.5 ps), and each segment's tanh edge was placed by the step. The replay that feeds it is measured at 5 ps. With the settling deck at the same 5 ps (`SETTLING_STEP` in `model/loop.py`), every cycle at (6, 12) reads -1.88 ps within 0.02 ps, and the run holds (6, 12)/(6, 11) from 164 cycles on. The ten-cycle run at that pair decides 1 then 0 with a correction of +9.3 ps, so `locked` is 1 (loop bench, fast, 533 MHz, schematic). `reltol=1e-4` at the old step also gave the pair, but it left 0.2 ps of spread and took 5.1 minutes against 4.4. The model run holds (6, 13)/(6, 12) with either step, so `model_settle` reads 9.76% there and `same_pair` stays 0. At the other four points with a pair the settling run and the model hold the pairs they held in the CI run of 75b7a6c, in 116.0, 150.0, 132.1 and 165.9 cycles (tt at both rates, slow at 533 MHz, fast at 800 MHz), and `model_settle` stays at 12.1% at slow, 533 MHz and under 0.011% elsewhere. At the new step the settling deck takes 4 to 6 minutes rather than about 2.5 (same runs).

## Sign-off time and memory

The first whole CI run of the corner benches did not finish within two hours. What was found, measured on this machine one deck at a time (`rusage`, `/usr/bin/time`, `perf`):

- **Parsing grows with the square of the kit's transistor count.** The kit's transistors are subcircuits that carry every binned model card, and ngspice copies them for each instance and looks models up by name: 500 inverters of two transistors parse in 5.9 s, 1,000 in 21.8 s and 2,000 in 56 s (with `ngbehavior=hsa`; 90 s and 382 s without it), at about 1.6 MB a transistor. `strncmp` takes half the time. The master line's deck parses in about 200 s and holds 3.0 GB, the whole IP's in 247 s and 4.6 GB, a single segment's in 11 s. The ms bench parsed its master deck three times a run; its master runs now share one ngspice session in pipe mode (`model/spice.py`, `Session`), which took the tt runs from 1,179 to about 750 CPU s at 533 MHz and from 872 to about 585 at 800 MHz with the same figures (slave error 16.96 and 16.83 ps, spare codes 3 and 0).
- **The ten-cycle run is a transient, not a parse.** At tt, 533 MHz it parses in 247 s and simulates 42 ns in 680 s: 4,927 accepted and 1,191 rejected points, 24,398 iterations at 18 ms each. From 16 ns on, 150 points a nanosecond are set by the edges in flight. It was left as it is.
- **Eight runs side by side did not fit in 23 GB.** Four whole-IP runs and two master sessions held 22 GB with nothing free. Every ngspice run now reserves its expected peak (4.8 GB for the whole IP, 3.2 GB for the master session, 1.6 GB for any other deck) in a table shared by every bench on the machine, `/tmp/sabrik-ngspice-memory.json`, and starts once the reservations fit in the machine's memory less 2 GB.
- **At fast (-40 C) ngspice could not start large decks.** A lone NAND2 with both inputs high already needs gmin stepping at ff, -40 C, while the same decks converge directly at 0 C and 27 C. On the code latch with its load input high, dynamic gmin stepping fails; with bypass the true gmin stepping that follows ends in a false operating point (the bench driver's output at 0.76 V with its source at 0 V); on the master line's and the whole IP's decks true gmin stepping and source stepping fail too, and the runs went past their time-outs (the ms master session after 20 CPU minutes without one run, the ten-cycle run after an hour). `.option` changes tried on the code latch alone did not help (`rshunt` down to 1 MOhm, `gmin`, `gminfactor`, `itl1`, `abstol`, `vntol`, `pivtol`, `pivrel`, `gminsteps` and `srcsteps`; `gminsteps=0 srcsteps=50` converged on the latch but stalled past 10 minutes on the fit deck). A run that reports a failed gmin stepping is now stopped there and started again from its own operating point at 27 C, given as `.nodeset`: on the code latch that converges at once and matches the operating point that true gmin stepping finds without bypass to 1 mV. Later decks of the same bench run start as far along as an earlier deck needed, and a run still in doubt runs once more without bypass. With this the fit, blocks, replay and settling decks, the strobe bench and the line bench run through at fast (strobe at fast, 533 MHz: shortest pulse 47.61%, worst edge error 0.73 ps, 381 CPU s; it had timed out before). It does not rescue the two largest decks. The master line's deck still fails dynamic gmin stepping from the guess, and runs more than 10 CPU minutes without bypass without finishing its first operating point. On the whole IP's deck KLU refuses a `.nodeset` on a node outside its matrix (top-level nodes that only XSPICE bridges touch are left out of the guess, but the refusal remains), and the same guess with the default sparse solver had not converged after 4 minutes. So the ms master sessions at fast failed after 15 minutes a group and the ten-cycle run after 30 minutes in all. The next round found the causes (below).
- **The strobe bench stepped at 5 ps.** It now steps at most a fiftieth of a period, as the other benches do: 446 to 269 CPU s and 352 to 247 s at tt, with the shortest pulse unchanged (47.42 and 46.27%) and edge errors moved by up to 1.5 ps (0.59 to 0.83 ps at 533 MHz, 10.61 to 9.15 ps at 800 MHz), against a 25 ps limit.
- **The line decks used the default sparse solver.** With KLU the tt run gives the same figures to the last printed digit, 291 to 276 CPU s.
- **Where the CI run's time goes.** The CI run of the version before the transistor acquisition took 110 minutes on one machine; the next version's took 52 minutes (3,109 s, 4.7 CPU hours) on another of the same kind, where every bench run took about half the CPU time with the same decks. `signoff run` starts its runs in the order of the specification's rows, each with its corners (tt, slow, fast), rates and samples at the row's place (a scratch configuration of two benches that log their start times showed this), so the ms bench's six corner runs, the line bench's 16 samples at slow and three corners, the ms bench's 12 samples and the strobe bench's six runs all come before the first loop run, which started 41 to 48 minutes into the previous version's CI run. Run with two to five other ngspice runs on the machine rather than eight, the pieces took: a line sample 48 to 50 CPU s and the line bench at slow 149 s; an ms sample at tt, 533 MHz 389 s, or 828 s where a master run's gmin stepping fails and the session starts again from the 27 C guess (440 s more); the model bench 200 to 330 s; the loop bench 1,022 to 1,179 s at tt and 1,627 to 1,974 s at fast, where its ten-cycle run needs the 27 C guess of the whole IP (about 4 minutes) before its own parse and operating point (3.6 minutes). The fast loop runs took 50 to 60 minutes inside the CI run, about twice as long as with fewer runs beside them, most likely because eight ngspice runs share the memory bandwidth (not measured). The end of the run is the fast loop's: its start plus its length. In that CI run the loop runs started about 20 minutes in and the fast ones took 24 and 28 CPU minutes. The next version's CI run, with scratch runs of the ms and line benches beside it on up to four cores, took 77 minutes, and two ms samples gave no value because their master decks waited 900 s for memory. Ways not yet taken, towards the 30 minutes aimed at: the loop bench's independent decks (the fit and the blocks, the settling and model runs, the ten-cycle run's 27 C guess) side by side where the machine has cores free, fewer master runs in an ms sample, and a master session that retries its operating point in place before it parses again.
- **The loop bench now runs its independent decks side by side.** The fit, the detector and divider blocks and div8's start states run at once. After the fit the model run and the ten-cycle run at the model's pair go beside the replay sweep and the settling run, and where the settling run ends on another pair the ten-cycle run is made again there. At fast the ten-cycle run's 27 C guess now overlaps the replay. The loop bench at fast, 800 MHz took 16 minutes (wall clock, `signoff sim`, schematic, with six other ngspice runs on the machine) with the same figures as before (`locked` 1, `same_pair` 1, `model_settle` 0.008%), against 29 minutes in the CI run of 59fc46f. Of those, the fit takes 2 minutes, the guess 3 and the ten-cycle run 11.
- **Side by side, the loop bench's figures depended on which deck ran first.** Two clean-clone CI runs of the same version gave `lock_corners` 1 and 0 at fast, 533 MHz (`model_settle` 9.76 and 0.008%). In the first the blocks deck had waited for memory until the fit's first failed operating point had set every later deck to run without bypass; in the second it started at once with bypass, and the reference correction moved by 0.009 ps. That was enough to turn the settling run from the pair (6, 12)/(6, 11) into a cycle over three codes, and the model the other way, because a code there sits on the threshold. Each thread of the bench now starts from the ways the run had needed when it was started, and what its decks need reaches the rest of the run only where the bench takes its result (test with two threads).
- **Memory waits have no time limit and are served in order.** Two ms samples gave no value in a CI run because their master decks waited 900 s for memory. A deck now waits until its memory is free, bounded only by the bench's own time-out, and the run's own time-out starts once it has its memory. Waiters are served in the order they came, so a whole-IP deck is not held back by a stream of smaller ones, except that a process which already holds memory goes first: the ms bench keeps its master session open while it runs segment decks, and had those queued behind a whole-IP deck waiting for the sessions' memory, neither would have started (tests with threads).
- **CI now takes about 40 minutes alone.** The final clean-clone run of this version took 40.0 minutes (2,402 s, 219 CPU minutes, SIGNOFF OPEN), and two earlier runs of nearly the same code took 42.5 and 37.3 minutes. In the final run the loop runs started 12.1 to 14.2 minutes in, against 19.5 to 21.9 before, since no ms sample waited for memory or started again from the 27 C guess. The loop bench took 9.3 and 7.6 minutes at tt, 11.8 and 16.9 at slow (533 and 800 MHz) and 25.6 and 18.9 at fast. At fast, 533 MHz the settling run ends away from the model's pair, so the ten-cycle run runs a second time from the settling run's result, and that run ends the sign-off. The model bench's behavioural decks each reserve the default 1.6 GB and waited for memory rather than cores while the whole-IP decks ran. Ways left towards 30 minutes: reservations measured for each deck kind, and the ten-cycle run at the replay's pair as soon as the replay is measured.
- **Three corners at two rates and three temperatures: 39 minutes here, over 90 on slower machines.** The specification's rows now start with the loop's, so `signoff run` starts the six loop runs first, beside the ms bench's two tt runs. The clean-clone CI run of 31ab961 on this machine took 39.2 minutes (2,351 s, SIGNOFF OPEN), and its bench runs printed 250 CPU minutes: loop 98, ms 93 (59 of them in the twelve mismatch samples), line 28 (16 samples of about 27 CPU s, and nine corner-temperature runs and three plain-corner runs of 90 to 120 CPU s each), model 19 and strobe 11. The loop runs ended 11.2 to 20.6 minutes in (fast, 533 MHz last, 1,429 CPU s), the ms corner runs by 25.5, the mismatch samples by 35.0, and the model bench, which comes last in the rows, at 38.6. For the first twenty minutes memory, not cores, set the pace: the load stood at 4.5 to 5 for ten minutes while three whole-IP decks held 4.8 GB each and three to six decks waited. Peaks read every 20 s in that run: whole IP 4.87 GB, its 27 C guess 3.98, ms master session 3.11, the fit deck 1.53, replay 1.38, ms slave 1.12, transistor acquisition 0.88, ms segment 0.76, settling run and model scenario 0.74, line decks 0.75 at most. Every deck but the whole IP and the master session reserves the default 1.6 GB, so reservations measured for each deck kind would let the small decks run beside the whole-IP ones. The ten-cycle run started at the replay's pair was used at tt, 800 MHz and at fast at both rates. At tt and slow, 533 MHz the settling run ended one and two fine codes from the replay's pair ((3, 13)/(3, 12) against (3, 12)/(3, 11), (1, 27)/(1, 26) against (1, 25)/(1, 24)), as the settling run's detector turns 7 to 14 ps from the walked skew (where the whole IP's master and the replay part), so the early run was cancelled after two to three minutes and the ten-cycle run made again. Other machines of the same kind ran the same decks two to three times slower in CPU seconds: an ms mismatch sample took 611 to 825 CPU s there against 257 to 349 s here. CI runs there took 93.5 minutes (6913a00, SIGNOFF OPEN), 106 minutes (2281e51, SIGNOFF FAIL) and 104 minutes (31ab961). The failed run's loop bench at fast, 533 MHz passed its 75-minute time-out: its replay had waited 15 minutes for memory behind the early ten-cycle run, which then started as soon as the fit ended. Since then the early run starts after the replay, a branch that nothing will use is cancelled (its ngspice run killed, its place in the memory queue left; tests with threads), and the loop bench's time-out is 90 minutes. A second clean-clone run on this machine, with only the docs and the pending list changed, took 42.7 minutes (2,563 s, 274 CPU minutes, the same `spec/values.csv`); its ms mismatch samples took 263 to 405 CPU s, so this machine's speed also moves by a tenth or so between runs. Within an hour on the slower machines needs the run's CPU about halved; the loop's whole-IP decks (parse, 27 C guess where it is needed, and the ten-cycle transient) and the ms mismatch samples' master sessions are most of it.
- **The power bench and the new mismatch draw cost 15 minutes.** The clean-clone CI run of 6f5378a took 55.4 minutes (3,324 s, SIGNOFF OPEN), and its bench runs printed 362 CPU minutes: ms 162, loop 127, line 32, model 20, strobe 13, power 7. On the draw that the held chain brought, the ms bench's mismatch samples need five to seven master runs each to find their pair, and took 405 to 727 CPU s against 257 to 349 s before. The first run of the same version shared the machine with two scratch studies (load 9 to 11) and took 67.2 minutes, and its ms master session at fast, 533 MHz passed the 900 s limit of one ngspice run, so that run gave no lock figures. The row printed only signoff's out_of_reach error, which hid it (`out_of_reach_records` in `signoff/pending`). The ngspice limits are wall-clock seconds, which other work on the machine stretches. Limits counted in the child's CPU seconds would hold whatever else runs, and are the next step.

### The loop's ten-cycle run, the ms master search and limits by count

The clean-clone CI run of 6f5378a printed 362 CPU minutes of bench runs (ms 162, loop 127), against a target of 240. This round changed how the loop bench makes its ten-cycle run, how the ms bench finds its lock pair on the master, and how every ngspice run of the project is bounded. Every figure below is from `signoff sim` on this machine, schematic, with other simulations beside ours (load 6 to 12), and "before" is 143488a.

#### Ten-cycle run

The whole IP's deck is now opened as one ngspice session (`TenCycleSession` in `benches/loop.py`) as soon as the replay ends, beside the settling run. The session takes the 27 C guess where the run's decks need it and parses the deck, which holds no analysis. Once the settling run ends, the register bus file for its pair is written and the one transient is sent. `d_source` reads its file when the analysis starts (checked on a small deck in pipe mode), so the deck does not depend on the pair. There is no early transient at the replay's pair any more, so nothing is cancelled, and no second ten-cycle run with its own guess and parse is made where the settling run ends on another pair (tt and slow, 533 MHz in the CI run of 31ab961, fast, 533 MHz in that of 75b7a6c).

The run now ends 0.6 periods after the `ref` edge that the second `clk_ctl` edge follows, in place of a fixed 13.5 periods after the first counted edge. The first hold edge 4 is taken before 5 where div8 allows it, but at fast only its start states 2 and 3 give two `clk_ctl` edges eight apart (first hold at edges 5 and 6), so the run stays at edge 5 and is 0.9 periods shorter: 5,542 accepted points against 5,821.

| Run (loop bench, fast) | `locked` | `same_pair` | `false_lock` | `settle_error_pct` | Settling pair, cycles | Correction (ps) | CPU s |
|---|---|---|---|---|---|---|---|
| 533 MHz, before | 1 | 1 | 0 | 0.00607 | (6, 13)/(6, 12), 148.0 | | 921.7 |
| 533 MHz, after | 1 | 1 | 0 | 0.00607 | (6, 13)/(6, 12), 148.0 | +8.59 | 919.6 |
| 800 MHz, after | 1 | 0 | 0 | 0.00780 | (2, 15)/(2, 14), 165.9 | +7.86 | 797.5 |

These are the pairs, cycles and corrections of the CI run of 6f5378a, and `same_pair` is 0 at fast, 800 MHz as it was there: the whole IP's master at (2, 14), less `reference_rise`, reads 0.32 ps above the period, under the 0.79 ps detector skew (DR61). We did not run 800 MHz before the change.

- **The fast runs did not get cheaper where the early run was right.** At fast, 533 MHz the replay's pair was the settling run's, so the old bench used its early run and the new one makes the same single transient: 919.6 against 921.7 CPU s. Of the 920 s about 400 s is the transient (6.7 minutes alone on its core), about 110 s the whole IP's 27 C guess and parse, and the rest the fit, blocks, divider, replay, settling and model decks. The change saves the cancelled early run and the second guess and parse only where the settling run ends on another pair.
- **The whole IP needs its 27 C guess at fast.** From its own start without bypass (fast, 533 MHz, operating point alone, scratch copy of the session's deck) dynamic gmin stepping, true gmin stepping and source stepping failed in turn, and the transient operating point followed, which does not settle the bias reference (the operating point at fast). A second operating point in one session does not start from the first either: ngspice's `CKTic` clears the solution before it applies `.nodeset` and `.ic`, so the guess can't be taken and used in one parse.
- **Wall clock.** At fast, 533 MHz the bench took 13.5 minutes: fit 1.7, replay 2.2, then the session's guess and parse (2.8) beside the settling run (1.3), then the transient (6.7). Opening the session right after the fit would save about 2 minutes, but a whole-IP deck queued before the replay once held its memory back for 15 minutes, so it still opens after the replay.

#### Mismatch samples: the master search

DR69's sample 2 (tt, 533 MHz) is still the hard one on this draw. Its master reads 1,966.7 ps at the code that the 30 ps guess gives, 1,840.5 and 1,831.9 ps at the first aim, and pd on it asks for less delay already at 1,866.8 ps, 8 ps short of the period, so the old search's walk of two codes could not reach the pair. Sample 2 at 800 MHz is alike (pd turns between 1,234.7 and 1,243.2 ps against 1,250 ps).

The search (`find_pair` in `benches/ms.py`) now makes one master run at the low-delay code of the pair that the guess gives, to measure the master's own offset. Each of up to four rounds then aims the segment search at the share where the master reaches pd's turn, interpolated between measured master codes of the same coarse code where they lie either side, and measures the master at the aimed pair. pd's turn is the period until pd's decisions bracket it on one side, and then the middle of the two nearest masters it decided either way. pd then confirms the pair with a walk of two codes. The search stops at eleven master runs. A pair it can't confirm gives `lock_pair_confirmed = 0` and no slave run and no `slave_error_ps`, so the row fails for that sample. Where there is no pair (slow, 800 MHz and tt, 125 C) the slave at the minimum code prints as `slave_min_rise_error_ps`, `slave_min_fall_error_ps` and `slave_min_error_ps`.

| Run (ms bench, tt) | Master runs, before / after | Confirmed, before / after | `slave_error_ps`, before / after | CPU s, before / after |
|---|---|---|---|---|
| 533 MHz | 3 / 3 | 1 / 1 | 16.996 / 16.996 | 142.5 / 134.1 |
| 800 MHz | 3 / 3 | 1 / 1 | 17.596 / 17.596 | 180.9 / 179.0 |
| 533 MHz, sample 1 | 5 / 4 | 1 / 1 | 21.980 / 21.980 | 338.1 / 383.9 |
| 533 MHz, sample 2 | 7 / 7 | 0 / 1 | 36.889 (unconfirmed pair) / 31.637 | 361.3 / 383.1 |
| 800 MHz, sample 1 | 5 / 4 | 1 / 1 | 23.680 / 23.680 | 276.1 / 222.0 |
| 800 MHz, sample 2 | 7 / 7 | 0 / 1 | 34.853 (unconfirmed pair) / 30.193 | 204.7 / 197.3 |
| 800 MHz, 125 C | 1 / 1 | 0 / 0 | 43.187 (no pair) / none, `slave_min_error_ps` 43.187 | 86.5 / 124.9 |

Every sample with a pair before keeps it, and its slave error to the last digit. The two samples 2 now confirm their pairs one fine code from where the old search stopped, and their slave errors fall from 36.9 and 34.9 ps, read at unconfirmed pairs, to 31.6 and 30.2 ps, which still miss `slave_delay`. In all the seven runs took 1,624 CPU s after against 1,590 before, within the 10 to 20% that load moves a run here (the CI run's 405 to 727 s a sample came from a slower machine). A first version of the new search, with seven runs at most and the period as its only target, left both samples 2 unconfirmed after seven runs (386.8 and 207.9 CPU s), which is what made pd's own turn part of the aim. The CPU of a sample is mostly the master deck's parse and operating points, not the short transients of its master runs, so fewer master runs save little here. In both runs sample 1 at 533 MHz failed gmin stepping without bypass on a later master run and started the session again from the 27 C guess (`operating_point_retries` = 1), which cost about 2 of its 6.4 minutes; that retry and the master deck's parse are what is left to cut in the samples.

On a test master with 125.5 ps of offset, its fine range 10% above four search segments' and its coarse step 15% below (`tests/cases/ms_master_offset.csv`), one aim fails to confirm after five runs, as in the CI sample, and the new search confirms in four to eight runs for masters shifted by -300 to +300 ps and with pd turning 12 ps either side of the period.

#### Limits by count

The project's ngspice runs have no time-out of their own any more (`model/spice.py`, and the ms master session, the whole IP, the power bench and the controller's power flow). Every transient carries `stop after N`, with N twenty times its span over its largest step. The whole IP's ten-cycle run needs about 4.5 accepted points a step. A run that reaches N stops and fails with "the transient reached its limit of N time points and was stopped" (test on a real ngspice run). The searches are bounded by their counts (master runs, aims, search rounds, the three ways an operating point is tried) and say so when they pass them. The memory queue has no limit of its own. Only the bench's `minutes` in the sign-off configuration bound time.

#### `make lock`

`make lock` now prints a line as each loop run starts (bench, corner, rate and the path of its command log) and as it ends (its CPU seconds, or that it gave none), then the table, the plots copied and the `lock_tt` verdict as before. The exit status is still 0 only when `lock_tt` is met at both rates.

### The whole IP's operating point: latches at their balance point

In the clean-clone CI runs of aeb326f, f3911f8 and 3d7aaba the power bench gave no figure, and in those of 890e31e and 3d7aaba the loop bench at slow, 533 MHz ran out of its 90 minutes: the whole IP's operating point failed dynamic gmin stepping with bypass and without it, and the 27 C guess that followed had not converged when the benches' time ran out. At tt the ten-cycle runs got through only after three parses of the whole IP (about 25 CPU minutes of each loop run, 2,700 CPU s for the bench at tt, 800 MHz). An earlier guess blamed the supply term's transconductors (CI run of bccdf15, where the power deck converged at once).

- **Cause: every closed latch has three solutions.** The whole IP holds 45 code flops, 125 hold latches, six detector flops, div8's two retiming flops, the slave filter's 19 latches and the park latch. Where a latch is closed at the operating point, its balance point between the rails is a solution as well as either level, and gmin stepping, which starts with every node pulled the same way, heads for it. On a copy of the CI run's ten-cycle deck (3d7aaba, tt, 800 MHz) true gmin stepping, given every logic node of the accepted operating point as `.nodeset`, ended with every code flop of the five segments and every detector flop between 0.85 and 0.90 V, and the operating point that the CI run itself had reached from its 27 C guess left one code flop of seg1 at 0.89 V / 0.83 V.
- **Tried and dropped.** ngspice's transient operating point (`optran 0 0 0 1n 1u 10n` and `0.2n 0.2u 5n`, supply ramp on) ended in a singular matrix and NaN after about 10 minutes; `gminsteps=0` went to source stepping, which failed at once. Both on the same copy.
- **Fix: one node of each loop starts at a level** (`model/storage.py`). The cells' storage loops are listed with one node each, at the levels of one consistent state (every flop 0, which selects tap 0 in group 0 and turns every DAC bit off, the slave's filter enabled, park low), and the ten-cycle deck and the power deck hold those nodes with `.ic` while the operating point is solved. A latch that is open there follows its input within a gate delay once the transient starts; one that is closed keeps the level, as it would keep whatever it powered up with, and both decks clock every latch before they measure. A deck that starts from its 27 C guess (at fast, where the one-segment decks need it) runs without the levels, as before.
- **What it gives.** On the same copy at tt, 800 MHz the operating point converges directly (no gmin stepping, about 80 s after the 200 s parse), with the bias reference and every master segment's bias nodes equal to the earlier operating point's to the printed digit (nd 0.6849 V, iref0 0.9471 V, vbp and vbn 0.8148 and 0.9365 V). On the slow, 533 MHz copy it needed dynamic gmin stepping while the hold latches all started deselected (about 200 s), and converges directly with tap 0 and group 0 selected. `signoff sim` of the loop bench (schematic): slow, 533 MHz locks on (1, 30)/(1, 29), decisions 1 then 0, correction +6.4 ps, `model_settle` 10.8%, `false_lock` 0, `same_pair` 0 (the model settles on (1, 29)/(1, 28)), in 1,526 CPU s; tt, 800 MHz gives the CI run's figures (correction +7.71 against +7.72 ps, whole-IP master error -1.87 against -1.65 ps, now with bypass) in 1,436 CPU s against 2,700. The power bench at tt, 800 MHz reads 10.64 mW (analog 9.64, controller 1.00) in 1,366 CPU s; its operating point still needs dynamic gmin stepping.
- **Not at fast.** On a copy of the ten-cycle deck at fast, 533 MHz the levels alone still left dynamic gmin stepping running after 14 minutes, as the one-segment decks at -40 C need their guess for another reason (the operating point at fast). With the levels beside the 27 C guess, in a clean-clone CI run of the first version of this change, both fast ten-cycle runs were still in their transient's operating point after 38 and 50 minutes, and a copy of the fast, 800 MHz deck went to dynamic gmin stepping; the levels held where an open latch's input disagrees are the likely cause. The same copy with the guess alone converged directly, so a deck that starts from the guess leaves the levels out. The ms bench's master deck keeps its own levels for the detectors (held latches at the start), and its segments take their codes through `ld` held high; the other benches' decks were not changed.
- **In CI.** In the clean-clone CI run of 6c2de1a (levels on a deck's own start, none from the guess) the loop locks at tt at both rates, at slow, 533 MHz ((1, 30)/(1, 29), +6.4 ps) and at fast, 533 MHz ((6, 9)/(6, 8), +8.8 ps, from the guess); the loop runs took 1,165 to 3,230 CPU s, the power bench read 10.64 mW in 1,722 CPU s, and the whole run took 102.4 minutes against 140 for 3d7aaba (loop, power and ms benches, schematic). Its fast, 800 MHz ten-cycle run gave no figure (next entry).
- **The memory queue let too much start.** In the clean-clone CI run of 6c2de1a, with the ten-cycle runs no longer failing, the kernel's OOM killer ended the ten-cycle run at fast, 800 MHz (4.37 GB resident). The ngspice runs then held 24.0 GB on a 23.5 GB machine: two whole-IP decks (4.37 and 4.10 GB) and five master-size decks of 3.0 to 3.1 GB, two of them ms guard runs, which parse the master deck but reserved a segment deck's 1.6 GB. The guard run now reserves the master's 3.2 GB, the whole IP's decks reserve 5.0 GB (4.86 GB was seen at fast), and the spare left to the system and the benches' Python is 2.5 GB. In the clean-clone CI run of 4249a7a, with these sizes, every ten-cycle run ended: fast, 800 MHz locks on (2, 10)/(2, 9) with a correction of +8.7 ps, the model within 0.009% and on the same pair, `false_lock` 0, in 2,305 CPU s (loop bench, schematic), so `model_settle` and `false_lock` are met at every point. The CI run of 05d1d92, where this first happened, ended SIGNOFF FAIL because their pending rows still stood with nothing failing under them; the rows are removed. The run took 103.5 minutes against 102.4 for 6c2de1a. The low-supply lock pair row was moved to the head of the project's own rows, which `signoff run` starts after the specification's, but its run at -40 C still started 81 minutes in and ended the run 22 minutes later.
- **The same code ran 14 minutes longer, and the ripple bench ran out of its time.** A clean-clone CI run of 173ecac, whose code and configuration are those of 4249a7a (only the README, the pending reasons and these notes differ), took 117.9 minutes (7,014 s of sign-off) and ended SIGNOFF FAIL: the ripple bench at fast, 533 MHz had not finished within its 30 minutes. Nothing else ran on the machine, yet its benches printed 730 CPU minutes against 665, and the same decks took 25 to 40% more CPU seconds (the ripple bench at tt 1,282 against 964 s; the power bench 41.6 minutes of wall clock against 29.4, and the ms bench at 1.71 V, -40 C 30.2 against 21.9). In the run of 4249a7a that ripple run had already taken 29.9 of its 30 minutes (1,694 CPU s: 477 s for the segment decks and 1,210 s for the ripple transient, every deck without bypass). The ripple bench's time-out is now 60 minutes; the bench's work is unchanged.

### The operating point at fast

- **ngspice's transient operating point does not settle the bias reference.** `optran` from the 27 C guess, with every source held at its value at time zero, left the bias reference in its start-up state after 40 ns (iref0 at 0.05 V) and still rising after 150 ns (iref0 at 0.71 V against about 1.0 V, 0.7 mV a picosecond later), at 65 and 260 s of analysis on the master line's deck (ms bench's master deck, fast, 533 MHz). Its first step starts every device from zero bias, whatever the node guess says.
- **`.ic` with `uic` from the 27 C point starts the bias off its rails.** The transistors' internal body and drain nodes can't be named in `.ic`, so they start at 0 V, and the first step pushed the bias reference's mirror gate to 2.64 V, above the supply. It drifted for more than 80 ns (same deck). Neither way is used.
- **The divider is what leaves the master line's deck without an operating point.** The same deck without div8 converges from the 27 C guess without bypass in 11 s of analysis, and with div8 (even with its three toggle outputs held by `.ic`) dynamic gmin stepping still fails. div8's TSPC stages leave a node floating in each clock phase (qb while the clock is low, y while it is high and x is low), held only by leakage, which at ff, -40 C is below ngspice's current tolerance. In the ms decks div8 only loads `ref`, so they now carry a copy of its first two clock inverters (`ms_divider_input` in `benches/ms_parts.cir`, checked against the cell by a test) in its place. The IP keeps its TSPC divider, which the controller only counts.
- **KLU refused the whole IP's guess on nodes that only a source and a bridge touch.** `preset` and `enable` in the ten-cycle deck drive only the clock bridge, so neither has a diagonal entry. The guess now leaves out every top-level node that only XSPICE instances and voltage sources touch, and with it the whole IP's operating point at fast, 800 MHz converges from the 27 C guess without bypass at once (254 s of analysis, iref0 at 1.00 V).
- **Bypass made the tt mismatch samples start twice.** In the last CI run, 10 of the 12 ms samples at tt failed the master deck's dynamic gmin stepping with bypass on, and each parsed the master deck twice more (once at 27 C for the guess, once from it), about 400 s a sample; the 27 C operating point, which is tt's own, converged at once without bypass. The ms master session now runs without bypass from its start, and any other deck in doubt runs again without bypass first, and from the 27 C guess (still without bypass) only if it is still in doubt. Without bypass a segment's transient takes 12% longer and its delays move by at most 0.14 ps (ms bench's segment deck, tt, 533 MHz, five codes).
- **What this gives at fast.** The ms bench now runs through at fast: 6 and 2 spare codes and slave errors of 14.8 and 13.9 ps at 533 and 800 MHz, in 1,087 and 932 CPU s, every deck from the 27 C guess after the first segment deck needed it (ms bench, fast, schematic). The loop bench locks at fast at both rates: settling run and model on (6, 21) and (6, 20) at 533 MHz and on (2, 24) and (2, 23) at 800 MHz, ten-cycle decisions 1 then 0, whole-IP master 2.2 and 1.3 ps shorter than the replay, `false_lock` = 0, in 2,931 and 2,441 CPU s, of which the ten-cycle run's guess and its operating point take about 9 minutes (loop bench, fast, schematic, before the replay's 5 ps step). At tt the ms master session without bypass ran its nominal runs and one of two mismatch samples at each rate without a retry (688 to 798 CPU s nominal, 584 and 660 s a sample), and the other sample at 533 MHz still failed its gmin stepping on its fourth master run and went on from the guess (1,349 s).

## Fit from a segment's own edge

The fit and the replay sweep now drive the measured segment from a segment at the same code (`model/fit.py`), as segments 2 to 4 of the master are driven. At tt, 800 MHz the fitted fixed delay rose from 285.9 to 296.3 ps on the rising edge and from 282.3 to 286.0 ps on the falling edge, and the fine range from 75.2 to 86.6 ps and 78.6 to 83.3 ps (loop bench, tt, schematic). The ten-cycle run's whole-IP master is now 6.8 ps shorter than the replayed master at 533 MHz (it was up to 31 ps longer) and 18.7 ps longer at 800 MHz (it was 54 ps longer). At 533 MHz the loop still locks at tt (settling run 116 cycles on (3, 17) and (3, 16), ten-cycle decisions 1 then 0). At slow, 533 MHz, which locked with the earlier fit, the ten-cycle run still decides 1 then 0 (whole-IP master 9.0 ps shorter than the replayed one), but the settling run now cycles over three codes, (1, 21) to (1, 23), so `locked` is 0 there (CI run of this version). At 800 MHz the settling run now cycles over three codes, (0, 21) to (0, 19), so `locked` stays 0; the detector's band (5.9 ps at tt) against the master's fine step at k = 0 is the next thing to change. The fit deck holds two segments, so the fit takes about 2.6 minutes and the replay about 5 on a loaded machine, against 0.8 and 2 before.

### Where the whole IP's master and the replay part

`model_pair` needs the model run and the settling run to hold the same pair and the whole IP's master, in the ten-cycle run, to straddle the period plus the detector skew at its two codes. In the CI run of 93f4f48 it was 0 at tt (both rates), slow, 533 MHz and fast, 533 MHz. At slow, 533 MHz the model and the settling run also part: the model holds (1, 26)/(1, 25) and the settling run (1, 27)/(1, 26), which is the 12.1% of `model_settle` there.

We recorded m1, m2 and m3 in the ten-cycle run and timed every segment on its own, on both edges of `ref`, against the replayed delays at the same code (loop bench, `signoff sim`, slow and tt, 533 MHz, schematic, before any change below). The gap is the ten-cycle run's segment delay minus the replayed one, with `reference_rise` (or `reference_fall`) added to seg0's.

| Corner, code | Edge of `ref` | seg0 | seg1 | seg2 | seg3 | Master |
|---|---|---|---|---|---|---|
| slow, (1, 27) | rising | -4.40 | -0.30 | -0.42 | 0.00 | -5.11 |
| slow, (1, 26) | rising | -4.12 | -0.40 | -0.06 | -0.10 | -4.69 |
| slow, (1, 26) | falling | -10.17 | +0.22 | -1.20 | +0.57 | -10.57 |
| tt, (3, 13) | rising | -0.14 | -0.64 | +0.17 | -0.20 | -0.82 |
| tt, (3, 12) | rising | -0.68 | -0.46 | -0.38 | -0.13 | -1.66 |
| tt, (3, 12) | falling | -12.26 | -0.52 | -0.90 | -0.04 | -13.72 |

All figures are in ps.

- **Most of the gap is seg0.** Against the replay alone, seg0 on `ref`'s rising edge is 1.2 to 1.5 ps faster at slow and 0.4 to 1.0 ps faster at tt, and `reference_rise` adds +2.9 and -0.3 ps the other way. On `ref`'s falling edge seg0 is 6 to 8 ps faster than the replay, where `reference_fall` adds +4.0 and +4.2 ps. seg1 to seg3 stay within 0.7 ps on the rising chain, and seg2 reads 0.9 to 1.2 ps fast on the falling one.
- **The gap is not in the time step or in the ten-cycle run's measurement.** Over edges 1 to 5 and 9 to 13 the master moves by at most 0.8 ps from edge to edge with no trend, so the DACs and latches have settled. The same code reads 1.1 ps longer after the period step than before it (slow, (1, 26), before and attempt 1 below). The settling deck gives the same segment delays to 0.3 ps with steps of 5 ps as with a fiftieth of a period (scratch rerun of attempt 2's settling deck).
- **Most of the miss comes from the pair the settling run picks, not from the IP.** At slow the replay alone puts (1, 26) 12.1 ps short of the period plus the skew, and the settling run still held (1, 27)/(1, 26). Its transistor pd turned between 12.6 and 19.5 ps short of the period (pin to pin), against a walked skew of -5.8 ps. The walk drove pd's d from the bench driver (edge of 71 ps, 10 to 90%), while in the settling run d is the behavioural master, whose edge was 136 ps against 120 ps on the IP's master. The replayed segments also read 0.65 to 0.76 ps a segment longer than their table (about 2.8 ps on the master at slow, 1.8 to 2.3 ps at tt).
- **`stage_delays` timed the inverting input stage rising edge to rising edge.** `reference_rise` was the stage's delay on the falling input plus the difference in high time between `ref` and the segment-like node. With the bench driver on both nodes that cost 0.1 to 0.2 ps. With a segment's own edge on one node it gave -23.6 and +21.7 ps. The fix times a rising input to the falling output.

Three attempts were run, each on the loop bench at slow, 533 MHz (`signoff sim`, schematic, every one with the `stage_delays` fix). Attempt 2 was also run at tt, 533 MHz. Attempt 3 at tt stopped in the blocks deck, because the return walk's d edges did not move monotonically. Through the fine line they scatter by about 1 ps at the deck's step of a fiftieth of a period, against a walk step of 1.5 ps, so the skews of attempts 2 and 3 carry about that much. The margins are the whole IP's master less `reference_rise`, less the period plus the skew, at the pair's low code (must be below 0) and high code (must be above 0).

| Run | `reference_rise` / `_fall` (ps) | Skew (ps) | Settling pair | Model pair | Master error (ps) | Margin low / high (ps) | `locked` | `settle_error_pct` | `same_pair` |
|---|---|---|---|---|---|---|---|---|---|
| slow, before | 2.90 / 3.99 | -5.76 | (1, 27)/(1, 26) | (1, 26)/(1, 25) | -5.10 | -24.97 / -16.75 | 1 | 12.12 | 0 |
| slow, 1 | 0.39 / -2.58 | -5.72 | three codes, (1, 25) to (1, 27) | (1, 26)/(1, 25) | -3.24 | -15.35 / -6.74 | 0 | 0.012 | 0 |
| slow, 2 | 0.34 / -1.65 | -11.49 | (1, 27)/(1, 26) | (1, 27)/(1, 26) | -2.53 | -16.67 / -8.46 | 1 | 0.0097 | 0 |
| slow, 3 | 1.51 / -2.00 | -12.98 | (1, 26)/(1, 25) | (1, 27)/(1, 26) | -4.36 | -9.21 / -0.60 | 1 | 13.77 | 0 |
| tt, before | -0.28 / 4.24 | -0.38 | (3, 13)/(3, 12) | (3, 13)/(3, 12) | -0.81 | -14.34 / -3.75 | 1 | 0.0095 | 0 |
| tt, 2 | 0.33 / -2.71 | -4.83 | (3, 13)/(3, 12) | three codes, (3, 12) to (3, 14) | -1.43 | -10.50 / +0.09 | 1 | 13.80 | 0 |
| slow, `stage_delays` fix only | 2.80 / 4.11 | -5.76 | (1, 27)/(1, 26) | (1, 26)/(1, 25) | -4.99 | -24.86 / -16.65 | 1 | 12.12 | 0 |
| tt, `stage_delays` fix only | -0.16 / 4.05 | -0.38 | (3, 13)/(3, 12) | (3, 13)/(3, 12) | -0.94 | -14.47 / -3.87 | 1 | 0.011 | 0 |

`false_lock` stayed 0 in every run.

1. The segment-like node of the blocks deck is driven through a fine line at the expected pair's fine code (`segment_edge_driver`), so `reference_rise` compares `ref` with a segment's own edge.
2. As 1, and pd's d in the skew walks is driven the same way. The skew moves by -5.7 ps at slow and -4.5 ps at tt.
3. As 2, with the reference correction timed to the first chain buffer's output and the replayed segments' output edges taken from the replay at the model's pair (rising edge 121 ps against 136 ps).

None was kept. Attempt 1 leaves the settling run cycling over three codes at slow. Attempt 2 brings the model and the settling run onto one pair at slow and the straddle within reach at tt, but the model then cycles over three codes at tt (its master at (3, 13) sits 0.2 ps inside its detector band), and `settle_error_pct` rises from 0.01 to 13.8%. Attempt 3 moves the settling pair by one code at slow, to 0.6 ps short of the straddle, but parts from the model again (13.8%). Timed through the first buffer, the reference correction moves seg0 the wrong way (+1.5 ps against -1.3 ps in the IP), so no blocks-deck correction we tried reproduces seg0 on `ref` (the IP's seg0 is 1.2 to 1.5 ps faster than the replay there). Only the `stage_delays` fix was kept. With it alone the figures move by about 0.1 ps: margins of -24.86 / -16.65 ps at slow and -14.47 / -3.87 ps at tt, `settle_error_pct` 12.12 and 0.011%, `locked` 1 and `same_pair` 0 at both (loop bench, slow and tt, 533 MHz, schematic). On its own it moves the margins by 0.1 ps and `settle_error_pct` by 0.001 points (the model run's settling time by 0.002 cycles).

- **How small the gap must be.** A fine step at the pair is 8.2 to 8.6 ps at slow and 10.6 ps at tt. With the threshold anywhere in that step, a systematic gap g between what picks the pair and the IP fails the straddle with probability g over the step. The closest runs missed or held by 0.6 and 0.09 ps, and the IP's own master scatters by 0.2 to 0.4 ps from edge to edge. For one point to hold nine times in ten the gap must be under a tenth of a step (0.8 to 1.1 ps), and for the five points with a pair to hold together nine times in ten it must be under 2% of a step, about 0.2 ps. The model's equations read 5.6 to 7.2 ps longer than the replay at the pair (slow and tt), so model and settling run agreeing on a pair is a second chance of the same kind.
- **Next.** Replay seg0 itself, fed from a `ref` node with pd, pd_guard and div8's clock input, rather than correcting a segment by a blocks-deck figure. Give the replayed segment's output edge the IP's shape at the pair, and take the 0.7 ps a segment out of the behavioural table.

### Mismatch samples of the slave

In the CI run of the previous version the ms bench's tt samples read slave errors of 32.7, 32.6, 30.8, 32.8, 25.3 and 15.4 ps at 533 MHz (samples 1 to 6), and most of them had started their later decks from the warm guess after a failed gmin stepping. In this version's CI run the master session runs without bypass, and only sample 1 at 533 MHz and sample 3 at 800 MHz went on from the guess. The samples read 32.7, 30.7, 30.8, 32.8, 25.2 and 15.4 ps at 533 MHz and 31.6, 30.4, 26.8, 29.1, 22.5 and 12.9 ps at 800 MHz (ms bench, tt, schematic), Samples 4 and 5 at 533 MHz, which started from the guess before and from their own operating point now, read within 0.1 ps of their earlier figures, and sample 2 reads 1.9 ps lower. The detector changed between the two runs, so this is not a clean comparison, but samples that never touched the guess read as high (30.7 to 32.8 ps), so the high figures are not an artefact of the guess. The samples run 15 to 21 ps short of a quarter period with nominal devices, as the nominal runs do (14.8 and 16.8 ps), plus the split that the starved stage's mismatch puts between the edges, and `slave_delay` stays pending.

Three attempts at `slave_delay` were run after this version's design, on scratch clones, and none was adopted. First the cause of the nominal error was measured. A segment fed by another segment at (3, 15) is 4.4 ps slower on a rising input edge and 12.8 ps slower on a falling one than the same segment fed by the bench driver, both into two input stages (4.3 and 12.6 ps at (3, 16); scratch deck, tt, 533 MHz). The restoring inverter behind the starved stage gives a 69 to 71 ps edge (20 to 80%), against 31 to 36 ps from the driver. `dqs` also drives one input stage against two on m1 and m3, which makes the slave another 3.9 and 4.7 ps faster. Together these account for about 11.5 of the 14.8 ps.

| Attempt | Change | Slave error, rise / fall, 533 MHz (ps) | Same, 800 MHz (ps) |
|---|---|---|---|
| before | | -14.8 / -14.1 | -16.8 / -14.5 |
| 1 | a dummy input stage on `dqs` (the pin then loads its driver twice) | -11.2 / -9.2 | -12.7 / -9.7 |
| 2 | one more input stage on the slave's output | -2.3 / +1.8 | -4.6 / -1.8 |
| 3 | a dummy coarse-buffer input, 1.25 times the chain's, on the slave's first tap | -1.4 / +4.4 | -4.4 / +2.5 |

The master's figures did not move in any of them (ms bench, tt, schematic). Attempt 2 slows the slave's output edge from 71 to 84 ps, and the strobe bench's worst edge error at tt, 800 MHz moves from 9.15 to 9.72 ps. Its mismatch samples at 533 MHz still miss: 20.4, 18.2, 46.0, 13.2 and 2.4 ps (sample 4 gave no value, because its master deck waited past its time-out for memory on a machine shared with a CI run). In sample 3 the rising edge reads +2.5 ps and the falling one +46.0 ps, and the falling edge alone spans 66 ps over the samples, so the miss is the split that mismatch in the slave's starved stage puts between the edges, which no fixed offset removes. A restoring stage of three inverters cut the edge dependence to 1.7 and 2.3 ps but added 42 ps a segment, against 29 ps between D(0, 31) and T/4 at tt, 800 MHz, so it was not run further. The edge split under mismatch is the next thing to work on, and centring helps only after it.

In the CI run of this version every one of the twelve samples met 25 ps: the larger edge error of each read 22.7, 21.0, 20.5, 14.1, 8.0 and 16.0 ps at 533 MHz and 18.9, 20.6, 23.8, 15.5, 10.0 and 19.1 ps at 800 MHz (ms bench, tt, schematic), so `slave_delay` is met and left the pending list. These are other draws than the runs above, because bias_ref gained two devices (the kick latch), which moves the mismatch draw of every later device. The rising edge spans 16 ps over the samples and the falling edge 39 ps at 533 MHz and 37 ps at 800 MHz, so the split is still the larger part of the spread, and the worst sample leaves 1.2 ps.

The held coarse chain moved the draw again, and `slave_delay` is missed once more. With the ms decks' held latches started in a logic state (Detector and range guard) and the half-current DAC, the larger edge error of each sample reads 22.0, 36.9, 20.2, 22.0, 19.5 and 33.5 ps at 533 MHz and 23.7, 34.9, 19.6, 27.8, 20.1 and 29.7 ps at 800 MHz (ms bench, tt, `signoff sim`, schematic), five of twelve over 25 ps. Sample 2 misses on the rising edge (-36.9 and -34.9 ps) and samples 4 and 6 on the falling one, while the nominal runs read 17.0 and 17.6 ps. Without the DAC the same samples read 23.3, 36.3, 21.9, 26.6, 20.3 and 33.2 ps at 533 MHz and 24.9, 34.3, 17.7, 26.8, 21.0 and 31.3 ps at 800 MHz, six of twelve over 25 ps, so the DAC moves a sample by up to 4.6 ps either way but not the misses. `slave_delay` stands in `signoff/pending` until the starved sources are sized for matching and the slave's nominal error is centred.

The bias reference over temperature and the fine line's supply term moved the draw once more, and the master search now confirms every sample's pair. In the clean-clone CI run of bccdf15 the larger edge error of each sample reads 15.8, 17.1, 22.2, 20.1, 11.9 and 18.6 ps at 533 MHz and 18.9, 17.8, 23.5, 23.2, 12.0 and 17.2 ps at 800 MHz (ms bench, tt, schematic), so `slave_delay` is met and leaves the pending list, with 1.5 ps to spare in the worst sample. Every sample confirmed its pair. The nominal runs still read 16.6 and 17.2 ps, so the slave runs short of a quarter period by about 17 ps with nominal devices, and the row holds by the draw, not by the design, until the starved sources are sized for matching and the slave is centred.

The bias reference's boost branch moved the draw once more, and in the clean-clone CI run of 4249a7a five of the twelve samples missed: the larger edge error of each read 32.0, 24.0, 25.8, 14.5, 18.4 and 28.0 ps at 533 MHz and 29.8, 21.1, 24.8, 15.2, 18.0 and 29.3 ps at 800 MHz, against nominal runs of 17.0 and 17.4 ps, and the largest step in 16 slow samples read 7.94 ps (`fine_step_max`, met). The row passed or failed with the draw, so the matching of the starved sources and the centring were taken up.

#### Matching the starved sources: attempts

A scratch deck of the slave alone (bias_ref, code_filter, the slave segment with its loads, dqs from the bench driver; tt, 533 MHz, code (3, 17), 24 mismatch seeds) gave the spread of each edge, and nominal runs of the same deck at (0, 31) and (0, 0) gave F and R. Every variant has the same device count, so each seed draws the same normalised values, and the variants compare sample for sample. "pfet" and "nfet" name the edge that each source times.

| Attempt | Change (sources, their bias diodes and the dump replicas) | σ, pfet / nfet edge (ps) | R, pfet / nfet edge, tt (ps) | Result |
|---|---|---|---|---|
| before | 0.15 um, 34 fixed units on each side | 8.9 / 13.2 | 74.2 / 73.4 | |
| 1 | W and L x2, then x4 | 4.0 / 4.7, then 2.0 / 3.2 | 37 / 50, then 11 / 28 | the larger drain junction on the source's node puts a fixed charge into every edge, and R collapses |
| 2 | L 0.3 um, W kept | 4.5 / 5.1 | 45.5 / 56.6 | more current at every code than at 0.15 um |
| 3 | L 0.3 um, sources 1.0 / 1.15 times as wide, 26 fixed units on each side (28 in a second run) | not run | 72.2 / 72.4 (line bench, 26 units) | line bench at every corner: fine range at -40 C 1.191 (tt) and 1.181 (fast), 1.04 with 28 units; largest step at slow 7.67 ps nominal; bias settling 1,648 ps at tt against 547.5; code window at tt, 800 MHz, 125 C -11.4 ps (-1.4 with 28 units) |
| 4 | W x2, L 0.15 um | 8.1 / 11.5 | 62.1 / 68.2 | little gain: at 0.15 um the spread follows the length more than the area |
| 5 | nfet side only, L 0.3 um, source 1.2 times as wide, 24 fixed units | 8.8 / 5.3 | 74.7 / 76.9 (line bench) | largest step at slow 7.68 ps nominal; R of the nfet edge 1.41 times larger at 125 than at -40 C on a typical die, against 1.18 before |
| 6 | nfet side only, L 0.2 um, 32 fixed units | 8.9 / 8.4 | 74.3 / 70.4 (line bench) | largest step 7.63 ps in 16 slow samples, but the fine range reads 1.187 at slow, -40 C (`fine_range`, 1.328 before) and 1.117 on a typical die at 1.71 V, -40 C (1.275 before) |

- **Why a longer source loses the range in the cold.** At 0.15 um a source delivers less current than its diode's geometry asks, through drain-induced barrier lowering at its lower drain voltage, and that loss is larger in the cold, which flattens R against the reference's current (13.88 / 11.34 / 9.885 uA at -40 / 25 / 125 C on a typical die). A longer source follows the reference: R at -40 C falls to 0.81 of R at 25 C at 0.3 um and 0.83 at 0.2 um, against 0.89 at 0.15 um (nfet edge, tt, line bench). The fine range's low point is in the cold (slow and tt, -40 C) and the largest step's at slow, 125 C. Each length tried closed the window between them, and fewer fixed units trade one for the other (one unit less raises both by about 4%, from the 1/I shape). The pfet edge was not lengthened alone: in attempt 3 it lost a quarter of its R at -40 C (58.2 against 77.6 ps, tt).
- **What is open.** No source length is kept, and `cells/fine_line.spice` is unchanged: the spread under mismatch is still 8.9 ps on the pfet edge and 13.2 ps on the nfet edge, one sigma, on the scratch deck. A length that matches needs R flatter over temperature than the present reference gives, which none of these attempts changed.

#### Centring the slave

The slave ran 15 to 17 ps short of a quarter period with nominal devices, because its dqs pin brings a faster edge than a segment output into one input stage rather than two (attempts 1 to 3 above the previous table). A third input stage on the slave's output (attempt 2 there) is now part of the IP: `xdums2` in the top cell, in the ms, strobe and ripple slave decks and in the power bench's slave group.

- **ms bench, clean-clone CI run of a713987** (tt, schematic): the nominal slave error is -5.00 / -2.51 ps at 533 MHz and -5.48 / -2.29 ps at 800 MHz (rise / fall), against -17.03 / -15.52 and -17.43 / -15.10 before. The master decks and their pairs are unchanged, and each sample moved by about the nominal shift (12 to 14 ps), so the draw is the one before. The larger edge error of each sample reads 19.31, 11.20, 14.07, 22.08, 6.15 and 16.27 ps at 533 MHz and 17.81, 8.47, 13.23, 20.39, 5.63 and 17.13 ps at 800 MHz, all within 25 ps, and `slave_delay` leaves `signoff/pending`. The falling edge still spans 41 ps over the samples at 533 MHz (38 at 800), so sample 4 keeps 2.9 ps: the row holds by the centring on this draw, not by matching.
- **A standalone re-run disagreed.** Before that CI run, the slave decks of the CI run of 4249a7a (nominal and twelve samples) were re-run by hand with the third stage added (the same deck text, headers and seeds, `ngspice -b` in scratch folders). Their nominal errors agreed within 0.3 ps, but their samples read other figures (for example sample 4 at 533 MHz +10.62 / +8.52 ps against -2.03 / +22.08 in the CI run), as if drawn anew. The commit message of a713987 quotes those re-run figures and says the new device moved the draw; the CI run shows it did not. The hand re-run lacked the `.spiceinit` that the benches write into each run folder (`set ngbehavior=hsa` among others), so ngspice drew its mismatch otherwise: the CI run's deck for sample 4 at 533 MHz, run by hand with that file beside it, gives the CI run's waveform byte for byte, and without it another one. The scratch Monte Carlo decks of the attempts above ran without it too, so their spreads compare the variants with one another, not with the bench's samples.
- **The strobe bench misses at slow, 800 MHz.** In the same CI run `strobe_edge_delay` reads 27.97 ps at slow, 800 MHz on the coarse-up code change, against 16.87 ps before; its coarse-down change reads 4.09 ps (12.95 before), and every other point reads 10.51 ps or less (strobe bench, schematic). The bench now takes fine code 19 rather than 20 for the coarse-up change. The cause is not traced. Slow has no lock pair at 800 MHz, so the guard keeps the strobe parked there, and the code-change window at slow, 800 MHz is negative with nominal devices (-156 ps, line bench). The row stands in `signoff/pending` as a regression of this change. The other slave rows hold: `strobe_no_runt` 44.61% at worst (44.99 before), ripple jitter 17.95, 13.36 and 14.24 ps at tt, slow and fast (17.36, 18.75 and 13.75 before), `slave_delay_corners` 4.4 to 6.4 ps where there is a pair, and the power bench 10.67 mW (10.64 before, the slave path 2.46 mW against 2.42).

#### Twelve draws at 800 MHz

`slave_delay` takes six fixed-seed draws at each rate, and on the present draw every one meets 25 ps. The spread over those six, 41 ps on the falling edge at 533 MHz, made a miss on a seventh draw likely, so `slave_delay_draws` runs twelve at 800 MHz: the six of `slave_delay` (the same seeds, so `signoff run` runs them once for both rows) and six more. It is the configuration's last row, so its six new runs start after every other row's. Six more at 533 MHz would add about 56 CPU minutes to a sign-off run near its time bound; those draws are recorded below from `signoff sim` instead.

`signoff sim signoff/sabrik.toml ms --corner tt --samples 12 --at fclk=800e6` on 2b95c88 (schematic). The error is the slave's delay less a quarter period, the larger of the pair's two codes on each output edge. Draws 1 to 6 read what the clean-clone CI run of a713987 read.

| Draw | Pair | Rising output (ps) | Falling output (ps) | Master runs | CPU (s) |
|---|---|---|---|---|---|
| nominal | (0, 17)/(0, 16) | -5.48 | -2.29 | 3 | 726 |
| 1 | (0, 21)/(0, 20) | -11.78 | -17.81 | 3 | 428 |
| 2 | (0, 16)/(0, 15) | -6.38 | -8.47 | 5 | 561 |
| 3 | (0, 15)/(0, 14) | -13.23 | -9.09 | 2 | 405 |
| 4 | (0, 16)/(0, 15) | -3.23 | +20.39 | 3 | 445 |
| 5 | (0, 18)/(0, 17) | -5.63 | -2.08 | 4 | 481 |
| 6 | (0, 20)/(0, 19) | -8.18 | -17.13 | 5 | 624 |
| 7 | (0, 23)/(0, 22) | -9.16 | **-33.09** | 9 | 851 |
| 8 | (0, 18)/(0, 17) | -5.42 | -12.61 | 3 | 498 |
| 9 | (0, 19)/(0, 18) | -2.09 | -4.41 | 7 | 751 |
| 10 | (0, 15)/(0, 14) | +23.68 | +23.63 | 4 | 555 |
| 11 | (0, 19)/(0, 18) | -24.21 | -14.42 | 3 | 481 |
| 12 | (0, 14)/(0, 13) | +7.38 | -22.36 | 3 | 481 |

Draw 7 misses by 8.1 ps on the falling output, and draws 10 and 11 keep less than 1.4 ps. Over the twelve draws the rising output reads -4.9 ps on average with 11.7 ps one sigma and the falling output -8.1 ps with 16.3 ps. The split between the edges spreads by 14.1 ps, but draw 10 is 23.7 ps late on both edges, so each edge's own source, not the split alone, sets the spread. With the mean at about 5 ps, every draw inside 25 ps at three sigma needs about 6.5 ps on each edge, 2.5 times less than the falling output's. The six new draws took 3,617 CPU seconds. In the clean-clone CI run of 329686d, which adds the row, every draw read the same figures, the six new draws took 2,135 CPU seconds, started 72 to 76 minutes in and, with the ms bench at 1.71 V, -40 C, ended the 83.4-minute run at 82 minutes; the row is unmet there with 33.09 ps and stands in `signoff/pending` with its three records.

The same command at 533 MHz (`--at fclk=533.333e6`, on 2b95c88, schematic) misses on three of the twelve draws. Draws 1 to 6 read what the CI run of a713987 read; the nominal run reads -5.00 / -2.51 ps at (3, 15)/(3, 14).

| Draw | Pair | Rising output (ps) | Falling output (ps) | Master runs | CPU (s) |
|---|---|---|---|---|---|
| 1 | (3, 18)/(3, 17) | -11.47 | -19.31 | 3 | 523 |
| 2 | (3, 15)/(3, 14) | -7.68 | -11.20 | 7 | 786 |
| 3 | (3, 14)/(3, 13) | -14.07 | -11.56 | 3 | 506 |
| 4 | (3, 14)/(3, 13) | -2.03 | +22.08 | 3 | 465 |
| 5 | (3, 16)/(3, 15) | -6.15 | -4.00 | 4 | 502 |
| 6 | (3, 18)/(3, 17) | -7.59 | -16.27 | 4 | 562 |
| 7 | (3, 21)/(3, 20) | -9.80 | **-34.43** | 9 | 880 |
| 8 | (3, 16)/(3, 15) | -6.23 | -11.46 | 3 | 431 |
| 9 | (3, 16)/(3, 15) | +3.80 | +3.05 | 5 | 616 |
| 10 | (3, 13)/(3, 12) | **+26.27** | +24.56 | 3 | 462 |
| 11 | (3, 17)/(3, 16) | -23.61 | -15.76 | 3 | 495 |
| 12 | (3, 12)/(3, 11) | +7.87 | **-25.27** | 3 | 468 |

The rising output reads -4.2 ps on average with 12.6 ps one sigma and the falling output -8.3 ps with 17.6 ps. Draws 7, 10 and 12 miss at 533 MHz as draw 7 does at 800 MHz, and draws 10 and 11 come within 1.4 ps at 800 MHz, so the same draws are the worst at both rates. The six new draws took 3,353 CPU seconds, which a sign-off run would add to the 800 MHz draws' 3,617 if the row ran both rates.

#### Why matching the sources is out of reach on this fine line

Each output edge of the slave is timed by one current source of its starved stage, mirrored from its own bias diode, and each source sits well above threshold (at f = 31, tt, 25 C the pfet source's gate is 1.110 V below vdd and the nfet source's 1.049 V above vss; operating point of the ms bench's nominal segment deck). There a source's current spreads as its threshold spread over its overdrive, so at a given current the spread follows the length and not the area: twice the width at 0.15 um took the spread from 8.9 / 13.2 to 8.1 / 11.5 ps, and twice the length to 4.5 / 5.1 ps (attempts above, `doc/out_of_reach/slave_match_1.md`). The draws need the falling output's spread cut by 2.5, so the sources need about twice their length, or, at 0.15 um, a slave scaled to four times its width and current, which the power row can't carry (10.67 mW against 10, the slave path 2.46 mW of it).

Twice the length fails on three other rows' margins at once (`slave_match_2.md`, `_3.md`):

- **The cold fine range.** At 0.15 um drain-induced barrier lowering takes more of each source's current in the cold, which holds R up there against a reference whose current rises by 22% from 25 to -40 C. A 0.3 um source follows the reference, and the fine range at -40 C falls by about 11% even with 26 fixed units in place of 34 (1.191 at tt and 1.181 at fast, against 1.338 and 1.449 as built).
- **The hot fine range and the largest step.** The fine range's least figure is already hot (1.216 at fast, 125 C and 1.212 there at 1.71 V), and the largest step at slow, 125 C sits near its 8 ps with mismatch (7.94 ps). More current hot would restore the step but lower the hot fine range, and less current cold raises the cold fine range only if the hot current stays. A current that rises with temperature, which the present reference does not give, would widen that window; a resistor from the fine line's reference diode to vss, to take a share of the reference's current that grows in the cold, was worked out and not built: the diode's gate voltage moves by a few per cent over temperature (0.947 V at 25 C and 0.919 V at 125 C on a typical die, operating points of the ms bench's nominal segment deck) while the reference's current moves by 13 to 22%, so the resistor's share falls in the cold and it tilts the wrong way.
- **The bias settling.** Twice the gate area on `vbp` and `vbn` and the diodes' lower transconductance tripled the settling after a code change (1,648 against 547.5 ps at tt), which closed the code window on a hot typical die (-11.4 ps).

`slave_delay_draws` therefore stands in `signoff/pending` as unmet, with its worst figure and the three records in its row. `slave_delay` itself holds on its six draws at each rate, by the centring and this draw.
