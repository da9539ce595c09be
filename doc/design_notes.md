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

- **The bias reference starts slowly.** From a 10 ns supply ramp its output reaches 90% after 181 ns at tt, 155 ns at fast and 206 ns at slow (scratch deck of bias_ref with five fine-line reference diodes). A stronger start-up device (0.42/1 um instead of 0.42/8 um) only brings this to 95 to 151 ns, because the large mirror gates charge from about 10 uA. At fast the operating point of the loop bench's fit deck lands in the zero-current state, and the segment gives no output for the first 107 ns, so the fit fails there. The controller's bias wait (8 ``clk_ctl`` cycles) is shorter than this start-up. Both are open.

## Open: the fixed delay F

The segment's fixed delay is the largest open problem. The line bench gives F = 357 ps at tt, 480 to 499 ps at slow and 296 ps at fast, against the 312.5 ps that one segment must reach at 800 MHz. A fit of D = A + B/I to probes at tt shows that the fine line at f = 31 costs R (about 97 ps) plus a current-independent part A of about 125 ps, of which each starved stage takes about 33 ps and the out buffer about 57 ps. The input stage and the tap mux add about 120 ps before it. The mux output also rises slowly in its upper half (0.9 to 1.5 V in about 200 ps), so the first starved stage conducts weakly at f = 31. The plan assumed the fine line cost about R alone and a coarse step of 38 ps.

A pseudo-differential coarse chain (two cross-coupled inverter rails, taps alternating between them) with a single-level 16:1 mux was tried on scratch copies. It brought the coarse step from 67 to 50 ps at slow and from 51 to 38.5 ps at tt, but the input-to-mux delay grew by 20 ps and the chain's switched charge by 3 to 7%, so the net gain at slow was about 20 ps. It was not adopted. Tristate-leaf muxes were slower (352 and 604 ps at slow), because stacked standard pfets are weak at ss and 125 C.

## Code latch and code filter

- **Weak-keeper flops did not switch.** With 0.42/1 um keepers the slave node stuck at 0.77 V with about 450 uA of contention, because at L = 1 um the keeper is still too strong against a minimum inverter writing through a pass gate. The flops now use clocked feedback, which ``ld`` also cuts.
- **One small NOR drove all 72 clocked gates.** Its edges took about 500 ps with 400 to 600 uA of through-current, and clock-to-q was about 600 ps. The coarse and fine flops now have separate drivers behind a strong NOR.
- **Two minimum pass gates in series slowed the write.** Writing the master took about 300 ps, so setup was over 170 ps at tt. The master pass gate is wider and the load mux is gone.
- **A load-enable mux in front of each flop missed its deadline.** The path from ``en`` through the mux did not fit in half a period at slow, and a skewed bus loaded a mixed sample after ``en`` fell. ``en`` now gates the clock in the first NOR stage.
- **Comparing the filter's outputs was too slow.** q plus the compare took longer than T/2 at 800 MHz, tt, so ``en`` came from a half-updated sample. The comparator now reads the value held in each sample flop's master half, and the ``en`` flop has its own clock driver.
- **The latch is slow for 800 MHz.** From the falling edge of ``lck`` to a coarse select takes 276 ps at tt and 370 ps at slow, and the fine bits settle up to 0.8 ns after the edge at slow. A late fine bit gives one edge at an in-between delay, not a runt. The strobe bench will show whether the coarse selects meet the window at 800 MHz.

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
