* line bench: one whole segment
.include @HEADER@
.include @NETLIST@
.include @SEGMENT@
.include @PARTS@
.option method=trap klu

* SEGMENT
xseg din out lck iref0 c8 c7 c6 c5 c4 c3 c2 c1 c0 0 ld vdd 0 segment
xnext out vdd 0 line_next

* CODE
* Static Gray levels, loaded asynchronously through the segment's latch (ld high)
.param c8v=0 c7v=0 c6v=0 c5v=0 c4v=0 c3v=0 c2v=0 c1v=0 c0v=0
vld ld 0 {vsup}
vc8 c8 0 {vsup*c8v}
vc7 c7 0 {vsup*c7v}
vc6 c6 0 {vsup*c6v}
vc5 c5 0 {vsup*c5v}
vc4 c4 0 {vsup*c4v}
vc3 c3 0 {vsup*c3v}
vc2 c2 0 {vsup*c2v}
vc1 c1 0 {vsup*c1v}
vc0 c0 0 {vsup*c0v}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
