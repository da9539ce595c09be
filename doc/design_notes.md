# Design notes

Each entry is a design failure met while building Sabrik, with its cause and the fix. Figures name the run that made them. All are schematic figures unless marked otherwise.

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
