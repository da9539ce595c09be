# Model pair, attempt 1: the reference correction from a segment's own edge

`model_pair` is 1 when the model run and the settling run settle on the same dither pair and the whole IP's master, in the ten-cycle run, straddles the period plus the detector skew at the pair's two codes. Before this attempt the whole IP's seg0 read 1.2 to 1.5 ps faster than its replay on `ref`'s rising edge at slow, and the blocks deck's `reference_rise` added 2.9 ps the other way, because it compared `ref` with a node driven by the bench driver.

## Change

The segment-like node of the blocks deck is driven through a fine line at the expected pair's fine code, so `reference_rise` and `reference_fall` compare `ref` with a segment's own edge rather than with the bench driver's.

## Figures

| Run | `reference_rise` / `_fall` (ps) | Skew (ps) | Settling pair | Model pair | Master error (ps) | Margin low / high (ps) | `locked` | `settle_error_pct` | `same_pair` |
|---|---|---|---|---|---|---|---|---|---|
| slow, before | 2.90 / 3.99 | -5.76 | (1, 27)/(1, 26) | (1, 26)/(1, 25) | -5.10 | -24.97 / -16.75 | 1 | 12.12 | 0 |
| slow, attempt 1 | 0.39 / -2.58 | -5.72 | three codes, (1, 25) to (1, 27) | (1, 26)/(1, 25) | -3.24 | -15.35 / -6.74 | 0 | 0.012 | 0 |

The margins are the whole IP's master less `reference_rise`, less the period plus the skew, at the pair's low code (must be below 0) and high code (must be above 0). The correction moved by 2.5 ps and the master error by 1.9 ps, but the settling run then cycled over three codes, so `locked` fell to 0, and the high code's margin stayed 6.7 ps short.

## Run

Loop bench at slow, 533 MHz, `signoff sim`, schematic, with the `stage_delays` fix (a rising input timed to the falling output of the inverting input stage). Not adopted.
