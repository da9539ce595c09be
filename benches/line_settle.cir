* line bench: bias settling after the largest fine code step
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

* LINE AND LATCH
* Gray c4 alone steps the fine code from 0 to 31 and back. The line input is
* held low so only the bias nodes move.
xfine 0 fout flck iref0 f0 f1 f2 f3 f4 vdd 0 fine_line
vld ld 0 {vsup}
vc4 c4 0 pwl(0 0 @STEP_UP@ 0 @STEP_UP_END@ {vsup} @STEP_DOWN@ {vsup} @STEP_DOWN_END@ 0)
xlatch 0 0 ld 0 0 0 0 c4 0 0 0 0 g3 g2 g1 g0 f4 f3 f2 f1 f0 vdd 0 code_latch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
