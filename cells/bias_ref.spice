.subckt bias_ref en iref0 iref1 iref2 iref3 iref4 vdd vss
* The output is I = Vx/R1 - (vdd - Vx)/R2 - Ib, the current that xp must add at nb.
* Vx = Vgs(xa1) + Vgs(xmp1) - Vgs(xm1) + V(ra). xm1 runs at a higher current density
* than the stack, so its gate voltage rises faster with the current and Vx falls as the
* resistors fall. Through the gain of the subtraction this takes the spread of I from
* low to high resistors at slow to 1.10, against 1.28 for plain 1/R. V(ra) is PTAT and
* offsets the fall of the thresholds with temperature. R2/R1 sets -2.4 %/% of supply at 1.8 V.

* ENABLE
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpqoff pq en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnaoff na en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr2 rt enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.2% of R2

* PTAT CURRENT AND REFERENCE STACK
xpq pq pq vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=2.8 ad=6.554 as=6.554 pd=45.78 ps=45.78 ; Ip about 10 uA
xpr nr pq vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=2.8 ad=6.554 as=6.554 pd=45.78 ps=45.78
xa1 nr nr g1 vss sky130_fd_pr__nfet_01v8_lvt w=22.6 l=2.8 ad=6.554 as=6.554 pd=45.78 ps=45.78 ; stacked on the PTAT diode, keeps nr under 1.4 V
xmp1 g1 g1 ra vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1.4 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; weak inversion
xmp2 pq g1 sp vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1.4 m=8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xrb sp ra vss sky130_fd_pr__res_high_po w=1.41 l=34.5 ; Ip = dVgs/Rb
xra ra vss vss sky130_fd_pr__res_high_po w=1.41 l=50 ; carries 2 Ip, the PTAT part of Vx

* REGULATOR
xpb na pq vdd vdd sky130_fd_pr__pfet_01v8 w=22.6 l=2.8 ad=6.554 as=6.554 pd=45.78 ps=45.78 ; Ib = Ip
xm1 na nr nb vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=7.3 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; strong inversion, so Vx falls as the resistors fall
xp nb na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide for headroom of xm1 at 1.71 V
xr1 nb vss vss sky130_fd_pr__res_high_po w=1.41 l=54.6 ; R1, holds the slow current with xm1
xr2 rt nb vss sky130_fd_pr__res_high_po w=1.41 l=223 ; R2

* START-UP
* st is high until g1 rises. It pulls pq down to start the PTAT loop and lifts nr
* through a follower to about 1 V, below its final value, so the stack does not
* overshoot. Both are released before the loop settles.
xsu st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd st g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdoff st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi pq st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn vdd st nr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Once the reference is up, na is pulled down until a 1/16 replica of the output
* carries more than Ip/20, which is 65 to 90% of the final current over the corners.
* Without it na slews on the few uA that xm1 has to spare. The kick fires once per
* start: xkarm arms it while st is high, and xkl holds kd high once it has risen.
* Hot and fast with low resistors the output settles below the threshold, and a
* kick that re-armed there oscillated.
xkr kd na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xks kd g1 ra vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xkip kb kd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkin kb kd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkl kd kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkarm kd st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; armed until the reference is up
xk na kb kx vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2 kx g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; no kick before the reference is up

* OUTPUTS
xo0 iref0 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as xp
xo1 iref1 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2 iref2 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3 iref3 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo4 iref4 na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bias_ref
