# Model pair, attempt 3: the correction timed to the first chain buffer

Attempts 1 and 2 left the whole IP's seg0 faster than its replay on `ref`'s rising edge. This attempt took the reference correction nearer the segment's input and gave the replayed segments the IP's own output edge.

## Change

As attempt 2, with the reference correction timed to the first chain buffer's output, and the replayed segments' output edges taken from the replay at the model's pair (a rising edge of 121 ps against 136 ps).

## Figures

| Run | `reference_rise` / `_fall` (ps) | Skew (ps) | Settling pair | Model pair | Master error (ps) | Margin low / high (ps) | `locked` | `settle_error_pct` | `same_pair` |
|---|---|---|---|---|---|---|---|---|---|
| slow, attempt 3 | 1.51 / -2.00 | -12.98 | (1, 26)/(1, 25) | (1, 27)/(1, 26) | -4.36 | -9.21 / -0.60 | 1 | 13.77 | 0 |

The settling pair moved by one code, to 0.6 ps short of the straddle, but it parted from the model again (13.8%). Timed through the first buffer, the correction moves seg0 the wrong way (+1.5 ps against -1.3 ps in the IP), so no blocks-deck correction that was tried reproduces seg0 on `ref`. At tt this attempt stopped in the blocks deck, because the return walk's d edges did not move monotonically.

## How small the gap must be

A fine step at the pair is 8.2 to 8.6 ps at slow and 10.6 ps at tt. With the detector's threshold anywhere in that step, a systematic gap g between what picks the pair and the whole IP fails the straddle with probability g over the step. The closest runs missed or held by 0.6 and 0.09 ps, and the IP's own master scatters by 0.2 to 0.4 ps from edge to edge. For one point to hold nine times in ten the gap must be under a tenth of a step (0.8 to 1.1 ps), and for the five points that have a pair to hold together nine times in ten it must be under 2% of a step, about 0.2 ps, which is the IP's own edge-to-edge scatter. The model's equations read 5.6 to 7.2 ps longer than the replay at the pair, so the model and the settling run agreeing on a pair is a second chance of the same kind. `model_settle` carries the model's agreement with the transistors.

## Run

Loop bench at slow, 533 MHz, `signoff sim`, schematic, with the `stage_delays` fix. Not adopted.
