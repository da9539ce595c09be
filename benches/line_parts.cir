* SHARED PARTS

* Reference diode of an unused fine line, on the other bias_ref outputs
.subckt line_iref_load iref vss
xm iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends line_iref_load

* Load on a segment output: the next segment's input stage with its first
* buffer and tap wire, and one dummy input stage
.subckt line_next a vdd vss
xin a n0 vdd vss input_stage
xb1 n0 n1 foot vdd vdd vss coarse_buffer
xfoot foot vdd vss coarse_footer
cw_n0 n0 vss 1f
xdummy a d0 vdd vss input_stage
.ends line_next

* SUPPLY AND BIAS
.param vsup=@VDD@
vsup vdd 0 {vsup}
ven en 0 {vsup}
xbias en iref0 iref1 iref2 iref3 iref4 vdd 0 bias_ref
xl1 iref1 0 line_iref_load
xl2 iref2 0 line_iref_load
xl3 iref3 0 line_iref_load
xl4 iref4 0 line_iref_load

* INPUT EDGE
* A kit inverter behind 50 ohm drives a copy of the restoring inverter, which
* drives din with the interface edge into one input stage and one dummy.
.param width=1n period=2n
vsrc src 0 pulse(0 {vsup} 50p 30p 30p {width} {period})
rsrc src drive 50
xkp dn drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn dn drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive dn din vdd 0 restore_inv
xdinload din dd vdd 0 input_stage
