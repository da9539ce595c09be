# Model pair, attempt 2: the skew walk driven by a segment's own edge

After attempt 1 the settling run's transistor detector still turned 12.6 to 19.5 ps short of the period at slow, against a walked skew of -5.8 ps. The walk drove pd's d from the bench driver (a 71 ps edge), while in the settling run d is the behavioural master, whose edge was 136 ps against 120 ps on the IP's master.

## Change

As attempt 1, and pd's d in the skew walks is driven through a fine line at the expected pair's fine code, so the walked skew sees a segment's own edge.

## Figures

| Run | `reference_rise` / `_fall` (ps) | Skew (ps) | Settling pair | Model pair | Master error (ps) | Margin low / high (ps) | `locked` | `settle_error_pct` | `same_pair` |
|---|---|---|---|---|---|---|---|---|---|
| slow, attempt 2 | 0.34 / -1.65 | -11.49 | (1, 27)/(1, 26) | (1, 27)/(1, 26) | -2.53 | -16.67 / -8.46 | 1 | 0.0097 | 0 |
| tt, before | -0.28 / 4.24 | -0.38 | (3, 13)/(3, 12) | (3, 13)/(3, 12) | -0.81 | -14.34 / -3.75 | 1 | 0.0095 | 0 |
| tt, attempt 2 | 0.33 / -2.71 | -4.83 | (3, 13)/(3, 12) | three codes, (3, 12) to (3, 14) | -1.43 | -10.50 / +0.09 | 1 | 13.80 | 0 |

The skew moved by -5.7 ps at slow and -4.5 ps at tt. At slow the model and the settling run now hold one pair, but the whole IP's master at the pair's high code stays 8.5 ps short. At tt the straddle is reached by 0.09 ps, but the model's master at (3, 13) sits 0.2 ps inside its detector band, so the model cycles over three codes and `settle_error_pct` rises from 0.01 to 13.8%.

## Run

Loop bench at slow and at tt, 533 MHz, `signoff sim`, schematic, with the `stage_delays` fix. Through the fine line the walk's d edges scatter by about 1 ps at the deck's step of a fiftieth of a period, against a walk step of 1.5 ps, so the skews carry about that much. Not adopted.
