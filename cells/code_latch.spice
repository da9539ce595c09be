* FLOP CELL
* Master-slave flop with its slave side open while slave = 1. Both feedback
* paths are clocked and cut by ld, so the ld pass gates write without a fight.
.subckt code_latch_flop d q ld ldn slave slaven vdd vss
* master latch
xmn1 d slaven m vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets the setup time
xmp1 d slave m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 d ld m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 d ldn m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 mn m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ writes the slave through a pass gate
xmp3 mn m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp4 mp1 mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp5 mp2 ld mp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp6 m slaven mp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn6 m slave mn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5 mn2 ldn mn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 mn1 mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave latch
xmn7 mn slave s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp7 mn slaven s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn8 mn ld s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8 mn ldn s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn9 q s vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four select inverters, about 17 fF
xmp9 q s vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp10 sp1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp11 sp2 ld sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp12 s slave sp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn12 s slaven sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn11 sn2 ldn sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn10 sn1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends code_latch_flop

* XOR CELL
* y = a xor b from both polarities of each input (AOI22)
.subckt code_latch_xor a an b bn y vdd vss
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacks of two, three levels deep
xmn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmn3 y an n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmn4 n2 bn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp3 y an p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp4 y bn p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends code_latch_xor

* INVERTER CELL
.subckt code_latch_inv a y vdd vss
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends code_latch_inv

.subckt code_latch ck en ld c8 c7 c6 c5 c4 c3 c2 c1 c0 g3 g2 g1 g0 f4 f3 f2 f1 f0 vdd vss
* CLOCK GATES
* slave = ck' & en in the first stage of each driver. en only changes while
* ck is high, where the NOR output is held low, so gating never makes a
* short pulse. The en devices are static in the master segments and sized
* so they hardly slow the clock.
xenn en enn vdd vss code_latch_inv
xldn ld ldn vdd vss code_latch_inv
xmp1 pc enn vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmp2 slavec ck pc vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 16 gates and the next stage, about 25 fF
xmn1 slavec ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn2 slavec enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 pf enn vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 slavef ck pf vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 gates and the next stage
xmn3 slavef ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 slavef enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLOCK DRIVERS
* The coarse flops get their own driver, so the tap select moves soon
* after the falling edge. The fine flops are on a second one.
xmn5 slavenc slavec vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp5 slavenc slavec vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6 slavenf slavef vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp6 slavenf slavef vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ck ck vss 1f $ 10 um
cw_slavec slavec vss 2f $ 20 um
cw_slavenc slavenc vss 2f $ 20 um
cw_slavef slavef vss 3f $ 30 um
cw_slavenf slavenf vss 3f $ 30 um

* COARSE FLOPS
xg3 c8 g3 ld ldn slavec slavenc vdd vss code_latch_flop
xg2 c7 g2 ld ldn slavec slavenc vdd vss code_latch_flop
xg1 c6 g1 ld ldn slavec slavenc vdd vss code_latch_flop
xg0 c5 g0 ld ldn slavec slavenc vdd vss code_latch_flop

* FINE FLOPS
xb4 c4 f4 ld ldn slavef slavenf vdd vss code_latch_flop
xb3 c3 b3 ld ldn slavef slavenf vdd vss code_latch_flop
xb2 c2 b2 ld ldn slavef slavenf vdd vss code_latch_flop
xb1 c1 b1 ld ldn slavef slavenf vdd vss code_latch_flop
xb0 c0 b0 ld ldn slavef slavenf vdd vss code_latch_flop

* GRAY TO BINARY
* Parallel prefix, three gates deep. Both polarities of the shared terms
* come from twin gates with swapped inputs.
xi4 f4 b4n vdd vss code_latch_inv
xi3 b3 b3n vdd vss code_latch_inv
xi2 b2 b2n vdd vss code_latch_inv
xi1 b1 b1n vdd vss code_latch_inv
xi0 b0 b0n vdd vss code_latch_inv
xf3 f4 b4n b3 b3n f3 vdd vss code_latch_xor
xf3n f4 b4n b3n b3 f3n vdd vss code_latch_xor
xx21 b2 b2n b1 b1n x21 vdd vss code_latch_xor
xx21n b2 b2n b1n b1 x21n vdd vss code_latch_xor
xx210 x21 x21n b0 b0n x210 vdd vss code_latch_xor
xx210n x21 x21n b0n b0 x210n vdd vss code_latch_xor
xf2 f3 f3n b2 b2n f2 vdd vss code_latch_xor
xf1 f3 f3n x21 x21n f1 vdd vss code_latch_xor
xf0 f3 f3n x210 x210n f0 vdd vss code_latch_xor
.ends code_latch
