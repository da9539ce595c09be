# Edge split over temperature, attempt 2: re-ratioed pull-ups and pull-downs

After attempt 1 showed that the nfet flavour does not set the swing, this attempt looked for a width ratio that makes each pull-up and pull-down pair track over temperature.

## Change

Each of ten widths in turn was made 1.3 times wider: the input stage's pfet and nfet, the tap mux's pfets and nfets, the starved stage's switches, its sources, and the restoring inverter's pfet and nfet. The starved stage's pfet switch was also tried at 1.0 um, and as pfet_01v8_hvt at 2.5 and 4.0 um.

## Figures

Scratch deck of the segment path with the fine line's reference held at the corner's 25 C current (as in attempt 1).

| Form | Worst split (ps) | Swing tt / slow (ps) | F at tt, 25 C, rise (ps) |
|---|---|---|---|
| each of ten widths 1.3 times | 59.7 to 101.8 | 15.5 to 23.9 / 52.7 to 61.4 | 262.4 to 292.4 |
| starved pfet switch 1.0 um, or high-Vt at 2.5 and 4.0 um | 60.8 to 64.2 | 19.9 to 28.6 / 54.8 to 61.1 | 260.5 to 300.3 |

Widths move the split at every corner together and leave the slow swing at 53 to 61 ps. The CMOS blocks (input stage, chain, mux, restoring inverter) give the rise pass 59 ps (tt) and 87 ps (slow) more delay at -40 C than at 125 C, the starved stage 40 and 30 ps the other way, and the tap mux is the largest single term at slow (51.5 ps at -40 C). The difference of the rising and falling fine range also spreads by about 33 ps over corners and temperatures (-12.8 ps at tt, -40 C to +20.5 ps at fast, 125 C), which no width moved.

## Run

Scratch path deck at tt, slow and fast, each at -40, 25 and 125 C, schematic. The deck was not committed. Not adopted.
