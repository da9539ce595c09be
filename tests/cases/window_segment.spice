.subckt segment in out lck iref c8 c7 c6 c5 c4 c3 c2 c1 c0 en ld vdd vss
xchain in a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 g1 g2 g3 vdd vss coarse_chain
xmux a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3 tap vdd vss tap_mux
xfine tap out lck iref d0 d1 d2 d3 d4 vdd vss fine_line
xlatch lck en ld c8 c7 c6 c5 c4 c3 c2 c1 c0
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ g0 g1 g2 g3 gb0 gb1 gb2 gb3 d4 d3 d2 d1 d0 vdd vss code_latch
.ends segment
