.subckt bias_ref en iref0 iref1 iref2 iref3 iref4 vdd vss
* R1 carries V1 = Vsg(xph) - Vsg(xpl), a high-Vt against a low-Vt pfet, and the
* output is V1/R1 less the currents of R2 and R3 from b. The low-Vt threshold moves
* about three times as far over the corners, so the output falls on slow silicon.
* R2 ends on an nfet diode, whose Vgs rises at ss and takes back part of that
* fall, so hot fast over hot slow stays near 1.71. R2 and R3 set -2.4 %/% of supply.

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaoff a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff pm en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdoff nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr3 r3 en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.1% of R3
xsd sd en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* THRESHOLD DIFFERENCE
xph a a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=14.65 l=2 m=5 ad=4.249 as=4.249 pd=29.88 ps=29.88 ; weak inversion, a stays above 0.44 V at ss, 1.71 V, -40 C
xpl nd a b b sky130_fd_pr__pfet_01v8_lvt w=7.81 l=2 ad=2.265 as=2.265 pd=16.2 ps=16.2 ; denser than xph, so V1 falls as the current rises and the resistor spread is 1.12
xr1 vdd b vss sky130_fd_pr__res_high_po w=1.41 l=25.75 ; R1
xr2 b rd vss sky130_fd_pr__res_high_po w=1.41 l=127.9 ; R2, 70% of the supply term
xr3 b r3 vss sky130_fd_pr__res_high_po w=1.41 l=298.3 ; R3
xd rd rd sd vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; near weak inversion, its Vgs follows the resistors little

* MIRRORS
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xns a nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; xph carries the output current
xnm pm nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; low-Vt for headroom at 1.71 V

* START-UP
* st is high until nd rises. It pulls a down, which turns on both pfets, and
* pulls pm down so the outputs follow without waiting for xnm.
xsu st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn st nd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsoff st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa a st vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp pm st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
xo0 iref0 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as xpm
xo1 iref1 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2 iref2 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3 iref3 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo4 iref4 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bias_ref
