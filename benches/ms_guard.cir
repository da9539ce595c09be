* ms bench: range guard on the first two master segments at the minimum code
@INCLUDES@
.include @PARTS@
@OPTIONS@
@START@

vdd vdd 0 @VDD@
vss vss 0 0
ven en 0 @VDD@
vhold hold 0 @VDD@

* BIAS
xbias en iref0 iref1 iref2 iref3 iref4 vdd vss bias_ref
xiref2 iref2 vss ms_iref_load
xiref3 iref3 vss ms_iref_load
xiref4 iref4 vss ms_iref_load

* REF
* The source alternates the two ends of the duty range cycle by cycle.
vref ref_source 0 pwl(@REF_PWL@)
rref ref_source ref_drive @RESISTANCE@
xrefdriver ref_drive ref vdd vss ms_driver

* FIRST HALF OF THE MASTER
xseg0 ref m1 lck0 iref0 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vdd vdd vss segment
xseg1 m1 m2 lck1 iref1 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vdd vdd vss segment
xdum1 m1 dum1 vdd vss input_stage
xseg2 m2 vdd vss ms_next_input

* REF LOADS, GUARD
* The detector's d input is held low: only its clock input loads ref here.
xpd vss ref hold pd_q vdd vss pd
xdiv ref vdd vss ms_divider_input
xguard m2 ref hold guard_q vdd vss pd_guard

* MINIMUM CODE
vc8 c8 0 0
vc7 c7 0 0
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 @VDD@
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
