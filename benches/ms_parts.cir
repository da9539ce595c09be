* BENCH DRIVER
* A kit-device inverter behind the source resistor, then a copy of the restoring
* inverter: the interface edge, faster than a segment's own output edge.
.subckt ms_driver in out vdd vss
xmp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestore mid out vdd vss restore_inv
.ends ms_driver

* REFERENCE DIODE OF A FINE LINE
* Stands in on the bias outputs of segments that a deck leaves out.
.subckt ms_iref_load iref vss
xm iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ms_iref_load

* NEXT SEGMENT INPUT
* The input stage with the first chain buffer behind it, standing in for a
* segment that a deck leaves out.
.subckt ms_next_input in vdd vss
xstage in tap vdd vss input_stage
xbuffer tap tap_next foot vdd vdd vss coarse_buffer
xfoot foot vdd vss coarse_footer
.ends ms_next_input

* DIVIDER CLOCK INPUT
* div8's first two clock inverters, the load its clock input puts on ref. The
* TSPC counter behind them drives nothing these decks read, and its dynamic
* nodes float while the clock stands still, so the decks found no operating
* point at -40 C with it in place.
.subckt ms_divider_input ck vdd vss
xmpi1 ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni1 ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpi2 ckbuf ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni2 ckbuf ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ms_divider_input
