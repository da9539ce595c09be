# Fine range over supply and temperature

The line bench at every crossing of the supply (1.71, 1.8 and 1.89 V) with the temperature (-40, 25 and 125 C), on typical transistors with typical resistors and capacitors, slow transistors with high ones and fast transistors with low ones. Each cell gives the fine range in coarse steps (the specification's limit is above 1.2), F of the longer edge at (0, 31), and the bias current. Schematic netlists with estimated wire loads; the table below was run with the cells of 57c3a8a.

`make supply-grid` runs it outside CI (`signoff sim signoff/sabrik.toml line --corner tt,slow,fast --samples 0 --at vdd=1.71,1.8,1.89 --at temp=-40,25,125`), and `doc/supply_grid.py` writes the table below from the runs' logs; the table is generated, so it is not edited by hand.

<!-- supply grid: begin -->
| Transistors | Supply | -40 C | 25 C | 125 C |
|---|---|---|---|---|
| tt | 1.71 V | 1.275, F 307.3 ps, 13.72 uA | 1.339, F 307.5 ps, 11.21 uA | 1.312, F 319.2 ps, 9.02 uA |
| tt | 1.80 V | 1.338, F 271.4 ps, 13.88 uA | 1.450, F 280.7 ps, 11.34 uA | 1.306, F 298.0 ps, 9.88 uA |
| tt | 1.89 V | 1.449, F 246.7 ps, 14.04 uA | 1.507, F 263.4 ps, 11.46 uA | 1.293, F 279.8 ps, 10.86 uA |
| slow | 1.71 V | 1.328, F 390.5 ps, 10.85 uA | 1.400, F 386.8 ps, 8.88 uA | 1.404, F 386.9 ps, 7.39 uA |
| slow | 1.80 V | 1.421, F 342.2 ps, 10.98 uA | 1.523, F 350.2 ps, 8.99 uA | 1.386, F 355.8 ps, 8.17 uA |
| slow | 1.89 V | 1.540, F 308.1 ps, 11.11 uA | 1.648, F 323.0 ps, 9.10 uA | 1.363, F 331.5 ps, 9.05 uA |
| fast | 1.71 V | 1.331, F 240.1 ps, 16.83 uA | 1.310, F 244.5 ps, 13.75 uA | 1.212, F 263.8 ps, 10.98 uA |
| fast | 1.80 V | 1.358, F 214.5 ps, 17.04 uA | 1.354, F 228.2 ps, 13.91 uA | 1.224, F 249.0 ps, 11.79 uA |
| fast | 1.89 V | 1.449, F 201.7 ps, 17.22 uA | 1.394, F 218.3 ps, 14.06 uA | 1.216, F 235.6 ps, 12.87 uA |
<!-- supply grid: end -->
