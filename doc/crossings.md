# Crossings

The specification's ranges cross in places that the three sign-off corners do not reach: slow transistors in the cold, fast transistors hot at the low supply, and passives that move against the transistors. `make crossings` runs the short benches once at each of these corners, outside CI, through `signoff sim` on `mk/crossings.toml`, which adds the four corners to the project's configuration. The tables below are written by `doc/crossings.py` from those runs' own tables. They are schematic figures with estimated wire loads. A bench that fails at a crossing stays in its table as a row without a figure, and each miss is taken up in the notes after the tables.

<!-- crossings: begin -->
### slow_cold (ss, 1.71 V, -40 C, high resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 1.2 | ps | slow_cold | 1.2 | 1.2 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 1.361 | coarse steps | slow_cold | 1.361 | 1.361 | met on the schematic |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 77.63 | ps | slow_cold | 77.63 | 77.63 | missed on the schematic |

### fast_hot_low (ff, 1.71 V, 125 C, low resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 1.639 | ps | fast_hot_low | 1.639 | 1.639 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 1.84 | coarse steps | fast_hot_low | 1.84 | 1.84 | met on the schematic |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 23.62 | ps | fast_hot_low | 23.62 | 23.62 | missed on the schematic |

### ss_low_rc (ss, 1.71 V, 125 C, low resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 1.069 | ps | ss_low_rc | 1.069 | 1.069 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 1.158 | coarse steps | ss_low_rc | 1.158 | 1.158 | missed on the schematic |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 9.92 | ps | ss_low_rc | 9.92 | 9.92 | met on the schematic |

### ff_high_rc (ff, 1.89 V, -40 C, high resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 1.891 | ps | ff_high_rc | 1.891 | 1.891 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 2.72 | coarse steps | ff_high_rc | 2.72 | 2.72 | met on the schematic |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 12.18 | ps | ff_high_rc | 12.18 | 12.18 | missed on the schematic |

<!-- crossings: end -->

## Notes

The tables above come from one run of `make crossings CROSSING_BENCHES=line`, on the netlists before the fine line's DAC went to 34 fixed units (the line bench only; the ms, strobe and model benches were not run at the crossings yet). The window and start-up figures below come from the same runs' logs.

| Crossing | F rise / fall (ps) | Split (ps) | Fine range | Window at 800 MHz (ps) | Bias start-up (ns) |
|---|---|---|---|---|---|
| slow_cold | 384.3 / 316.6 | 77.6 | 1.36 | -80.6 | 225.1 |
| fast_hot_low | 297.4 / 300.0 | 23.6 | 1.84 | -3.3 | 251.4 |
| ss_low_rc | 364.1 / 356.3 | 9.9 | 1.16 | -124.2 | 186.7 |
| ff_high_rc | 252.2 / 262.4 | 12.2 | 2.72 | +52.3 | 156.7 |

What missed, and where it stands:

- The rise/fall split misses 10 ps at three crossings, by far the most in the cold at slow, where the bias current rises to 13.5 uA and the rising edge runs 68 ps behind the falling one at k = 0. The split is balanced at the three sign-off corners only. This is listed under `crossings` in `signoff/pending`.
- The fine range falls to 1.16 coarse steps with slow transistors and low passives, the same crossing as the project's row `fine_range_low_res`, which stands in `signoff/pending`.
- The code-change window is 3.3 ps short at fast and hot at 1.71 V, where the segment still reaches T/4 at 800 MHz (F is about 300 ps). At slow and cold and with low passives at slow the segment does not reach T/4 at 800 MHz, so the window is not required there.
- The bias start-up reaches 251 ns at fast and hot at 1.71 V, so the controller's 440 ns wait is less than twice the worst start-up there. A line whose bias is still starting is long, so its guard reads high and the controller's 48-read window waits for it. That was not run at the crossing, and the case is listed under `crossings` in `signoff/pending`.
