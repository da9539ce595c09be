* FLOP CELL
* Master-slave flop with its slave side open while slave = 1. Both feedback
* paths are clocked and cut by ld, so the ld pass gates write without a fight.
* The master node and its complement go out to the compare.
.subckt code_filter_flop d q m mn ld ldn slave slaven vdd vss
* master latch
xmn1 d slaven m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 d slave m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 d ld m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 d ldn m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 mn m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave node and the compare
xmp3 mn m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp4 mp1 mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp5 mp2 ld mp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp6 m slaven mp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn6 m slave mn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5 mn2 ldn mn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 mn1 mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave latch
xmn7 mn slave qn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp7 mn slaven qn vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmn8 mn ld qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8 mn ldn qn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn9 q qn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch input, next flop, compare and 30 um
xmp9 q qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp10 sp1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp11 sp2 ld sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp12 qn slave sp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn12 qn slaven sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn11 sn2 ldn sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn10 sn1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends code_filter_flop

* PREVIOUS SAMPLE LATCH CELL
* Open while open = 1. It follows the sample flop's output during the high
* half, so from the falling edge on it holds the sample before the new one.
.subckt code_filter_platch d p pn open openn vdd vss
xmn1 d open p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 d openn p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 pn p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 pn p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp3 fp pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 p open fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 p openn fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 fn pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends code_filter_platch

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
* ckin leads the other two phases, so the previous sample latches and the enable
* latch close one stage before the sample flops' slaves open.
xmn0 ckin ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 6 fF on lck
xmp0 ckin ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmn1 ckp ckin vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 38 gates and ckn's driver
xmp1 ckp ckin vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xmn2 ckn ckp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 18 gates
xmp2 ckn ckp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.42 ps=7.42
xldn ld ldn vdd vss code_filter_inv
cw_ck ck vss 1f $ 10 um
cw_ckin ckin vss 4f $ 40 um along the latches
cw_ckn ckn vss 4f
cw_ckp ckp vss 5f

* SAMPLE FLOPS
* ld writes c straight through to q, so an sld load reaches the latch's inputs.
xq8 c8 q8 m8 mn8 ld ldn ckn ckp vdd vss code_filter_flop
xq7 c7 q7 m7 mn7 ld ldn ckn ckp vdd vss code_filter_flop
xq6 c6 q6 m6 mn6 ld ldn ckn ckp vdd vss code_filter_flop
xq5 c5 q5 m5 mn5 ld ldn ckn ckp vdd vss code_filter_flop
xq4 c4 q4 m4 mn4 ld ldn ckn ckp vdd vss code_filter_flop
xq3 c3 q3 m3 mn3 ld ldn ckn ckp vdd vss code_filter_flop
xq2 c2 q2 m2 mn2 ld ldn ckn ckp vdd vss code_filter_flop
xq1 c1 q1 m1 mn1 ld ldn ckn ckp vdd vss code_filter_flop
xq0 c0 q0 m0 mn0 ld ldn ckn ckp vdd vss code_filter_flop

* PREVIOUS SAMPLE LATCHES
xp8 q8 p8 pn8 ckp ckin vdd vss code_filter_platch
xp7 q7 p7 pn7 ckp ckin vdd vss code_filter_platch
xp6 q6 p6 pn6 ckp ckin vdd vss code_filter_platch
xp5 q5 p5 pn5 ckp ckin vdd vss code_filter_platch
xp4 q4 p4 pn4 ckp ckin vdd vss code_filter_platch
xp3 q3 p3 pn3 ckp ckin vdd vss code_filter_platch
xp2 q2 p2 pn2 ckp ckin vdd vss code_filter_platch
xp1 q1 p1 pn1 ckp ckin vdd vss code_filter_platch
xp0 q0 p0 pn0 ckp ckin vdd vss code_filter_platch

* COMPARATOR
* While ck is low the sample masters hold the new sample and the latches the one
* before it, so match is settled early in the low half. While ck is high the
* masters follow c and match means nothing.
xe8 m8 mn8 p8 pn8 e8 vdd vss code_filter_xnor
xe7 m7 mn7 p7 pn7 e7 vdd vss code_filter_xnor
xe6 m6 mn6 p6 pn6 e6 vdd vss code_filter_xnor
xe5 m5 mn5 p5 pn5 e5 vdd vss code_filter_xnor
xe4 m4 mn4 p4 pn4 e4 vdd vss code_filter_xnor
xe3 m3 mn3 p3 pn3 e3 vdd vss code_filter_xnor
xe2 m2 mn2 p2 pn2 e2 vdd vss code_filter_xnor
xe1 m1 mn1 p1 pn1 e1 vdd vss code_filter_xnor
xe0 m0 mn0 p0 pn0 e0 vdd vss code_filter_xnor
xa2 e8 e7 e6 a2 vdd vss code_filter_nand3
xa1 e5 e4 e3 a1 vdd vss code_filter_nand3
xa0 e2 e1 e0 a0 vdd vss code_filter_nand3
xmatch a2 a1 a0 match vdd vss code_filter_nor3

* ENABLE LATCH
* Open while ck is low and closed by ckin at the rising edge, one stage before
* the masters open again. en is then steady through the latch's capture, and it
* only moves in the low half, where the latch's clock gate ignores it. The
* latch node itself is en, to save an inverter in the low half.
xmn3 match ckin en vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock gate and 30 um
xmp3 match ckp en vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn4 enn en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 enn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp5 hp enn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp6 en ckin hp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn6 en ckp hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5 hn enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_en en vss 3f $ 30 um to the latch
.ends code_filter
