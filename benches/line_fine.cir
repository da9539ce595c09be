* line bench: fine steps of one fine line
.include @HEADER@
.include @NETLIST@
.include @PARTS@
.option method=trap

* BIAS
ven en 0 {vsup}
xbias en iref0 iref1 iref2 iref3 iref4 vdd 0 bias_ref
xl1 iref1 0 line_iref_load
xl2 iref2 0 line_iref_load
xl3 iref3 0 line_iref_load
xl4 iref4 0 line_iref_load

* LINE UNDER TEST
* Driven by a segment input stage, loaded by the next segment's input stage.
xpre din fin vdd 0 input_stage
xpre1 fin p1 vdd 0 coarse_buffer
xfine fin fout flck iref0 f0 f1 f2 f3 f4 vdd 0 fine_line
xnext fout n0 vdd 0 input_stage
xnext1 n0 n1 vdd 0 coarse_buffer

* CODE
.param b0=0 b1=0 b2=0 b3=0 b4=0
vf0 f0 0 {vsup*b0}
vf1 f1 0 {vsup*b1}
vf2 f2 0 {vsup*b2}
vf3 f3 0 {vsup*b3}
vf4 f4 0 {vsup*b4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
