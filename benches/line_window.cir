* line bench: code changes against the both-low window at the tap mux
.include @HEADER@
.include @NETLIST@
.include @SEGMENT@
.include @PARTS@
* No bypass: with it the fast corner's operating point came back with every
* node near mid-rail and 340 mA from the supply.
.option method=trap trtol=1 klu

* Code and load pins driven like a controller flop output: a kit inverter
* behind 200 ohm, with 50 um of bus wire
.subckt window_pin a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_y y vss 5f
.ends window_pin

* SEGMENT
* A master segment: en tied high, so the latch takes the code at every rising lck edge.
xseg din out lck iref0 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd ld vdd 0 segment
xnext out vdd 0 line_next

* CODE
@CODES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
