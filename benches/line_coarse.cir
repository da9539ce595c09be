* line bench: coarse steps of the chain and tap mux
.include @HEADER@
.include @NETLIST@
.include @PARTS@
.option method=trap

* BIAS
ven en 0 {vsup}
xbias en iref0 iref1 iref2 iref3 iref4 vdd 0 bias_ref
xl1 iref1 0 line_iref_load
xl2 iref2 0 line_iref_load
xl3 iref3 0 line_iref_load
xl4 iref4 0 line_iref_load

* CHAIN AND MUX
* cedge slows the input edge for the edge sensitivity run
.param cedge=0
cedge din 0 {cedge}
xchain din t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 coarse_chain
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 g3 g2 g1 g0 mout vdd 0 tap_mux
xfine mout fout flck iref0 vdd vdd vdd vdd vdd vdd 0 fine_line

* SELECTS
* Gray levels straight on the mux's own select drivers, fine code 31
.param c8v=0 c7v=0 c6v=0 c5v=0
vg3 g3 0 {vsup*c8v}
vg2 g2 0 {vsup*c7v}
vg1 g1 0 {vsup*c6v}
vg0 g0 0 {vsup*c5v}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
