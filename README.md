# Sabrik

Sabrik is the read-strobe delay-locked loop of a DDR3 PHY on SKY130, for a 533 to 800 MHz clock (DDR3-1066 to DDR3-1600). A master line of four matched segments is locked to one clock period. Its codes set a fifth, slave segment, which delays DQS by a quarter period (313 to 469 ps) to centre it in the data eye. Supply is 1.8 V ±5% and the temperature range is -40 to 125 °C.

Each segment has a 16-tap coarse chain of CMOS buffers behind a transmission-gate tap mux, and a fine line of current-starved inverters biased by a 5-bit DAC with 31 fixed units. The bias reference has a designed negative supply coefficient, so the starved stages slow down with supply and cancel part of the CMOS delay's supply sensitivity (the supply-compensated segment). A SystemVerilog controller on ref/8 acquires, learns the coarse carry and tracks one fine step every 16 cycles.

## Block diagram

```
ref ----+--> seg0 --> seg1 --> seg2 --> seg3 --> pd.d
        +--> pd.ck                                pd_q --> controller
        +--> div8 (TSPC) --> clk_ctl, hold ------------> controller (RTL)
dqs -------> seg4 (slave) --> strobe_buf --> strobe (100 fF)
bias_ref (res_high_po) --> one reference current to each fine line
controller: mcode_a --> seg0, seg1    mcode_b --> seg2, seg3
            scode, sld --> code_filter --> seg4    park --> strobe_buf

segment: input stage (tap 0) -> coarse_chain (taps 1..15) -> tap_mux -> fine_line -> out buffer
         fine_line's latch clock buffer -> code_latch -> tap_mux selects, DAC bits
```

## Results

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | builds the controller and runs the main job, the closed loop at the typical corner at 800 MHz, and writes its lock transient to `doc/lock_tt.png` |
| `make check` | builds everything, runs the project's own tests, then `signoff run` on each configuration in `signoff/` |

The project needs the sign-off command `signoff`, which runs the benches at the typical, slow and fast corners with fixed-seed mismatch where matching matters, and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it ends SIGNOFF OPEN. The other tools are ngspice 45 with d_cosim, Verilator, Icarus Verilog and Python 3 with NumPy, Matplotlib and pytest (`requirements.txt`).

CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit file a block, and the parents `segment.spice` and `sabrik.spice` |
| `rtl/` | the controller in SystemVerilog and its d_cosim wrapper |
| `benches/` | the command benches (`line`, `loop`, `rtl`) and their decks and measurement code |
| `model/` | the behavioural loop model and its fit to the block benches |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `tests/` | tests of the measurement code and the controller, with their inputs in `tests/cases/` |
| `doc/` | design review, design notes and plots |
