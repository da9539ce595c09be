* ripple bench: slave segment with its loads, codes held, for its delays and its supply sensitivity
@INCLUDES@
.include @PARTS@
@OPTIONS@

* SUPPLY
* The ripple source reaches the IP's rail through the package and grid resistance. The DQS driver and the
* code sources stand for blocks outside the IP and sit on a quiet rail.
* The ripple starts at its mean. Started at its peak, the operating point sat 25 mV high, and the bias
* reference's slow path added 0.5 to 0.7 ps to the slave's drift over the run.
vsupply supply 0 sin(@VDD@ @AMPLITUDE@ @FREQUENCY@ 0 0 0)
rsupply supply vdd @RESISTANCE@
vquiet quiet 0 @VDD@
vss vss 0 0
ven en 0 @VDD@
vsld sld 0 @VDD@
vpark park 0 0

* BIAS
xbias en iref0 iref1 iref2 iref3 iref4 vdd vss bias_ref
xiref0 iref0 vss ms_iref_load
xiref1 iref1 vss ms_iref_load
xiref2 iref2 vss ms_iref_load
xiref3 iref3 vss ms_iref_load

* DQS
vdqs dqs_source 0 pulse(0 @VDD@ @DELAY@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
rdqs dqs_source dqs_drive @SOURCE_RESISTANCE@
xdqsdriver dqs_drive dqs quiet vss ms_driver
xdqsdummy dqs dqs_dummy quiet vss input_stage

* SLAVE
* sld is held high, so each run's code loads asynchronously at the operating point.
xseg4 dqs slave lck4 iref4 c8 c7 c6 c5 c4 c3 c2 c1 c0 en sld vdd vss segment
xdums slave dums vdd vss input_stage
xdums2 slave dums2 vdd vss input_stage
xstrobe slave park strobe vdd vss strobe_buf
cstrobe strobe vss 100f

* CODE
* Each later run of the session alters these sources and the ripple's amplitude.
@CODE@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
