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
