# Slave delay over more draws, attempt 2: 0.3 um sources on both edges, re-tuned

`slave_delay_draws` holds the slave within 25 ps of a quarter period at 800 MHz over twelve fixed-seed draws, and the spread is the mismatch of the starved stage's 0.15 um current sources. Attempt 1 showed that twice the length halves it. This attempt kept the length and re-tuned the fine line for its range.

## Change

Sources, bias diodes and dump replicas at L = 0.3 um on both edges, the pfet source as wide as before and the nfet source 1.15 times as wide, so that both edges keep R at tt; 26 fixed DAC units on each side in place of 34 (28 in a second run).

## Figures

Line bench at every corner at -40, 25 and 125 C, nominal devices, schematic. The as-built column comes from the README's typical-die table (line bench, `make supply-grid` on 57c3a8a, whose fine line is the present one), the line bench's notes on the supply term (settling) and the clean-clone CI run of 3d7aaba (code window).

| Figure | 0.15 um, 34 units (as built) | 0.3 um, 26 units | 0.3 um, 28 units |
|---|---|---|---|
| R at tt, rise / fall (ps) | 73.5 / 74.1 | 72.2 / 72.4 | not recorded |
| Fine range at -40 C, tt / fast (coarse steps) | 1.338 / 1.449 | 1.191 / 1.181 | 1.04 at the lower point |
| Largest fine step at slow, nominal (ps) | not recorded | 7.67 | not recorded |
| Bias settling, 0 to 31, tt (ps) | 547.5 | 1,648 | not recorded |
| Code window at tt, 800 MHz, 125 C (ps) | +3.3 | -11.4 | -1.4 |

A 0.3 um source follows the reference's current over temperature (13.88 / 11.34 / 9.885 uA at -40 / 25 / 125 C on a typical die): R at -40 C falls to 0.81 of R at 25 C, against 0.89 at 0.15 um, where drain-induced barrier lowering takes more of the source's current in the cold. The fine range's low point moves into the cold, below 1.2 coarse steps, while the largest step at slow, 125 C rises to 7.67 ps with nominal devices, against 8 ps for every mismatch sample. Fewer fixed units trade one against the other (one unit less raises both by about 4%). The gate area, twice as large, and the diodes' lower transconductance triple the bias settling after a code change, and the code window on a hot typical die closes.

## Run

Line bench (`signoff sim signoff/sabrik.toml line`) on a scratch clone with the changed fine line, every corner at -40, 25 and 125 C, schematic. Not adopted.
