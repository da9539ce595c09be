* ms bench: slave segment from the dqs pin to the strobe buffer
@INCLUDES@
.include @PARTS@
@OPTIONS@

vdd vdd 0 @VDD@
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
rdqs dqs_source dqs_drive @RESISTANCE@
xdqsdriver dqs_drive dqs vdd vss ms_driver

* SLAVE
* sld is held high, so the code passes the filter and loads asynchronously, as while parked.
xfilter lck4 sld c8 c7 c6 c5 c4 c3 c2 c1 c0 sq8 sq7 sq6 sq5 sq4 sq3 sq2 sq1 sq0 slave_en vdd vss code_filter
xseg4 dqs slave lck4 iref4 sq8 sq7 sq6 sq5 sq4 sq3 sq2 sq1 sq0 slave_en sld vdd vss segment
xdums slave dums vdd vss input_stage
xdums2 slave dums2 vdd vss input_stage
xstrobe slave park strobe vdd vss strobe_buf
cstrobe strobe vss 100f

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
