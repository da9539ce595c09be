# Segment floor, attempt 2: every inverter wider

The design point read F + tc = 336.0 / 329.1 ps (rise / fall) at tt and 434.6 / 427.7 ps at slow, against a quarter period at 800 MHz of 312.5 ps.

## Change

Every inverter of the segment path was made 1.33 times wider, so that each drives its fixed wire and tap loads faster. The starved sources were rebalanced to keep R equal on both edges, and the restoring inverter became 7.2 / 2.08 um.

## Figures

| Figure | tt | slow |
|---|---|---|
| F + tc, rise / fall (ps) | 327.0 / 318.8 | 421.0 / 413.5 |
| F, rise / fall (ps) | | 358.9 / 350.7 |
| R / tc | | 1.28 |

This keeps the fine range (R/tc 1.28 at slow) and is the best F + tc with the fine range kept, 318.8 ps at tt, still 6.3 ps over a quarter period. At slow F misses by 38 to 46 ps. The wider path adds about 1.2 mW at 800 MHz, and its split reached 10.1 ps at fast, so it was not adopted: it changes no row's outcome.

## Run

Scratch deck of the segment path (no code latch, bias reference of that version), tt, slow and fast, schematic with estimated wire loads. The deck was not committed.

## Rows it serves

`range_spare`, `lock_corners`, `model_settle`, `slave_delay_corners`, `lock_time`, `refloss_park` and `relock_time` at slow, 800 MHz, and `range_spare` at tt, 800 MHz.
