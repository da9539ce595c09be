# Crossings

The specification's ranges cross in places that the three sign-off corners do not reach: slow transistors in the cold, fast transistors hot at the low supply, and passives that move against the transistors. `make crossings` runs the short benches once at each of these corners, outside CI, through `signoff sim` on `mk/crossings.toml`, which adds the four corners to the project's configuration. The tables below are written by `doc/crossings.py` from those runs' own tables. They are schematic figures with estimated wire loads. A bench that fails at a crossing stays in its table as a row without a figure, and each miss is taken up in the notes after the tables.

<!-- crossings: begin -->
### slow_cold (ss, 1.71 V, -40 C, high resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock range 533 to 800 MHz: coarse codes to spare at the nearer end of 0..15 at lock (transistors) | at least 1 | -1 | codes | slow_cold fclk=800000000.0 | -1 | 1 | missed on the schematic |
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 0.7067 | ps | slow_cold | 0.7067 | 0.7067 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 0.9849 | coarse steps | slow_cold | 0.9849 | 0.9849 | missed on the schematic |
| The same at every corner, nominal devices (transistors) | at most 25 | 58.071 | ps | slow_cold fclk=533333000.0 | 57.733 | 58.071 | missed on the schematic |
| Shortest strobe high or low pulse across every code change, at the strobe pin with 100 fF (transistors) | at least 40 |  | % of period |  |  |  | not measured |
| Lock from reset (model) | at most 1024 |  | cycles |  |  |  | not measured |
| Reference loss flagged after the last reference edge (model) | at most 200 |  | ns |  |  |  | not measured |
| Strobe held low from the flag until relock (model) | at least 1 |  | 1 = parked low |  |  |  | not measured |
| Relock after the reference returns (model) | at most 1024 |  | cycles |  |  |  | not measured |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 83.83 | ps | slow_cold | 83.83 | 83.83 | missed on the schematic |
| The model's lock from reset and relock never end with the master on two periods or more (model) | at most 0 |  | 1 = locked on a multiple of the period |  |  |  | not measured |
| Slave delay of every edge across each code change, within 25 ps of the old or new code's settled delay (transistors) | at most 25 |  | ps |  |  |  | not measured |
| Margin between the last tap enable or fine bit switching and the close of the both-low window, carries both ways at 800 MHz (transistors, line bench) | at least 0 | -87.86 | ps | slow_cold | -87.86 | -87.86 | missed on the schematic |

### fast_hot_low (ff, 1.71 V, 125 C, low resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock range 533 to 800 MHz: coarse codes to spare at the nearer end of 0..15 at lock (transistors) | at least 1 | -1 | codes | fast_hot_low fclk=800000000.0 | -1 | 2 | missed on the schematic |
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 1.913 | ps | fast_hot_low | 1.913 | 1.913 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 2.034 | coarse steps | fast_hot_low | 2.034 | 2.034 | met on the schematic |
| The same at every corner, nominal devices (transistors) | at most 25 | 20.604 | ps | fast_hot_low fclk=533333000.0 | 19.607 | 20.604 | met on the schematic |
| Shortest strobe high or low pulse across every code change, at the strobe pin with 100 fF (transistors) | at least 40 | 46.79 | % of period | fast_hot_low fclk=800000000.0 | 46.79 | 47.77 | met on the schematic |
| Lock from reset (model) | at most 1024 | 1100 | cycles | fast_hot_low fclk=800000000.0 | 667.98 | 1100 | missed on the schematic |
| Reference loss flagged after the last reference edge (model) | at most 200 | 86.966 | ns | fast_hot_low fclk=533333000.0 | 67.278 | 86.966 | met on the schematic |
| Strobe held low from the flag until relock (model) | at least 1 | 1 | 1 = parked low | fast_hot_low fclk=533333000.0 | 1 | 1 | met on the schematic |
| Relock after the reference returns (model) | at most 1024 | 1100 | cycles | fast_hot_low fclk=800000000.0 | 335.2 | 1100 | missed on the schematic |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 37.36 | ps | fast_hot_low | 37.36 | 37.36 | missed on the schematic |
| The model's lock from reset and relock never end with the master on two periods or more (model) | at most 0 | 0 | 1 = locked on a multiple of the period | fast_hot_low fclk=533333000.0 | 0 | 0 | met on the schematic |
| Slave delay of every edge across each code change, within 25 ps of the old or new code's settled delay (transistors) | at most 25 | 21.77 | ps | fast_hot_low fclk=800000000.0 | 1.16 | 21.77 | met on the schematic |
| Margin between the last tap enable or fine bit switching and the close of the both-low window, carries both ways at 800 MHz (transistors, line bench) | at least 0 | -28.58 | ps | fast_hot_low | -28.58 | -28.58 | missed on the schematic |

### ss_low_rc (ss, 1.71 V, 125 C, low resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock range 533 to 800 MHz: coarse codes to spare at the nearer end of 0..15 at lock (transistors) | at least 1 | -2 | codes | ss_low_rc fclk=800000000.0 | -2 | 1 | missed on the schematic |
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 1.314 | ps | ss_low_rc | 1.314 | 1.314 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 1.264 | coarse steps | ss_low_rc | 1.264 | 1.264 | met on the schematic |
| The same at every corner, nominal devices (transistors) | at most 25 | 56.233 | ps | ss_low_rc fclk=800000000.0 | 20.95 | 56.233 | missed on the schematic |
| Shortest strobe high or low pulse across every code change, at the strobe pin with 100 fF (transistors) | at least 40 | 45.11 | % of period | ss_low_rc fclk=800000000.0 | 45.11 | 46.81 | met on the schematic |
| Lock from reset (model) | at most 1024 | 1100 | cycles | ss_low_rc fclk=800000000.0 | 676.06 | 1100 | missed on the schematic |
| Reference loss flagged after the last reference edge (model) | at most 200 | 71.981 | ns | ss_low_rc fclk=533333000.0 | 67.293 | 71.981 | met on the schematic |
| Strobe held low from the flag until relock (model) | at least 1 | 1 | 1 = parked low | ss_low_rc fclk=533333000.0 | 1 | 1 | met on the schematic |
| Relock after the reference returns (model) | at most 1024 | 1100 | cycles | ss_low_rc fclk=800000000.0 | 335.29 | 1100 | missed on the schematic |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 6.75 | ps | ss_low_rc | 6.75 | 6.75 | met on the schematic |
| The model's lock from reset and relock never end with the master on two periods or more (model) | at most 0 | 0 | 1 = locked on a multiple of the period | ss_low_rc fclk=533333000.0 | 0 | 0 | met on the schematic |
| Slave delay of every edge across each code change, within 25 ps of the old or new code's settled delay (transistors) | at most 25 | 17.03 | ps | ss_low_rc fclk=800000000.0 | 3.88 | 17.03 | met on the schematic |
| Margin between the last tap enable or fine bit switching and the close of the both-low window, carries both ways at 800 MHz (transistors, line bench) | at least 0 | -139.1 | ps | ss_low_rc | -139.1 | -139.1 | missed on the schematic |

### ff_high_rc (ff, 1.89 V, -40 C, high resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock range 533 to 800 MHz: coarse codes to spare at the nearer end of 0..15 at lock (transistors) | at least 1 | 2 | codes | ff_high_rc fclk=800000000.0 | 2 | 6 | met on the schematic |
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 1.413 | ps | ff_high_rc | 1.413 | 1.413 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 2.105 | coarse steps | ff_high_rc | 2.105 | 2.105 | met on the schematic |
| The same at every corner, nominal devices (transistors) | at most 25 | 15.158 | ps | ff_high_rc fclk=533333000.0 | 15.155 | 15.158 | met on the schematic |
| Shortest strobe high or low pulse across every code change, at the strobe pin with 100 fF (transistors) | at least 40 | 46.2 | % of period | ff_high_rc fclk=800000000.0 | 46.2 | 47.52 | met on the schematic |
| Lock from reset (model) | at most 1024 | 715.93 | cycles | ff_high_rc fclk=533333000.0 | 685.89 | 715.93 | met on the schematic |
| Reference loss flagged after the last reference edge (model) | at most 200 | 87.002 | ns | ff_high_rc fclk=533333000.0 | 82.315 | 87.002 | met on the schematic |
| Strobe held low from the flag until relock (model) | at least 1 | 1 | 1 = parked low | ff_high_rc fclk=533333000.0 | 1 | 1 | met on the schematic |
| Relock after the reference returns (model) | at most 1024 | 383.16 | cycles | ff_high_rc fclk=533333000.0 | 359.24 | 383.16 | met on the schematic |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 8.434 | ps | ff_high_rc | 8.434 | 8.434 | met on the schematic |
| The model's lock from reset and relock never end with the master on two periods or more (model) | at most 0 | 0 | 1 = locked on a multiple of the period | ff_high_rc fclk=533333000.0 | 0 | 0 | met on the schematic |
| Slave delay of every edge across each code change, within 25 ps of the old or new code's settled delay (transistors) | at most 25 | 2.06 | ps | ff_high_rc fclk=800000000.0 | 0.3 | 2.06 | met on the schematic |
| Margin between the last tap enable or fine bit switching and the close of the both-low window, carries both ways at 800 MHz (transistors, line bench) | at least 0 | 110.2 | ps | ff_high_rc | 110.2 | 110.2 | met on the schematic |

<!-- crossings: end -->

## Notes

The tables above come from one run of `make crossings` on the version whose bias reference kick fires once per start, with the line, ms, strobe and model benches at each crossing (schematic, estimated wire loads). The later fix to the reference correction's timing (design notes, where the whole IP's master and the replay part) moves the model bench's fit by about 0.1 ps and was not run at the crossings. It took 24 minutes on four cores. The line figures below come from the same runs' logs. `fine_range_low_res` is defined at slow only, so it reads "not measured" at every crossing.

| Crossing | F rise / fall (ps) | Split (ps) | Fine range | Window at 800 MHz (ps) | Bias current (uA) | Bias start-up (ns) |
|---|---|---|---|---|---|---|
| slow_cold | 376.6 / 306.2 | 83.8 | 0.98 | -87.9 | 15.5 | 253.5 |
| fast_hot_low | 338.3 / 333.8 | 37.4 | 2.03 | -28.6 | 5.4 | 424.5 |
| ss_low_rc | 375.4 / 370.7 | 6.8 | 1.26 | -139.1 | 8.4 | 285.0 |
| ff_high_rc | 225.4 / 234.8 | 8.4 | 2.11 | +110.2 | 11.7 | 253.8 |

The first run of this version's crossings, before the kick was latched, found the bias reference oscillating at fast_hot_low: a 96 ns relaxation cycle between 6.85 and 8.98 uA, because the output settles below the kick's threshold there (design notes, fine line and bias reference). With the kick latched the current settles at 5.4 uA, and the figures of that crossing above are the settled ones.

What missed, and where it stands:

- The bias current falls from 15.5 uA in the cold at slow to 5.4 uA hot and fast with low resistors. At fast_hot_low this lengthens F to 338 ps, so the segment no longer reaches a quarter period at 800 MHz: no lock pair (spare -1), the guard refuses, and the model's lock and relock run to their 1,100-cycle span with `cal_fail` set. In the earlier run the oscillating reference averaged about 7.5 uA and hid this. The reference's temperature coefficient is the next thing to change.
- The rise/fall split misses 10 ps in the cold at slow (83.8 ps; the rising output edge runs 70 ps behind the falling one at k = 0) and hot at fast (37.4 ps). It meets 10 ps at the two passive crossings. At slow and cold the split also sets the slave's error (58.1 ps on the rising edge at 533 MHz, with a lock pair found).
- The fine range falls to 0.98 coarse steps in the cold at slow, where the bias current is highest. There the strobe bench can't set up its carry case (a coarse step is 1.05 fine ranges), so it fails without a figure. With slow transistors and low passives the range is now 1.26, where it was 0.99 before the bias reference change.
- At slow and cold and with low passives at slow the segment does not reach T/4 at 800 MHz (F is 306 to 377 ps), as at the slow corner: no lock pair (spare -1 and -2), the guard refuses, and the model's lock and relock run to their 1,100-cycle span. The slave at the minimum code is 56.2 ps off a quarter period with low passives at 800 MHz. The code-change window is not required where there is no pair.
- The model bench fails at slow and cold. At 533 MHz every one of the 38 decisions of the fit's walk back across the detector's threshold reads 1, although the ms bench's walk at the same crossing finds a pair; the cause is not found yet.
- The bias start-up reaches 425 ns at fast_hot_low and 285 ns with slow transistors and low passives, against the controller's 520 ns wait, which is twice the worst of the three sign-off corners. A line whose bias is still starting is long, so its guard reads high and the controller's 48-read window waits for it. That was not run at the crossing.
- With fast transistors, high passives and -40 C every row is met now. The ms bench, which stopped there before on a metastable operating point of the guard deck, ran through.

Each of these stands under `crossings` in `signoff/pending`.
