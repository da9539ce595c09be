# Fine range over supply and temperature

The line bench at every crossing of the supply (1.71, 1.8 and 1.89 V) with the temperature (-40, 25 and 125 C), on typical transistors with typical resistors and capacitors, slow transistors with high ones and fast transistors with low ones. Each cell gives the fine range in coarse steps (the specification's limit is above 1.2), F of the longer edge at (0, 31), and the bias current. Schematic netlists with estimated wire loads; the table below was run with the cells of 890e31e.

`make supply-grid` runs it outside CI (`signoff sim signoff/sabrik.toml line --corner tt,slow,fast --samples 0 --at vdd=1.71,1.8,1.89 --at temp=-40,25,125`), and `doc/supply_grid.py` writes the table below from the runs' logs; the table is generated, so it is not edited by hand.

<!-- supply grid: begin -->
| Transistors | Supply | -40 C | 25 C | 125 C |
|---|---|---|---|---|
| tt | 1.71 V | 1.464, F 315.5 ps, 11.79 uA | 1.533, F 317.5 ps, 9.75 uA | 1.310, F 319.1 ps, 9.04 uA |
| tt | 1.80 V | 1.563, F 281.0 ps, 11.97 uA | 1.590, F 288.3 ps, 10.28 uA | 1.305, F 297.9 ps, 9.90 uA |
| tt | 1.89 V | 1.651, F 255.6 ps, 12.37 uA | 1.551, F 266.3 ps, 11.08 uA | 1.292, F 279.7 ps, 10.87 uA |
| slow | 1.71 V | 1.531, F 401.8 ps, 9.37 uA | 1.596, F 399.5 ps, 7.77 uA | 1.403, F 386.8 ps, 7.39 uA |
| slow | 1.80 V | 1.647, F 354.6 ps, 9.52 uA | 1.658, F 358.8 ps, 8.23 uA | 1.385, F 355.6 ps, 8.18 uA |
| slow | 1.89 V | 1.739, F 318.9 ps, 9.85 uA | 1.674, F 324.6 ps, 8.95 uA | 1.361, F 331.4 ps, 9.07 uA |
| fast | 1.71 V | 1.509, F 246.5 ps, 14.40 uA | 1.482, F 252.9 ps, 11.91 uA | 1.224, F 264.6 ps, 10.85 uA |
| fast | 1.80 V | 1.576, F 223.4 ps, 14.63 uA | 1.472, F 235.4 ps, 12.53 uA | 1.223, F 248.9 ps, 11.81 uA |
| fast | 1.89 V | 1.648, F 210.7 ps, 15.11 uA | 1.445, F 221.4 ps, 13.42 uA | 1.214, F 235.5 ps, 12.89 uA |
<!-- supply grid: end -->
