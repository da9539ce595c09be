.subckt segment in out lck iref c8 c7 c6 c5 c4 c3 c2 c1 c0 en ld vdd vss
* COARSE CHAIN AND TAP MUX
xchain in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 grp1 grp2 grp3 vdd vss coarse_chain
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ grp0 grp1 grp2 grp3 grpb0 grpb1 grpb2 grpb3 tap vdd vss tap_mux

* FINE LINE
xfine tap out lck iref f0 f1 f2 f3 f4 vdd vss fine_line

* CODE LATCH
* Clocked from the fine line's latch buffer. It takes the Gray code on the rising
* edge of lck and moves the tap enables only after its falling edge.
xlatch lck en ld c8 c7 c6 c5 c4 c3 c2 c1 c0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ grp0 grp1 grp2 grp3 grpb0 grpb1 grpb2 grpb3 f4 f3 f2 f1 f0 vdd vss code_latch
.ends segment
