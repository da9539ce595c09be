.subckt coarse_buffer in out foot en vdd vss
Xmn1 mid in foot vss sky130_fd_pr__nfet_01v8_lvt w=1.78 l=0.15 ad=0.5162 as=0.5162 pd=4.14 ps=4.14  ; lvt, 11% faster, less vdd slope; 1.78 um makes up for the footer
Xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  ; fan-out near the output inverter's, so rise and fall steps match at every corner
Xmhold mid en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds mid high while the footer is off, so out stays low
Xmn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  ; drives the next buffer and the tap mux
Xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends coarse_buffer

.subckt coarse_footer foot en vss
Xmf foot en vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends coarse_footer

.subckt coarse_chain in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 grp1 grp2 grp3 vdd vss
* INPUT STAGE
xin in t0 vdd vss input_stage

* TAPS
* Buffers 5, 9 and 13 hold the chain behind them low while their group is off.
* Each sits one buffer past its group's first tap, so the buffer that drives a
* newly selected tap never waits for an enable, and a late enable only changes
* that tap's load for one edge.
xb1 t0 t1 odd vdd vdd vss coarse_buffer
xb2 t1 t2 even vdd vdd vss coarse_buffer
xb3 t2 t3 odd vdd vdd vss coarse_buffer
xb4 t3 t4 even vdd vdd vss coarse_buffer
xb5 t4 t5 foot1 en1 vdd vss coarse_buffer
xb6 t5 t6 even vdd vdd vss coarse_buffer
xb7 t6 t7 odd vdd vdd vss coarse_buffer
xb8 t7 t8 even vdd vdd vss coarse_buffer
xb9 t8 t9 foot2 en2 vdd vss coarse_buffer
xb10 t9 t10 even vdd vdd vss coarse_buffer
xb11 t10 t11 odd vdd vdd vss coarse_buffer
xb12 t11 t12 even vdd vdd vss coarse_buffer
xb13 t12 t13 foot3 en3 vdd vss coarse_buffer
xb14 t13 t14 even vdd vdd vss coarse_buffer
xb15 t14 t15 odd vdd vdd vss coarse_buffer

* FOOTERS
* The other buffers pull down through footers tied on, so every buffer has the
* same stack. Odd and even buffers use separate ones, because a selected tap is
* still rising when the next buffer pulls on the footer.
xodd odd vdd vss coarse_footer
xeven even vdd vss coarse_footer
xf1 foot1 en1 vss coarse_footer
xf2 foot2 en2 vss coarse_footer
xf3 foot3 en3 vss coarse_footer

* DUMMY LOAD ON T15
Xmndum dum t15 even vss sky130_fd_pr__nfet_01v8_lvt w=1.78 l=0.15 ad=0.5162 as=0.5162 pd=4.14 ps=4.14  ; next buffer's first inverter
Xmpdum dum t15 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xmhdum dum vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLES
* No enable change makes an edge on a selected tap. A held buffer's input is
* either held low behind the buffer before it or at most four taps past the old
* tap, and that tap has fallen before the hold latches open, because the mux,
* fine line and latch clock take longer than four coarse steps.
* Each enable is an OR of its group and the enable above it, taken from the
* grp side of the latches, so grp0, which moves last on a carry into group 1,
* carries no extra load.
Xme3an enb3 grp3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  ; group 3
Xme3ap enb3 grp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xme3bn en3 enb3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; a footer, a hold gate and the next OR
Xme3bp en3 enb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

Xme2an1 enb2 grp2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  ; group 2 up
Xme2an2 enb2 en3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme2ap1 p2 grp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xme2ap2 enb2 en3 p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xme2bn en2 enb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xme2bp en2 enb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

Xme1an1 enb1 grp1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  ; group 1 up
Xme1an2 enb1 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1ap1 p1 grp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xme1ap2 enb1 en2 p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xme1bn en1 enb1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xme1bp en1 enb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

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

* RAIL AND ENABLE WIRES
cw_odd odd 0 8f  ; about 80 um along the chain
cw_even even 0 8f
cw_foot1 foot1 0 0.5f  ; about 5 um
cw_foot2 foot2 0 0.5f
cw_foot3 foot3 0 0.5f
cw_en1 en1 0 3f  ; about 30 um from the driver to the footer and hold gate
cw_en2 en2 0 3f
cw_en3 en3 0 3f
cw_grp1 grp1 0 1f  ; about 10 um from the mux group gates to the enable gates
cw_grp2 grp2 0 1f
cw_grp3 grp3 0 1f
.ends coarse_chain
