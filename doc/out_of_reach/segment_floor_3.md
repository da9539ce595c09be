# Segment floor, attempt 3: wider inverters and wider sources

The design point read F + tc = 336.0 / 329.1 ps (rise / fall) at tt and 434.6 / 427.7 ps at slow, against a quarter period at 800 MHz of 312.5 ps.

## Change

As attempt 2 (every inverter 1.33 times wider, restoring inverter 7.2 / 2.08 um), with the starved sources 1.49 times wider as well.

## Figures

| Figure | tt | slow |
|---|---|---|
| F + tc, rise / fall (ps) | 308.2 / 304.8 | 403.0 / 397.8 |
| F, rise / fall (ps) | | 340.8 / 335.1 |
| R / tc | | 0.89 |

F + tc now meets 312.5 ps at tt, but R/tc at slow falls to 0.89, so the fine range breaks at the corner where the loop needs it most. At slow F still misses a quarter period by 23 to 28 ps, and F + tc by about 90 ps.

## Analysis

About forty earlier variants of the same segment (an inverting one-inverter input stage, a 16-tap chain, a two-level transmission-gate tree, one starved stage and a restoring inverter) put the floor near F = 350 ps at slow. Widening buys F only by shrinking the starved stage's share of the delay, which is the fine range. So the segment cannot reach a quarter period at 800 MHz at slow, nor leave a coarse code to spare at 800 MHz at tt. At slow the highest clock is about 663 MHz, or 566 MHz with a spare code (line bench figures of that version).

## Run

Scratch deck of the segment path (no code latch, bias reference of that version), tt and slow, schematic with estimated wire loads. The deck was not committed.

## Rows it serves

`range_spare`, `lock_corners`, `model_settle`, `slave_delay_corners`, `lock_time`, `refloss_park` and `relock_time` at slow, 800 MHz, and `range_spare` at tt, 800 MHz.
