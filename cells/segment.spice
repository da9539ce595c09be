.subckt segment in out lck iref c8 c7 c6 c5 c4 c3 c2 c1 c0 en ld vdd vss
* COARSE CHAIN AND TAP MUX
xchain in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss coarse_chain
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 g3 g2 g1 g0 tap vdd vss tap_mux

* FINE LINE
xfine tap out lck iref f0 f1 f2 f3 f4 vdd vss fine_line

* CODE LATCH
* Clocked from the fine line's own latch buffer, so it loads on the output's falling edge.
xlatch lck en ld c8 c7 c6 c5 c4 c3 c2 c1 c0 g3 g2 g1 g0 f4 f3 f2 f1 f0 vdd vss code_latch
.ends segment
