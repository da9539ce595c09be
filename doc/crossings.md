# Crossings

The specification's ranges cross in places that the three sign-off corners do not reach: slow transistors in the cold, fast transistors hot at the low supply, and passives that move against the transistors. `make crossings` runs the short benches once at each of these corners, outside CI, through `signoff sim` on `mk/crossings.toml`, which adds the four corners to the project's configuration. The tables below are written by `doc/crossings.py` from those runs' own tables. They are schematic figures with estimated wire loads. A bench that fails at a crossing stays in its table as a row without a figure, and each miss is taken up in the notes after the tables.

<!-- crossings: begin -->
<!-- crossings: end -->
