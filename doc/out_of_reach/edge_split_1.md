# Edge split over temperature, attempt 1: standard-Vt nfets

`edge_split` holds the largest difference between a segment's rising and falling delay over the fine range, at k = 0 and at a mid coarse code, to 10 ps at every corner at -40, 25 and 125 C. Every rising output edge is pulled up by standard pfets and every falling edge pulled down by low-Vt nfets, so the attempt tried matching flavours.

## Change

The low-Vt nfets of one block at a time (input stage, tap mux, starved stage's switch, restoring inverter) became standard-Vt nfets, widened to the same drive at tt, 25 C. A second form changed every signal-path nfet to standard-Vt at 1.33 times the width.

## Figures

Scratch deck of the segment path (chain, mux and fine line, the line bench's input edge and load, no latch), with the fine line's reference held at the corner's 25 C current so that the bias reference's own fall over temperature stays out. Swing is the split at k = 0, f = 31 at -40 C less that at 125 C. The design read a worst split of 72.3 ps on this deck, a swing of 19.1 / 57.0 / 1.5 ps (tt / slow / fast) and F = 281.8 / 273.6 ps (rise / fall) at tt, 25 C.

| Form | Worst split (ps) | Swing tt / slow (ps) | F at tt, 25 C (ps) |
|---|---|---|---|
| one block at a time | 70.8 to 98.3 | 16.5 to 27.1 / 53.9 to 67.5 | 284.5 to 304.8 rise |
| every nfet standard-Vt, 1.33 times wider | 133.3 | 27.6 / 73.5 | 339.1 / 302.6 |

A standard-Vt nfet slows with temperature as much as the low-Vt one. In an inverter chain at tt the falling edge slows from 45.5 to 56.6 ps (standard) against 36.7 to 46.7 ps (low-Vt) from -40 to 125 C, while the standard pfet's rising edge stays within 53 ± 1 ps, because at 1.8 V the pfet sits near its zero-temperature-coefficient bias and no nfet does. The flavour is not the cause, and the standard nfets cost F.

## Run

Scratch path deck at tt, slow and fast, each at -40, 25 and 125 C, schematic. The deck was not committed. Not adopted.
