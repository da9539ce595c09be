.subckt bias_ref en iref0 iref1 iref2 iref3 iref4 vdd vss
* The output is I = 2*I0 - Isub, with I0 = Vgs(xm1)/R1 nearly flat in supply and
* Isub = (vdd - Vgs(xm7))/R2. The R1/R2 ratio sets dI/I = -2.6 per dV/V at
* 1.8 V, typical, so the starved stages slow down with supply and offset part of
* the -1.5 %/% of the CMOS delay in a segment. A stronger coefficient would cost
* too much fine range at 1.71 V with low resistors.

* CORE
xm1 na nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Vgs about 0.74 V at 11 uA
xm2 pg na nb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low Vt for headroom at 1.71 V
xr1 nb vss vss sky130_fd_pr__res_high_po w=0.69 l=94 ; R1
xm3 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; long for supply rejection
xm4 na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* START-UP
* A weak pull-down on pg injects a few uA until R1 carries current. It is
* released once nb rises above the threshold of xs2.
xs1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2 st nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 pg st sx vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4 sx en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs5 pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; off: core
xs6 po en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; off: outputs

* SUPPLY-PROPORTIONAL CURRENT
xr2 vdd x vss sky130_fd_pr__res_high_po w=0.69 l=101 ; R2
xs7 x en xd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off: R2
xm7 xd xd vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; large, the difference amplifies its mismatch
xm8 sum xd vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DIFFERENCE
xm5 sum pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 2*I0
xm9 sum sum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 po sum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUTS
* Low Vt keeps the mirror saturated into a fine_line input at 1.71 V.
xm11 po po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long, lvt pfet mismatch is large
xo0 iref0 po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo1 iref1 po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo2 iref2 po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo3 iref3 po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo4 iref4 po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bias_ref
