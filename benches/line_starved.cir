* line bench: supply coefficient of the starved current at DC and 20 MHz
.include @HEADER@
.include @NETLIST@
.include @PARTS@
.option method=trap klu

* LINE
* The input is held low. vmeas reads the reference current, and iprobe adds a
* small-signal current to it, which scales every DAC unit alike.
vmeas iref0 irefl 0
iprobe 0 iref0 dc 0 ac 0
xfine 0 out lck irefl f0 f1 f2 f3 f4 vdd 0 fine_line
xnext out vdd 0 line_next

* FINE CODE
.param b0=0 b1=0 b2=0 b3=0 b4=0
vf0 f0 0 {vsup*b0}
vf1 f1 0 {vsup*b1}
vf2 f2 0 {vsup*b2}
vf3 f3 0 {vsup*b3}
vf4 f4 0 {vsup*b4}

.control
set num_threads=1
@RUNS@
.endc
.end
