* line bench: chain, tap mux and fine line of one segment
.include @HEADER@
.include @NETLIST@
.include @PARTS@
.option method=trap klu

* PATH
* cedge slows the input edge for the edge sensitivity runs
.param cedge=0
cedge din 0 {cedge}
xchain din t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 grp1 grp2 grp3 vdd 0 coarse_chain
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ grp0 grp1 grp2 grp3 grpb0 grpb1 grpb2 grpb3 mout vdd 0 tap_mux
xfine mout out lck iref0 f0 f1 f2 f3 f4 vdd 0 fine_line
xnext out vdd 0 line_next

* TAP ENABLES
* Static one-hot levels in place of the code latch
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0 s9=0 s10=0 s11=0 s12=0 s13=0 s14=0 s15=0 g0=0 g1=0 g2=0 g3=0
vsel0 sel0 0 {vsup*s0}
vselb0 selb0 0 {vsup*(1-s0)}
vsel1 sel1 0 {vsup*s1}
vselb1 selb1 0 {vsup*(1-s1)}
vsel2 sel2 0 {vsup*s2}
vselb2 selb2 0 {vsup*(1-s2)}
vsel3 sel3 0 {vsup*s3}
vselb3 selb3 0 {vsup*(1-s3)}
vsel4 sel4 0 {vsup*s4}
vselb4 selb4 0 {vsup*(1-s4)}
vsel5 sel5 0 {vsup*s5}
vselb5 selb5 0 {vsup*(1-s5)}
vsel6 sel6 0 {vsup*s6}
vselb6 selb6 0 {vsup*(1-s6)}
vsel7 sel7 0 {vsup*s7}
vselb7 selb7 0 {vsup*(1-s7)}
vsel8 sel8 0 {vsup*s8}
vselb8 selb8 0 {vsup*(1-s8)}
vsel9 sel9 0 {vsup*s9}
vselb9 selb9 0 {vsup*(1-s9)}
vsel10 sel10 0 {vsup*s10}
vselb10 selb10 0 {vsup*(1-s10)}
vsel11 sel11 0 {vsup*s11}
vselb11 selb11 0 {vsup*(1-s11)}
vsel12 sel12 0 {vsup*s12}
vselb12 selb12 0 {vsup*(1-s12)}
vsel13 sel13 0 {vsup*s13}
vselb13 selb13 0 {vsup*(1-s13)}
vsel14 sel14 0 {vsup*s14}
vselb14 selb14 0 {vsup*(1-s14)}
vsel15 sel15 0 {vsup*s15}
vselb15 selb15 0 {vsup*(1-s15)}
vgrp0 grp0 0 {vsup*g0}
vgrpb0 grpb0 0 {vsup*(1-g0)}
vgrp1 grp1 0 {vsup*g1}
vgrpb1 grpb1 0 {vsup*(1-g1)}
vgrp2 grp2 0 {vsup*g2}
vgrpb2 grpb2 0 {vsup*(1-g2)}
vgrp3 grp3 0 {vsup*g3}
vgrpb3 grpb3 0 {vsup*(1-g3)}

* FINE CODE
.param b0=1 b1=1 b2=1 b3=1 b4=1
vf0 f0 0 {vsup*b0}
vf1 f1 0 {vsup*b1}
vf2 f2 0 {vsup*b2}
vf3 f3 0 {vsup*b3}
vf4 f4 0 {vsup*b4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
