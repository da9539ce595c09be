* ripple bench: slave segment, code filter and strobe buffer under supply ripple, codes moving as the loop's
@INCLUDES@
.include @PARTS@
@OPTIONS@

* SUPPLY
* The ripple source reaches the IP's rail through the package and grid resistance. The DQS driver and the
* controller's outputs stand for blocks outside the IP and sit on a quiet rail.
* The ripple starts at its mean. Started at its peak, the operating point sat 25 mV high, and the bias
* reference's slow path added 0.5 to 0.7 ps to the slave's drift over the run.
vsupply supply 0 sin(@VDD@ @AMPLITUDE@ @FREQUENCY@ 0 0 0)
rsupply supply vdd @RESISTANCE@
vquiet quiet 0 @VDD@
vss vss 0 0
ven en 0 @VDD@

* BIAS
xbias en iref0 iref1 iref2 iref3 iref4 vdd vss bias_ref
xiref0 iref0 vss ms_iref_load
xiref1 iref1 vss ms_iref_load
xiref2 iref2 vss ms_iref_load
xiref3 iref3 vss ms_iref_load

* DQS
rdqs dqs_src dqs_drive @SOURCE_RESISTANCE@
xdqsdriver dqs_drive dqs quiet vss ms_driver
xdqsdummy dqs dqs_dummy quiet vss input_stage

* SLAVE
xfilter lck4 sld s8 s7 s6 s5 s4 s3 s2 s1 s0 sq8 sq7 sq6 sq5 sq4 sq3 sq2 sq1 sq0 slave_en vdd vss code_filter
xseg4 dqs slave lck4 iref4 sq8 sq7 sq6 sq5 sq4 sq3 sq2 sq1 sq0 slave_en sld vdd vss segment
xdums slave dums vdd vss input_stage
xdums2 slave dums2 vdd vss input_stage
xstrobe slave park strobe vdd vss strobe_buf
cstrobe strobe vss 100f

* CONTROLLER OUTPUTS AND DQS SOURCE
* Level sources with the controller's edge, through the resistance of its output drivers.
@STIMULUS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
