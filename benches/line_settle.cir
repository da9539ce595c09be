* line bench: bias settling after the largest fine code step
.include @HEADER@
.include @NETLIST@
.include @PARTS@
.option method=trap klu

* LINE
* The line input is held low so only the bias nodes move.
xfine 0 out lck iref0 f0 f1 f2 f3 f4 vdd 0 fine_line
xnext out vdd 0 line_next

* CODE STEP
* Every fine bit steps together, from 0 to 31 and back, with a 30 ps edge.
vf0 f0 0 pwl(0 0 @STEP_UP@ 0 @STEP_UP_END@ {vsup} @STEP_DOWN@ {vsup} @STEP_DOWN_END@ 0)
vf1 f1 0 pwl(0 0 @STEP_UP@ 0 @STEP_UP_END@ {vsup} @STEP_DOWN@ {vsup} @STEP_DOWN_END@ 0)
vf2 f2 0 pwl(0 0 @STEP_UP@ 0 @STEP_UP_END@ {vsup} @STEP_DOWN@ {vsup} @STEP_DOWN_END@ 0)
vf3 f3 0 pwl(0 0 @STEP_UP@ 0 @STEP_UP_END@ {vsup} @STEP_DOWN@ {vsup} @STEP_DOWN_END@ 0)
vf4 f4 0 pwl(0 0 @STEP_UP@ 0 @STEP_UP_END@ {vsup} @STEP_DOWN@ {vsup} @STEP_DOWN_END@ 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
