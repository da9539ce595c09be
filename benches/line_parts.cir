* SHARED PARTS

* Reference diode of an unused fine line, on the other bias_ref outputs
.subckt line_iref_load iref vss
xm iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=6 m=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends line_iref_load

.param vsup=@VDD@
vsup vdd 0 {vsup}
vsrc src 0 pulse(0 {vsup} 50p 30p 30p @WIDTH@ @PERIOD@)
rsrc src drive 50
xdrive drive din vdd 0 out_buffer
