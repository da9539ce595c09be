* SHARED PARTS
* Copy of the fine line's out buffer, the stage that drives every segment input.
.subckt line_drive a y vdd vss
xmp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2 y b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends line_drive

* Reference diode of an unused fine line, on the other bias_ref outputs
.subckt line_iref_load iref vss
xm iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=6 m=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends line_iref_load

.param vsup=@VDD@
vsup vdd 0 {vsup}
vsrc src 0 pulse(0 {vsup} 50p 30p 30p @WIDTH@ @PERIOD@)
rsrc src drive 50
xdrive drive din vdd 0 line_drive
