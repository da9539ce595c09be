* ms bench: one segment, for the lock search
@INCLUDES@
.include @PARTS@
@OPTIONS@

vdd vdd 0 @VDD@
vss vss 0 0
ven en 0 @VDD@
vld ld 0 @VDD@

* BIAS
xbias en iref0 iref1 iref2 iref3 iref4 vdd vss bias_ref
xiref1 iref1 vss ms_iref_load
xiref2 iref2 vss ms_iref_load
xiref3 iref3 vss ms_iref_load
xiref4 iref4 vss ms_iref_load

* INPUT
vin in_source 0 pulse(0 @VDD@ @DELAY@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
rin in_source in_drive @RESISTANCE@
xdriver in_drive in vdd vss ms_driver
* The input carries what m1 and m3 carry in the IP: this input stage and a dummy.
xindummy in in_dummy vdd vss input_stage

* SEGMENT
* ld is held high, so each run's code reaches the mux and DAC at the operating point.
xsegment in out lck iref0 c8 c7 c6 c5 c4 c3 c2 c1 c0 en ld vdd vss segment
xnext out vdd vss ms_next_input
xdummy out dummy vdd vss input_stage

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
