# Edge split over temperature, attempt 3: low-Vt pfets in the tap mux

The tap mux's rising edge crosses mid-rail through two transmission gates in series, whose standard pfets have little overdrive at 1.71 V in the cold, so it is the largest term at slow. The kit's only lower-threshold pfet, pfet_01v8_lvt, has a minimum length of 0.35 um.

## Change

The mux pfets became pfet_01v8_lvt at L = 0.35 um, W = 2 um, in the leaves and the group gates. Variants: leaves only, group gates only, widths of 1.5 to 3 um with mux nfets of 0.8 to 1.2 um, one of them with a 2.0 um restoring nfet. A tristate-inverter mux (two inverting levels on the same select nets) was also run.

## Figures

Scratch deck of the segment path with the fine line's reference held at the corner's 25 C current (as in attempt 1).

| Form | Worst split (ps) | Swing tt / slow (ps) | F at tt, 25 C (ps) | F at tt, 125 C (ps) |
|---|---|---|---|---|
| low-Vt mux pfets, 2 um, leaves and groups | 49.6 | 3.5 / 23.6 | 287.4 / 284.2 | 302.6 / 302.9 |
| leaves only / group gates only | 65.2 / 58.2 | 10.4 / 40.2, 13.4 / 42.3 | 284.7 / 277.4, 284.9 / 280.7 | 292.1 / 292.2, 291.4 / 296.8 |
| 1.5 to 3 um, mux nfets 0.8 to 1.2 um | 21.9 to 67.4 | 0.2 to 8.3 / 19.2 to 29.3 | 288.0 to 293.0 / 275.3 to 309.8 | 303.6 to 308.6 / 292.2 to 330.9 |
| tristate-inverter mux | 57.8 to 87.6 | -10.8 to -17.1 / -10.9 to -26.0 | 351.0 to 366.2 / 389.5 to 423.4 | not run |

Only the low-Vt pfets make a pull-up track the nfets: the slow swing falls to 19 to 24 ps and the tt swing under 8 ps. The slow corner still sits 33 to 44 ps above tt at 25 C, so the best worst split is 21.9 ps, and F grows by 6 to 26 ps at tt, 25 C and by 17 to 21 ps at tt, 125 C, where the segment already has no coarse code to spare at 800 MHz. No form reaches 10 ps at every corner and temperature.

## Analysis

A split that tracks over temperature needs a pull-up that slows with heat as the nfets do, which in this kit is the low-Vt pfet at 0.35 um and costs hot F, or a falling path made flat over temperature. The best figure of the kept design is 61.5 ps at slow, -40 C (line bench, `signoff sim`, schematic, with the threshold-difference bias reference and the fine line's supply term), and 17.1 ps at tt, -40 C.

## Run

Scratch path deck at tt, slow and fast, each at -40, 25 and 125 C, schematic. The deck was not committed. Not adopted.
