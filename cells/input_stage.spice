.subckt input_stage in out vdd vss
Xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; same as a chain buffer's output inverter, so t0 has the tap edge
Xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
.ends input_stage
