# Segment floor, attempt 1: wider starved sources

The segment must reach a quarter period at 800 MHz (312.5 ps) at its shortest code, with a coarse code to spare, at every corner. The design point read F + tc = 336.0 / 329.1 ps (rise / fall) at tt and 434.6 / 427.7 ps at slow.

## Change

The starved stage's pfet and nfet sources were made 1.13 times wider, so that the stage's current-independent part shrinks and the fine line's shortest delay falls. Nothing else in the segment path moved.

## Figures

| Figure | tt | slow |
|---|---|---|
| F + tc, rise / fall (ps) | 323.4 / 317.0 | 421.8 / 414.9 |
| F, rise / fall (ps) | | 357.1 / 349.7 |
| R / tc | | 1.12 |

F + tc still misses 312.5 ps by 4.5 to 11 ps at tt and by about 100 ps at slow, and F alone misses at slow by 37 to 45 ps. R/tc fell to 1.12 at slow, under the 1.2 that the fine range needs.

## Run

Scratch deck of the segment path (input stage, coarse chain, tap mux and fine line, no code latch, with the bias reference of that version), tt and slow, schematic with estimated wire loads. The deck was not committed.

## Rows it serves

`range_spare`, `lock_corners`, `model_settle`, `slave_delay_corners`, `lock_time`, `refloss_park` and `relock_time`, which all miss at slow, 800 MHz because the segment's shortest delay is longer than a quarter period there, so the range guard refuses and no lock, settling or relock event exists to measure.
