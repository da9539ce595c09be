# Crossings

The specification's ranges cross in places that the three sign-off corners do not reach: slow transistors in the cold, fast transistors hot at the low supply, and passives that move against the transistors. `make crossings` runs the short benches once at each of these corners, outside CI, through `signoff sim` on `mk/crossings.toml`, which adds the four corners to the project's configuration. The tables below are written by `doc/crossings.py` from those runs' own tables. They are schematic figures with estimated wire loads. A bench that fails at a crossing stays in its table as a row without a figure, and each miss is taken up in the notes after the tables.

<!-- crossings: begin -->
### slow_cold (ss, 1.71 V, -40 C, high resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock range 533 to 800 MHz: coarse codes to spare at the nearer end of 0..15 at lock (transistors) | at least 1 | -1 | codes | slow_cold fclk=800000000.0 | -1 | 1 | missed on the schematic |
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 1.024 | ps | slow_cold | 1.024 | 1.024 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 1.16 | coarse steps | slow_cold | 1.16 | 1.16 | missed on the schematic |
| The same at every corner, nominal devices (transistors) | at most 25 | 62.252 | ps | slow_cold fclk=800000000.0 | 53.982 | 62.252 | missed on the schematic |
| Shortest strobe high or low pulse across every code change, at the strobe pin with 100 fF (transistors) | at least 40 | 41.21 | % of period | slow_cold fclk=800000000.0 | 41.21 | 46.31 | met on the schematic |
| Lock from reset (model) | at most 1024 |  | cycles |  |  |  | not measured |
| Reference loss flagged after the last reference edge (model) | at most 200 |  | ns |  |  |  | not measured |
| Strobe held low from the flag until relock (model) | at least 1 |  | 1 = parked low |  |  |  | not measured |
| Relock after the reference returns (model) | at most 1024 |  | cycles |  |  |  | not measured |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 77.74 | ps | slow_cold | 77.74 | 77.74 | missed on the schematic |
| The model's lock from reset and relock never end with the master on two periods or more (model) | at most 0 |  | 1 = locked on a multiple of the period |  |  |  | not measured |
| Slave delay of every edge across each code change, within 25 ps of the old or new code's settled delay (transistors) | at most 25 | 25.86 | ps | slow_cold fclk=800000000.0 | 2.21 | 25.86 | missed on the schematic |
| Margin between the last tap enable or fine bit switching and the close of the both-low window, carries both ways at 800 MHz (transistors, line bench) | at least 0 | -83.75 | ps | slow_cold | -83.75 | -83.75 | missed on the schematic |

### fast_hot_low (ff, 1.71 V, 125 C, low resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock range 533 to 800 MHz: coarse codes to spare at the nearer end of 0..15 at lock (transistors) | at least 1 | 0 | codes | fast_hot_low fclk=800000000.0 | 0 | 3 | missed on the schematic |
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 1.508 | ps | fast_hot_low | 1.508 | 1.508 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 1.644 | coarse steps | fast_hot_low | 1.644 | 1.644 | met on the schematic |
| The same at every corner, nominal devices (transistors) | at most 25 | 15.429 | ps | fast_hot_low fclk=800000000.0 | 12.814 | 15.429 | met on the schematic |
| Shortest strobe high or low pulse across every code change, at the strobe pin with 100 fF (transistors) | at least 40 | 47.68 | % of period | fast_hot_low fclk=800000000.0 | 47.68 | 48.29 | met on the schematic |
| Lock from reset (model) | at most 1024 | 611.98 | cycles | fast_hot_low fclk=533333000.0 | 549.96 | 611.98 | met on the schematic |
| Reference loss flagged after the last reference edge (model) | at most 200 | 72.296 | ns | fast_hot_low fclk=800000000.0 | 71.981 | 72.296 | met on the schematic |
| Strobe held low from the flag until relock (model) | at least 1 | 1 | 1 = parked low | fast_hot_low fclk=533333000.0 | 1 | 1 | met on the schematic |
| Relock after the reference returns (model) | at most 1024 | 335.2 | cycles | fast_hot_low fclk=533333000.0 | 279.3 | 335.2 | met on the schematic |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 18.95 | ps | fast_hot_low | 18.95 | 18.95 | missed on the schematic |
| The model's lock from reset and relock never end with the master on two periods or more (model) | at most 0 | 0 | 1 = locked on a multiple of the period | fast_hot_low fclk=533333000.0 | 0 | 0 | met on the schematic |
| Slave delay of every edge across each code change, within 25 ps of the old or new code's settled delay (transistors) | at most 25 | 7.18 | ps | fast_hot_low fclk=800000000.0 | 1.24 | 7.18 | met on the schematic |
| Margin between the last tap enable or fine bit switching and the close of the both-low window, carries both ways at 800 MHz (transistors, line bench) | at least 0 | 7.046 | ps | fast_hot_low | 7.046 | 7.046 | met on the schematic |

### ss_low_rc (ss, 1.71 V, 125 C, low resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock range 533 to 800 MHz: coarse codes to spare at the nearer end of 0..15 at lock (transistors) | at least 1 | -1 | codes | ss_low_rc fclk=800000000.0 | -1 | 1 | missed on the schematic |
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 0.948 | ps | ss_low_rc | 0.948 | 0.948 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 0.9892 | coarse steps | ss_low_rc | 0.9892 | 0.9892 | missed on the schematic |
| The same at every corner, nominal devices (transistors) | at most 25 | 42.139 | ps | ss_low_rc fclk=800000000.0 | 21.814 | 42.139 | missed on the schematic |
| Shortest strobe high or low pulse across every code change, at the strobe pin with 100 fF (transistors) | at least 40 |  | % of period |  |  |  | not measured |
| Lock from reset (model) | at most 1024 | 1100 | cycles | ss_low_rc fclk=800000000.0 | 604.07 | 1100 | missed on the schematic |
| Reference loss flagged after the last reference edge (model) | at most 200 | 86.986 | ns | ss_low_rc fclk=533333000.0 | 67.299 | 86.986 | met on the schematic |
| Strobe held low from the flag until relock (model) | at least 1 | 1 | 1 = parked low | ss_low_rc fclk=533333000.0 | 1 | 1 | met on the schematic |
| Relock after the reference returns (model) | at most 1024 | 1100 | cycles | ss_low_rc fclk=800000000.0 | 335.29 | 1100 | missed on the schematic |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 10.2 | ps | ss_low_rc | 10.2 | 10.2 | missed on the schematic |
| The model's lock from reset and relock never end with the master on two periods or more (model) | at most 0 | 0 | 1 = locked on a multiple of the period | ss_low_rc fclk=533333000.0 | 0 | 0 | met on the schematic |
| Slave delay of every edge across each code change, within 25 ps of the old or new code's settled delay (transistors) | at most 25 |  | ps |  |  |  | not measured |
| Margin between the last tap enable or fine bit switching and the close of the both-low window, carries both ways at 800 MHz (transistors, line bench) | at least 0 | -120.8 | ps | ss_low_rc | -120.8 | -120.8 | missed on the schematic |

### ff_high_rc (ff, 1.89 V, -40 C, high resistors and capacitors)

signoff sim exit 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock range 533 to 800 MHz: coarse codes to spare at the nearer end of 0..15 at lock (transistors) | at least 1 |  | codes |  |  |  | not measured |
| Smallest fine step at every corner, nominal devices (transistors) | at least 0.1 | 1.726 | ps | ff_high_rc | 1.726 | 1.726 | met on the schematic |
| Fine range in units of the largest coarse step; must be above 1.2 (transistors) | at least 1.2 | 2.451 | coarse steps | ff_high_rc | 2.451 | 2.451 | met on the schematic |
| The same at every corner, nominal devices (transistors) | at most 25 |  | ps |  |  |  | not measured |
| Shortest strobe high or low pulse across every code change, at the strobe pin with 100 fF (transistors) | at least 40 | 45.41 | % of period | ff_high_rc fclk=800000000.0 | 45.41 | 47.34 | met on the schematic |
| Lock from reset (model) | at most 1024 | 627.93 | cycles | ff_high_rc fclk=533333000.0 | 613.9 | 627.93 | met on the schematic |
| Reference loss flagged after the last reference edge (model) | at most 200 | 72.307 | ns | ff_high_rc fclk=800000000.0 | 71.996 | 72.307 | met on the schematic |
| Strobe held low from the flag until relock (model) | at least 1 | 1 | 1 = parked low | ff_high_rc fclk=533333000.0 | 1 | 1 | met on the schematic |
| Relock after the reference returns (model) | at most 1024 | 351.16 | cycles | ff_high_rc fclk=533333000.0 | 343.25 | 351.16 | met on the schematic |
| Fine range in coarse steps with slow transistors, 1.71 V and 125 C but low resistors and capacitors (transistors, line bench) | at least 1.2 |  | coarse steps |  |  |  | not measured |
| Largest difference between the rising and falling delay of one segment over the fine range, at k = 0 and at a mid coarse code (transistors, line bench) | at most 10 | 10.21 | ps | ff_high_rc | 10.21 | 10.21 | missed on the schematic |
| The model's lock from reset and relock never end with the master on two periods or more (model) | at most 0 | 0 | 1 = locked on a multiple of the period | ff_high_rc fclk=533333000.0 | 0 | 0 | met on the schematic |
| Slave delay of every edge across each code change, within 25 ps of the old or new code's settled delay (transistors) | at most 25 | 8.25 | ps | ff_high_rc fclk=800000000.0 | 0.42 | 8.25 | met on the schematic |
| Margin between the last tap enable or fine bit switching and the close of the both-low window, carries both ways at 800 MHz (transistors, line bench) | at least 0 | 71.25 | ps | ff_high_rc | 71.25 | 71.25 | met on the schematic |

<!-- crossings: end -->

## Notes

The tables above come from one run of `make crossings` on this version, with the line, ms, strobe and model benches at each crossing (schematic, estimated wire loads). The line figures below come from the same runs' logs.

| Crossing | F rise / fall (ps) | Split (ps) | Fine range | Window at 800 MHz (ps) | Bias current (uA) | Bias start-up (ns) |
|---|---|---|---|---|---|---|
| slow_cold | 381.1 / 313.2 | 77.7 | 1.16 | -83.8 | 13.5 | 225.1 |
| fast_hot_low | 291.9 / 295.3 | 19.0 | 1.64 | +7.0 | 7.6 | 251.4 |
| ss_low_rc | 361.2 / 353.1 | 10.2 | 0.99 | -120.8 | 10.7 | 186.7 |
| ff_high_rc | 246.8 / 256.9 | 10.2 | 2.45 | +71.3 | 9.5 | 156.7 |

What missed, and where it stands:

- The rise/fall split misses 10 ps at every crossing, by far the most in the cold at slow, where the bias current rises to 13.5 uA and the falling output edge runs 68 ps behind the rising one at k = 0. The split is balanced at the three sign-off corners only. At slow and cold this split also sets the slave's error at 533 MHz (54.0 ps on the rising edge, with a lock pair found), and the strobe's worst edge across a coarse step at 800 MHz is 25.9 ps.
- The fine range falls to 1.16 coarse steps at slow and cold and to 0.99 with slow transistors and low passives, the crossing of the project's row `fine_range_low_res`. At 0.99 the strobe bench can't set up its carry case (a coarse step is 1.015 to 1.034 fine ranges), so it fails there without a figure.
- At slow and cold and with low passives at slow the segment does not reach T/4 at 800 MHz (F is 313 to 381 ps), as at the slow corner: no lock pair (spare -1), the guard refuses, and the model's lock and relock run to their 1,100-cycle span with `cal_fail` set. The code-change window is not required there. At fast and hot at 1.71 V the window is now +7.0 ps, where it was -3.3 ps, and that crossing has no spare coarse code at 800 MHz (0).
- The model bench fails at slow and cold. At 533 MHz every one of the 38 decisions of the fit's walk back across the detector's threshold reads 1, although the ms bench's walk at the same crossing finds the offset at +1.5 ps; the cause is not found yet. At 800 MHz the fit's sweep lost one of its six pulses, because the segment's delay outgrew its slot.
- The ms bench fails with fast transistors, high passives and -40 C: the guard deck's operating point, taken from the 27 C guess, left the guard's sampling flop at 0.73 V, a metastable point, and the bench stops on it rather than read a decision from it.
- The bias start-up reaches 251 ns at fast and hot at 1.71 V, more than half the controller's 440 ns wait. A line whose bias is still starting is long, so its guard reads high and the controller's 48-read window waits for it. That was not run at the crossing.

Each of these stands under `crossings` in `signoff/pending`.
