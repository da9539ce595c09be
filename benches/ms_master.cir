* ms bench: master line, detector and range guard, wired as in the IP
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
xiref4 iref4 vss ms_iref_load

* REF
* 50% duty for the master runs, and the two ends of the duty range in turn for
* the guard run.
vref ref_source 0 pwl(@REF_PWL@)
rref ref_source ref_drive @RESISTANCE@
xrefdriver ref_drive ref vdd vss ms_driver

* MASTER LINE
* Masters load their code asynchronously here (ld high), so each run starts with its
* code in place. The IP ties ld low and loads on every output edge.
xseg0 ref m1 lck0 iref0 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vdd vdd vss segment
xseg1 m1 m2 lck1 iref1 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vdd vdd vss segment
xseg2 m2 m3 lck2 iref2 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vdd vdd vss segment
xseg3 m3 master lck3 iref3 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vdd vdd vss segment

* EQUAL OUTPUT LOADS
xdum1 m1 dum1 vdd vss input_stage
xdum3 m3 dum3 vdd vss input_stage
xdumm master dumm vdd vss input_stage

* DETECTOR, RANGE GUARD AND DIVIDER INPUT
* hold is tied high, so pd_q and guard_q follow every ref cycle.
xpd master ref hold pd_q vdd vss pd
xguard m2 ref hold pd_q guard_q vdd vss pd_guard
xdiv ref vdd vss ms_divider_input

* CODE
* Each later run of a session alters these sources, since a parameter change
* needs a reset, which parses the deck again.
@CODE@

.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
