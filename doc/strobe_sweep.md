# Strobe sweep

The strobe bench in CI places every code change at the slave's sampling edge, where the filter's two samples straddle it and one sample may catch a mixed code. The sweep moves the same changes across the whole DQS period, so that every phase of a change against the filter's sampling, the latch's capture and the tap window is seen. It is the make target `strobe-sweep` (`mk/strobe.mk`), which runs the strobe bench through `signoff sim` at the typical corner, both rates, once for each coarse code and block of phases, and collects the figures in `build/strobe_sweep.txt`. It is not part of CI.

Each run holds, for every phase offset, the same two bursts as the CI run: a carry up (k-1, 0) to (k, f_up), a coarse step down to (k-1, f_up), a coarse step up back to (k, f_up), and, after an `sld` load while parked, a carry down (k, 31) to (k-1, f_dn). The offset is taken from the predicted falling edge of `lck` at the old code, in steps of T/phases from -T/2. A burst's first code is loaded with `sld` while parked, so every burst also checks the first edges after a load.

## Result

We ran it once on the schematic netlists with estimated wire loads, as `make strobe-sweep STROBE_SWEEP_CODES=1 STROBE_SWEEP_PHASES=4 STROBE_SWEEP_BLOCK=2` (tt, k = 1, four phases, two runs at each rate). The full default (four coarse codes, 16 phases) was not run, because it takes about 32 runs of 10 to 13 CPU minutes a rate.

| Rate | Phases from the sampling edge | f_up, f_dn | Shortest strobe pulse | Worst edge error | Worst change | CPU (s) |
|---|---|---|---|---|---|---|
| 533 MHz | -T/2, -T/4 | 12, 9 | 47.34% | 0.41 ps | carry down | 748 |
| 800 MHz | -T/2, -T/4 | 13, 8 | 47.10% | 13.42 ps | coarse down | 581 |
| 533 MHz | 0, +T/4 | 12, 9 | 47.34% | 0.47 ps | carry up | 672 |
| 800 MHz | 0, +T/4 | 13, 8 | 47.08% | 13.26 ps | coarse down | 513 |

The code latch was revised between the two blocks (the second block ran on the later version), so the two halves are not from the same netlist.

Every change loaded a whole code, and no strobe pulse was lost or cut below 47% of the period. At 533 MHz every edge came within 0.5 ps of the old or the new code's settled delay. At 800 MHz the first edge after the coarse step down and after either carry is off by 9.6 to 13.4 ps at every phase (the coarse step up by at most 1.4 ps), because the new tap enable arrives while the new tap is already rising. The phase of the change against DQS does not move this error, since the filter makes every load synchronous to `lck`. It is the tap window of the segment (the architecture plan, section The segment), and the same kind of edge sets the strobe bench's 16.6 ps at tt and 23.8 ps at slow, both at 800 MHz.
