.subckt coarse_buffer in out vdd vss
Xmn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98  ; lvt, 11% faster, less vdd slope
Xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  ; fan-out near the output inverter's, so rise and fall steps match at every corner
Xmn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  ; drives the next buffer and the tap mux
Xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends coarse_buffer

.subckt coarse_chain in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
* INPUT STAGE
xin in t0 vdd vss input_stage

* TAPS
xb1 t0 t1 vdd vss coarse_buffer
xb2 t1 t2 vdd vss coarse_buffer
xb3 t2 t3 vdd vss coarse_buffer
xb4 t3 t4 vdd vss coarse_buffer
xb5 t4 t5 vdd vss coarse_buffer
xb6 t5 t6 vdd vss coarse_buffer
xb7 t6 t7 vdd vss coarse_buffer
xb8 t7 t8 vdd vss coarse_buffer
xb9 t8 t9 vdd vss coarse_buffer
xb10 t9 t10 vdd vss coarse_buffer
xb11 t10 t11 vdd vss coarse_buffer
xb12 t11 t12 vdd vss coarse_buffer
xb13 t12 t13 vdd vss coarse_buffer
xb14 t13 t14 vdd vss coarse_buffer
xb15 t14 t15 vdd vss coarse_buffer

* DUMMY LOAD ON T15
Xmndum dum t15 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98  ; next buffer's input
Xmpdum dum t15 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* TAP WIRES
cw_t0 t0 0 1f  ; about 10 um to its mux leaf
cw_t1 t1 0 1f
cw_t2 t2 0 1f
cw_t3 t3 0 1f
cw_t4 t4 0 1f
cw_t5 t5 0 1f
cw_t6 t6 0 1f
cw_t7 t7 0 1f
cw_t8 t8 0 1f
cw_t9 t9 0 1f
cw_t10 t10 0 1f
cw_t11 t11 0 1f
cw_t12 t12 0 1f
cw_t13 t13 0 1f
cw_t14 t14 0 1f
cw_t15 t15 0 1f
.ends coarse_chain
