* FLOP CELL
* Master-slave flop with its slave side open while slave = 1. Both feedback
* paths are clocked and cut by ld, so the ld pass gates write without a fight.
.subckt code_filter_flop d q mn ld ldn slave slaven vdd vss
* master latch
xmn1 d slaven m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 d slave m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 d ld m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 d ldn m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 mn m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 mn m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
xmn9 q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp9 q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp10 sp1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp11 sp2 ld sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp12 s slave sp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn12 s slaven sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn11 sn2 ldn sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn10 sn1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends code_filter_flop

* ENABLE FLOP CELL
* Rising-edge flop, sized up because en has less than half a period to
* reach the latch's clock gates. Its slave side is open while slave = 1.
.subckt code_filter_enflop d q slave slaven vdd vss
* master latch
xmn1 d slaven m vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp1 d slave m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 mn m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp2 mn m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp3 mp1 mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 m slaven mp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 m slave mn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 mn1 mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave latch
xmn5 mn slave s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp5 mn slaven s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn6 q s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp6 q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp7 sp1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8 s slave sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn8 s slaven sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn7 sn1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends code_filter_enflop

* XNOR CELL
* y = 1 when a = b, from both polarities of each input (AOI22)
.subckt code_filter_xnor a an b bn y vdd vss
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 n1 bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 y an n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 n2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2 p1 bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp3 y an p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp4 y b p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends code_filter_xnor

* NAND3 CELL
.subckt code_filter_nand3 a b c y vdd vss
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends code_filter_nand3

* NOR3 CELL
.subckt code_filter_nor3 a b c y vdd vss
xmp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp2 p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp3 y c p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends code_filter_nor3

* INVERTER CELL
.subckt code_filter_inv a y vdd vss
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends code_filter_inv

.subckt code_filter ck ld c8 c7 c6 c5 c4 c3 c2 c1 c0 q8 q7 q6 q5 q4 q3 q2 q1 q0 en vdd vss
* CLOCK PHASES
* 36 gates a phase, about 35 fF with the wire
xckin ck ckin vdd vss code_filter_inv
xmn1 ckp ckin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1 ckp ckin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn2 ckn ckp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2 ckn ckp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xldn ld ldn vdd vss code_filter_inv
cw_ck ck vss 1f $ 10 um
cw_ckn ckn vss 4f $ 40 um along the flops
cw_ckp ckp vss 4f $ 40 um along the flops

* SAMPLE FLOPS, FALLING EDGE
xq8 c8 q8 h8n ld ldn ckn ckp vdd vss code_filter_flop
xq7 c7 q7 h7n ld ldn ckn ckp vdd vss code_filter_flop
xq6 c6 q6 h6n ld ldn ckn ckp vdd vss code_filter_flop
xq5 c5 q5 h5n ld ldn ckn ckp vdd vss code_filter_flop
xq4 c4 q4 h4n ld ldn ckn ckp vdd vss code_filter_flop
xq3 c3 q3 h3n ld ldn ckn ckp vdd vss code_filter_flop
xq2 c2 q2 h2n ld ldn ckn ckp vdd vss code_filter_flop
xq1 c1 q1 h1n ld ldn ckn ckp vdd vss code_filter_flop
xq0 c0 q0 h0n ld ldn ckn ckp vdd vss code_filter_flop

* COMPARATOR
* The sample is compared at the master side of each flop, where it is held
* from the falling edge on, so the flop's clock to output is not in the
* half period left for the compare.
xh8 h8n h8 vdd vss code_filter_inv
xh7 h7n h7 vdd vss code_filter_inv
xh6 h6n h6 vdd vss code_filter_inv
xh5 h5n h5 vdd vss code_filter_inv
xh4 h4n h4 vdd vss code_filter_inv
xh3 h3n h3 vdd vss code_filter_inv
xh2 h2n h2 vdd vss code_filter_inv
xh1 h1n h1 vdd vss code_filter_inv
xh0 h0n h0 vdd vss code_filter_inv
xcn8 c8 cn8 vdd vss code_filter_inv
xcn7 c7 cn7 vdd vss code_filter_inv
xcn6 c6 cn6 vdd vss code_filter_inv
xcn5 c5 cn5 vdd vss code_filter_inv
xcn4 c4 cn4 vdd vss code_filter_inv
xcn3 c3 cn3 vdd vss code_filter_inv
xcn2 c2 cn2 vdd vss code_filter_inv
xcn1 c1 cn1 vdd vss code_filter_inv
xcn0 c0 cn0 vdd vss code_filter_inv
xe8 h8 h8n c8 cn8 e8 vdd vss code_filter_xnor
xe7 h7 h7n c7 cn7 e7 vdd vss code_filter_xnor
xe6 h6 h6n c6 cn6 e6 vdd vss code_filter_xnor
xe5 h5 h5n c5 cn5 e5 vdd vss code_filter_xnor
xe4 h4 h4n c4 cn4 e4 vdd vss code_filter_xnor
xe3 h3 h3n c3 cn3 e3 vdd vss code_filter_xnor
xe2 h2 h2n c2 cn2 e2 vdd vss code_filter_xnor
xe1 h1 h1n c1 cn1 e1 vdd vss code_filter_xnor
xe0 h0 h0n c0 cn0 e0 vdd vss code_filter_xnor
xa2 e8 e7 e6 a2 vdd vss code_filter_nand3
xa1 e5 e4 e3 a1 vdd vss code_filter_nand3
xa0 e2 e1 e0 a0 vdd vss code_filter_nand3
xmatch a2 a1 a0 match vdd vss code_filter_nor3

* ENABLE FLOP, RISING EDGE
xmn3 enckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ own light driver, four gates a phase
xmp3 enckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn4 enck enckn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp4 enck enckn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xen match en enck enckn vdd vss code_filter_enflop
cw_en en vss 3f $ 30 um to the latch
.ends code_filter
