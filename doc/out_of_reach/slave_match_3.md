# Slave delay over more draws, attempt 3: longer sources on the nfet edge alone

`slave_delay_draws` holds the slave within 25 ps of a quarter period at 800 MHz over twelve fixed-seed draws. Of the two edges the nfet source's spreads the more (13.2 against 8.9 ps, one sigma, attempt 1), and the pfet edge lost a quarter of its R at -40 C at 0.3 um (attempt 2), so this attempt lengthened the nfet side alone.

## Change

Two forms of the nfet source, its bias diode and its dump replica: L = 0.3 um, the source 1.2 times as wide, 24 fixed units on that side; and L = 0.2 um with 32 fixed units. The pfet side stayed at 0.15 um and 34 units.

## Figures

Scratch slave deck (as attempt 1, 24 seeds, tt, 533 MHz, (3, 17)) for σ, and the line bench for the rest, schematic.

| Form | σ, pfet / nfet edge (ps) | R, pfet / nfet edge, tt (ps) | Result |
|---|---|---|---|
| 0.15 um, as built | 8.9 / 13.2 | 74.2 / 73.4 | |
| nfet 0.3 um, 24 units | 8.8 / 5.3 | 74.7 / 76.9 | largest step at slow 7.68 ps nominal; R of the nfet edge 1.41 times larger at 125 than at -40 C on a typical die, against 1.18 as built |
| nfet 0.2 um, 32 units | 8.9 / 8.4 | 74.3 / 70.4 | largest step 7.63 ps over 16 slow mismatch samples; fine range 1.187 at slow, -40 C and 1.117 on a typical die at 1.71 V, -40 C (1.328 and 1.275 as built) |

The nfet edge alone reaches the spread it needs only at 0.3 um, where its R swings over temperature as in attempt 2. At 0.2 um the spread falls by a third, short of the half that twelve draws need, and the cold fine range already drops below 1.2 coarse steps. Either form leaves the pfet edge at 8.9 ps, one sigma.

## Run

Scratch slave deck without the benches' `.spiceinit`; line bench (`signoff sim signoff/sabrik.toml line`, with `--corner slow --samples 16` for the largest step) on scratch clones, schematic. Not adopted.
