.subckt bias_ref en iref0 iref1 iref2 iref3 iref4 vdd vss
* R1 carries V1 = Vsg(xph) - Vsg(xpl), a wide high-Vt pfet in weak inversion
* against a narrow low-Vt pfet in strong inversion, and the core's current is V1/R1.
* xpl's overdrive takes most of the threshold difference, so V1 is only 55 to
* 90 mV and falls as the current rises: low resistors give 5 to 9% more current
* than high ones. The threshold difference is smaller on slow silicon, which
* carries about 0.83 of the typical current at equal supply, and fast silicon
* about 1.2 times, resistors included.
* The fine range is R over the coarse step, and R goes as V/I, so the fine range
* needs the least current at 1.71 V and 125 C, while F needs the most on a hot
* typical die at 1.8 V and on a typical die at 1.71 V, 25 C. Two branches add to
* the core in nd, and the larger one wins:
* - the top-up conducts once vdd passes xp4's Vsg plus nd's Vgs. It adds 1.2 to
*   2.7 uA from 1.71 to 1.89 V at 125 C and under 0.3 uA at -40 C, so hot the
*   output rises by about 1.8 %/% of supply.
* - the boost (xk, xt, xmx, xmxo) feeds nd with xk's copy of nd's current, 2.4/16
*   of it, less xt's copy of the top-up. While the top-up is the smaller, the
*   output is the core's current over 1 - 2.4/16, about 1.18 times it: the core
*   falls by about a fifth from 25 to 125 C, so the boost lifts a typical die at
*   1.71 V and 25 C by 15% for F, while hot, where the top-up wins, the output is
*   the core plus the top-up and the boost carries nothing.

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaoff a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff pm en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdoff nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 s4 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 2 mV at the top-up current

* THRESHOLD DIFFERENCE
xph a a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=14.65 l=2 m=5 ad=4.249 as=4.249 pd=29.88 ps=29.88 ; weak inversion, a stays above 0.44 V at ss, 1.71 V, -40 C
xpl nd a b b sky130_fd_pr__pfet_01v8_lvt w=1.8 l=2 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; strong inversion, so V1 falls as the current rises
xr1 vdd b vss sky130_fd_pr__res_high_po w=1.41 l=30.49 ; R1, sets the current

* SUPPLY TOP-UP
xp4 x4 x4 s4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its Vsg sets where the top-up starts
xr4 x4 nd vss sky130_fd_pr__res_high_po w=1.41 l=150 ; R4, sets the slope above the knee

* BOOST
* The loop through xk and xmxo has a gain of 2.4/16, so it settles and needs no
* start-up of its own. With en low, nd is at vss and s4 is off, so it is off.
xk mx nd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 2.4/16 of xnd: sets the boost, tuned so fast, 1.71 V, 125 C stays under 11 uA
xt mx x4 s4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xp4: takes the top-up back out of the boost
xmx mx mx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries the difference, off when the top-up is the larger
xmxo nd mx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xmx, into nd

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
