# Slave delay over more draws, attempt 1: larger and longer starved sources

`slave_delay_draws` holds the slave's delay, to the strobe buffer's input, within 25 ps of a quarter period at 800 MHz over twelve fixed-seed draws. The spread is the split that mismatch in the slave's starved stage puts between its edges: each output edge is timed by one current source (the pfet source on one edge, the nfet source on the other), mirrored from its bias diode, all at 0.15 um. The attempt sized the sources, their bias diodes and the dump replicas for matching.

## Change

Three forms, each on the sources, their diodes and the dump replicas together: W and L twice, then four times, as long; L 0.3 um with W kept; W twice at 0.15 um.

## Figures

Scratch deck of the slave alone (bias_ref, code_filter, the slave segment with its loads, `dqs` from the benches' driver), tt, 533 MHz, code (3, 17), 24 mismatch seeds; F and R from nominal runs of the same deck at (0, 31) and (0, 0). Every form has the same device count, so each seed draws the same normalised values and the forms compare sample for sample. σ is that of each edge's delay, "pfet" and "nfet" naming the source that times it.

| Form | σ, pfet / nfet edge (ps) | R, pfet / nfet edge, tt (ps) |
|---|---|---|
| 0.15 um, as built | 8.9 / 13.2 | 74.2 / 73.4 |
| W and L x2 | 4.0 / 4.7 | 37 / 50 |
| W and L x4 | 2.0 / 3.2 | 11 / 28 |
| L 0.3 um, W kept | 4.5 / 5.1 | 45.5 / 56.6 |
| W x2, L 0.15 um | 8.1 / 11.5 | 62.1 / 68.2 |

At a fixed current the spread follows the length, not the area: the sources sit well above threshold (at f = 31, tt, 25 C the pfet source's gate is 1.110 V below vdd and the nfet source's 1.049 V above vss, operating point of the ms bench's segment deck), where a wider device gains in threshold matching what it loses in overdrive. Twice the length halves the spread, which is what the twelve draws need: their falling output spreads by 16.3 ps one sigma at 800 MHz, and a mean error of about 5 ps plus three sigma stays inside 25 ps only below about 6.5 ps. Larger devices put a larger drain junction on the source's node, whose charge enters every edge whatever the code, so R collapses; at 0.3 um with W kept each source carries more current at every code than at 0.15 um, where drain-induced barrier lowering at its lower drain voltage held the current down, so R falls by a quarter to two fifths.

## Run

Scratch slave deck, ngspice without the benches' `.spiceinit`, so the spreads compare the forms with one another, not with the ms bench's samples. The deck was not committed. Not adopted.
