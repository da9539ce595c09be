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
xstrobe slave park strobe vdd vss strobe_buf
cstrobe strobe vss 100f

* CODE
.param @CODE@
vc8 c8 0 {@VDD@*c8v}
vc7 c7 0 {@VDD@*c7v}
vc6 c6 0 {@VDD@*c6v}
vc5 c5 0 {@VDD@*c5v}
vc4 c4 0 {@VDD@*c4v}
vc3 c3 0 {@VDD@*c3v}
vc2 c2 0 {@VDD@*c2v}
vc1 c1 0 {@VDD@*c1v}
vc0 c0 0 {@VDD@*c0v}

.control
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
