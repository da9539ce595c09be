* ms bench: detector offset and range guard threshold, one walk each
@INCLUDES@
.include @PARTS@
@OPTIONS@
@START@

vdd vdd 0 @VDD@
vss vss 0 0
vhold hold 0 @VDD@

* CLOCK
* ck carries what ref carries in the IP: seg0, both samplers and the divider.
vck ck_source 0 pulse(0 @VDD@ @CK_DELAY@ @EDGE@ @EDGE@ @CK_WIDTH@ @CK_PERIOD@)
rck ck_source ck_drive @RESISTANCE@
xckdriver ck_drive ck vdd vss ms_driver
xseg0 ck vdd vss ms_next_input
xdiv ck vdd vss ms_divider_input

* DETECTOR
* Its d rises a little later every cycle against the clock.
vd d_source 0 pulse(0 @VDD@ @D_DELAY@ @EDGE@ @EDGE@ @D_WIDTH@ @D_PERIOD@)
rd d_source d_drive @RESISTANCE@
xddriver d_drive d vdd vss ms_driver
xddummy d d_dummy vdd vss input_stage
xpd d ck hold pd_q vdd vss pd

* RANGE GUARD
* Its d falls a little later every cycle against the clock. Its pd_q input is held
* low, so guard_q follows the guard's core, whose threshold the walk finds.
vg g_source 0 pulse(0 @VDD@ @G_DELAY@ @EDGE@ @EDGE@ @G_WIDTH@ @G_PERIOD@)
rg g_source g_drive @RESISTANCE@
xgdriver g_drive g vdd vss ms_driver
xgnext g vdd vss ms_next_input
xguard g ck hold vss guard_q vdd vss pd_guard

.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
