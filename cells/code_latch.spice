* LOGIC CELLS
.subckt code_latch_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends code_latch_inv

.subckt code_latch_nand2 a b y vdd vss wn=0.84 wp=0.84
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends code_latch_nand2

.subckt code_latch_nor2 a b y vdd vss wn=0.42 wp=1.26
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp2 y b p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends code_latch_nor2

* Minimum devices, it only has to settle within the half period
.subckt code_latch_nand4 a b c d y vdd vss
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 n2 c n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 n3 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends code_latch_nand4

* CAPTURE FLOP
* Two static latches with clocked feedback: the first is open while a is low,
* the second while b is high, and both are open during ld. q is d, and qb is
* buffered off q so the decode never loads the storage node.
.subckt code_latch_flop d q qb a an b bn vdd vss
xmt1n d an m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1p d a m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmf1p1 mf1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf1p2 m an mf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf1n2 m a mf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf1n1 mf2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmt2n mb b s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2p mb bn s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2n q s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two predecode gates
xmi2p q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmf2p1 sf1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2p2 s b sf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2n2 s bn sf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2n1 sf2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmi3p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends code_latch_flop

* HOLD LATCH
* Open while hold is low. s follows d and q is its complement, and each drives
* one gate of the mux, so the latch is its own output driver and d must be
* strong enough to charge s through the pass gate.
.subckt code_latch_hold d s q hold holdb vdd vss wt=1.5 wn=0.84 wp=1.68
xmtn d holdb s vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xmtp d hold s vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xmin q s vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmip q s vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmfp1 f1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfp2 s holdb f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfn2 s hold f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfn1 f2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends code_latch_hold

* XOR STAGE
* y = sel xor d from two pass gates, restored by two inverters
.subckt code_latch_xor sel selb d db y yb vdd vss
xmt1n d selb x vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmt1p d sel x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmt2n db sel x vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmt2p db selb x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmibn yb x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a fine latch or three pass gates
xmibp yb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmiyn y yb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmiyp y yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends code_latch_xor

.subckt code_latch ck en ld c8 c7 c6 c5 c4 c3 c2 c1 c0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 grp0 grp1 grp2 grp3 grpb0 grpb1 grpb2 grpb3 f4 f3 f2 f1 f0 vdd vss
* CAPTURE CLOCKS
* en gates ck in a NAND, so a change of en while ck is low (the slave's filter
* moves it just after the falling edge) makes no clock pulse.
xldb ld ldb vdd vss code_latch_inv
xcke ck en cken vdd vss code_latch_nand2 wn=1.68 wp=1.68
xa cken ld a vdd vss code_latch_nor2 wn=0.84 wp=3 $ nine flops and wire, about 16 fF
xan a an vdd vss code_latch_inv wn=0.84 wp=1.68
xb cken ldb b vdd vss code_latch_nand2 wn=2 wp=2
xbn b bn vdd vss code_latch_inv wn=1 wp=2
cw_a a vss 3f $ 30 um along the flop row
cw_an an vss 3f
cw_b b vss 3f
cw_bn bn vss 3f

* HOLD CLOCKS
* The hold latches are open while ck is low, and also while ld is high or no
* tap has both its leaf and its group on. A set that powers up empty with ck
* stopped high would otherwise leave the mux without a tap for good.
xleaf0 selb0 selb1 selb2 selb3 leaf0 vdd vss code_latch_nand4
xleaf1 selb4 selb5 selb6 selb7 leaf1 vdd vss code_latch_nand4
xleaf2 selb8 selb9 selb10 selb11 leaf2 vdd vss code_latch_nand4
xleaf3 selb12 selb13 selb14 selb15 leaf3 vdd vss code_latch_nand4
xpath0 grp0 leaf0 pathb0 vdd vss code_latch_nand2 wn=0.42 wp=0.42
xpath1 grp1 leaf1 pathb1 vdd vss code_latch_nand2 wn=0.42 wp=0.42
xpath2 grp2 leaf2 pathb2 vdd vss code_latch_nand2 wn=0.42 wp=0.42
xpath3 grp3 leaf3 pathb3 vdd vss code_latch_nand2 wn=0.42 wp=0.42
xpath pathb0 pathb1 pathb2 pathb3 path vdd vss code_latch_nand4
xbad path ldb bad vdd vss code_latch_nand2 wn=0.42 wp=0.42
xok bad ok vdd vss code_latch_inv

* holdb opens the pass nfets one gate after ck falls. It is most of the lck load.
xholdb ck ok holdb vdd vss code_latch_nand2 wn=4 wp=7 $ 25 pass nfets, 25 feedback pfets and wire, about 45 fF
xckb ck ckb vdd vss code_latch_inv wn=1.5 wp=3
xhold ckb bad hold vdd vss code_latch_nor2 wn=4 wp=6
cw_holdb holdb vss 5f $ 50 um along the latch row
cw_hold hold vss 5f

* CAPTURE FLOPS
xcg3 c8 cg3 cg3b a an b bn vdd vss code_latch_flop
xcg2 c7 cg2 cg2b a an b bn vdd vss code_latch_flop
xcg1 c6 cg1 cg1b a an b bn vdd vss code_latch_flop
xcg0 c5 cg0 cg0b a an b bn vdd vss code_latch_flop
xfg4 c4 fg4 fg4b a an b bn vdd vss code_latch_flop
xfg3 c3 fg3 fg3b a an b bn vdd vss code_latch_flop
xfg2 c2 fg2 fg2b a an b bn vdd vss code_latch_flop
xfg1 c1 fg1 fg1b a an b bn vdd vss code_latch_flop
xfg0 c0 fg0 fg0b a an b bn vdd vss code_latch_flop

* GROUP PREDECODE
* Group j is the Gray code of j on cg3 cg2.
xgroupb0 cg3b cg2b groupb0 vdd vss code_latch_nand2 wn=0.84 wp=0.84 $ a group latch and the inverter
xgroupb1 cg3b cg2 groupb1 vdd vss code_latch_nand2 wn=0.84 wp=0.84
xgroupb2 cg3 cg2 groupb2 vdd vss code_latch_nand2 wn=0.84 wp=0.84
xgroupb3 cg3 cg2b groupb3 vdd vss code_latch_nand2 wn=0.84 wp=0.84
xgroup0 groupb0 group0 vdd vss code_latch_inv wn=1.5 wp=3 $ four leaf gates
xgroup1 groupb1 group1 vdd vss code_latch_inv wn=1.5 wp=3
xgroup2 groupb2 group2 vdd vss code_latch_inv wn=1.5 wp=3
xgroup3 groupb3 group3 vdd vss code_latch_inv wn=1.5 wp=3

* LEAF PREDECODE
* Leaf pattern p is the value of cg1 cg0.
xpatternb0 cg1b cg0b patternb0 vdd vss code_latch_nand2 wn=0.84 wp=0.84
xpatternb1 cg1b cg0 patternb1 vdd vss code_latch_nand2 wn=0.84 wp=0.84
xpatternb2 cg1 cg0b patternb2 vdd vss code_latch_nand2 wn=0.84 wp=0.84
xpatternb3 cg1 cg0 patternb3 vdd vss code_latch_nand2 wn=0.84 wp=0.84
xpattern0 patternb0 pattern0 vdd vss code_latch_inv wn=1.5 wp=3
xpattern1 patternb1 pattern1 vdd vss code_latch_inv wn=1.5 wp=3
xpattern2 patternb2 pattern2 vdd vss code_latch_inv wn=1.5 wp=3
xpattern3 patternb3 pattern3 vdd vss code_latch_inv wn=1.5 wp=3

* LEAF DECODE
* Tap k is in group k/4 with leaf pattern gray(k) mod 4. The gates are wide
* because they charge the hold latch outputs through its pass gate.
xleafb0 group0 pattern0 leafb0 vdd vss code_latch_nand2 wn=3 wp=3
xleafb1 group0 pattern1 leafb1 vdd vss code_latch_nand2 wn=3 wp=3
xleafb2 group0 pattern3 leafb2 vdd vss code_latch_nand2 wn=3 wp=3
xleafb3 group0 pattern2 leafb3 vdd vss code_latch_nand2 wn=3 wp=3
xleafb4 group1 pattern2 leafb4 vdd vss code_latch_nand2 wn=3 wp=3
xleafb5 group1 pattern3 leafb5 vdd vss code_latch_nand2 wn=3 wp=3
xleafb6 group1 pattern1 leafb6 vdd vss code_latch_nand2 wn=3 wp=3
xleafb7 group1 pattern0 leafb7 vdd vss code_latch_nand2 wn=3 wp=3
xleafb8 group2 pattern0 leafb8 vdd vss code_latch_nand2 wn=3 wp=3
xleafb9 group2 pattern1 leafb9 vdd vss code_latch_nand2 wn=3 wp=3
xleafb10 group2 pattern3 leafb10 vdd vss code_latch_nand2 wn=3 wp=3
xleafb11 group2 pattern2 leafb11 vdd vss code_latch_nand2 wn=3 wp=3
xleafb12 group3 pattern2 leafb12 vdd vss code_latch_nand2 wn=3 wp=3
xleafb13 group3 pattern3 leafb13 vdd vss code_latch_nand2 wn=3 wp=3
xleafb14 group3 pattern1 leafb14 vdd vss code_latch_nand2 wn=3 wp=3
xleafb15 group3 pattern0 leafb15 vdd vss code_latch_nand2 wn=3 wp=3

* GRAY TO BINARY
* Parallel prefix of pass-gate XORs, three stages deep for b0
xx3 fg4 fg4b fg3 fg3b b3 b3b vdd vss code_latch_xor
xx21 fg2 fg2b fg1 fg1b x21 x21b vdd vss code_latch_xor
xx210 x21 x21b fg0 fg0b x210 x210b vdd vss code_latch_xor
xx2 b3 b3b fg2 fg2b b2 b2b vdd vss code_latch_xor
xx1 b3 b3b x21 x21b b1 b1b vdd vss code_latch_xor
xx0 b3 b3b x210 x210b b0 b0b vdd vss code_latch_xor

* LEAF LATCHES
xhleaf0 leafb0 selb0 sel0 hold holdb vdd vss code_latch_hold
xhleaf1 leafb1 selb1 sel1 hold holdb vdd vss code_latch_hold
xhleaf2 leafb2 selb2 sel2 hold holdb vdd vss code_latch_hold
xhleaf3 leafb3 selb3 sel3 hold holdb vdd vss code_latch_hold
xhleaf4 leafb4 selb4 sel4 hold holdb vdd vss code_latch_hold
xhleaf5 leafb5 selb5 sel5 hold holdb vdd vss code_latch_hold
xhleaf6 leafb6 selb6 sel6 hold holdb vdd vss code_latch_hold
xhleaf7 leafb7 selb7 sel7 hold holdb vdd vss code_latch_hold
xhleaf8 leafb8 selb8 sel8 hold holdb vdd vss code_latch_hold
xhleaf9 leafb9 selb9 sel9 hold holdb vdd vss code_latch_hold
xhleaf10 leafb10 selb10 sel10 hold holdb vdd vss code_latch_hold
xhleaf11 leafb11 selb11 sel11 hold holdb vdd vss code_latch_hold
xhleaf12 leafb12 selb12 sel12 hold holdb vdd vss code_latch_hold
xhleaf13 leafb13 selb13 sel13 hold holdb vdd vss code_latch_hold
xhleaf14 leafb14 selb14 sel14 hold holdb vdd vss code_latch_hold
xhleaf15 leafb15 selb15 sel15 hold holdb vdd vss code_latch_hold

* GROUP LATCHES
xhgroup0 groupb0 grpb0 grp0 hold holdb vdd vss code_latch_hold
xhgroup1 groupb1 grpb1 grp1 hold holdb vdd vss code_latch_hold
xhgroup2 groupb2 grpb2 grp2 hold holdb vdd vss code_latch_hold
xhgroup3 groupb3 grpb3 grp3 hold holdb vdd vss code_latch_hold

* FINE LATCHES
xhfine4 fg4b fine4b f4 hold holdb vdd vss code_latch_hold wt=0.64 wn=0.64 wp=1.26 $ one DAC switch driver and 30 um
xhfine3 b3b fine3b f3 hold holdb vdd vss code_latch_hold wt=0.64 wn=0.64 wp=1.26
xhfine2 b2b fine2b f2 hold holdb vdd vss code_latch_hold wt=0.64 wn=0.64 wp=1.26
xhfine1 b1b fine1b f1 hold holdb vdd vss code_latch_hold wt=0.64 wn=0.64 wp=1.26
xhfine0 b0b fine0b f0 hold holdb vdd vss code_latch_hold wt=0.64 wn=0.64 wp=1.26

* WIRES
cw_sel0 sel0 vss 2f $ 20 um to the leaf
cw_sel1 sel1 vss 2f
cw_sel2 sel2 vss 2f
cw_sel3 sel3 vss 2f
cw_sel4 sel4 vss 2f
cw_sel5 sel5 vss 2f
cw_sel6 sel6 vss 2f
cw_sel7 sel7 vss 2f
cw_sel8 sel8 vss 2f
cw_sel9 sel9 vss 2f
cw_sel10 sel10 vss 2f
cw_sel11 sel11 vss 2f
cw_sel12 sel12 vss 2f
cw_sel13 sel13 vss 2f
cw_sel14 sel14 vss 2f
cw_sel15 sel15 vss 2f
cw_selb0 selb0 vss 2f
cw_selb1 selb1 vss 2f
cw_selb2 selb2 vss 2f
cw_selb3 selb3 vss 2f
cw_selb4 selb4 vss 2f
cw_selb5 selb5 vss 2f
cw_selb6 selb6 vss 2f
cw_selb7 selb7 vss 2f
cw_selb8 selb8 vss 2f
cw_selb9 selb9 vss 2f
cw_selb10 selb10 vss 2f
cw_selb11 selb11 vss 2f
cw_selb12 selb12 vss 2f
cw_selb13 selb13 vss 2f
cw_selb14 selb14 vss 2f
cw_selb15 selb15 vss 2f
cw_grp0 grp0 vss 2f
cw_grp1 grp1 vss 2f
cw_grp2 grp2 vss 2f
cw_grp3 grp3 vss 2f
cw_grpb0 grpb0 vss 2f
cw_grpb1 grpb1 vss 2f
cw_grpb2 grpb2 vss 2f
cw_grpb3 grpb3 vss 2f
cw_f0 f0 vss 3f
cw_f1 f1 vss 3f
cw_f2 f2 vss 3f
cw_f3 f3 vss 3f
cw_f4 f4 vss 3f
.ends code_latch
