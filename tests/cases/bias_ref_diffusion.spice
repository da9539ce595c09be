.subckt bias_ref en iref0 iref1 iref2 iref3 iref4 vdd vss
xph a a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=15 l=2 m=5
xpl nd a b b sky130_fd_pr__pfet_01v8_lvt w=8 l=2
xr1a vdd r1 vss sky130_fd_pr__res_generic_nd w=1 l=20
xr1b r1 b vss sky130_fd_pr__res_high_po w=1.41 l=5
xr2 b vss vss sky130_fd_pr__res_high_po w=1.41 l=200
xo0 iref0 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4
xo1 iref1 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4
xo2 iref2 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4
xo3 iref3 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4
xo4 iref4 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
.ends bias_ref
