* line bench: bias reference start-up, current, supply and resistor sensitivity
.include @HEADER@
.include @NETLIST@
.option method=trap klu

* SUPPLY
* The PWL starts at start, so the same source gives the operating point and
* either start-up: start = vsup for the zero seed, start = 0 for the ramp.
.param vsup=@VDD@ start=@VDD@
vsup vdd 0 pwl(0 {start} @RAMP@ {vsup})

* REFERENCE
* en is tied to the supply, so it is high through the ramp.
xbias vdd iref0 iref1 iref2 iref3 iref4 vdd 0 bias_ref
vmeas iref0 load0 0
xl0 load0 0 bias_load
xl1 iref1 0 bias_load
xl2 iref2 0 bias_load
xl3 iref3 0 bias_load
xl4 iref4 0 bias_load

* Reference diode of a fine line, ten 0.42/6 um units
.subckt bias_load iref vss
xm iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
