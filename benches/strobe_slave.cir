* strobe bench: slave segment, code filter and strobe buffer through code changes
@INCLUDES@
@OPTIONS@
.param vsup=@VDD@
vsup vdd 0 {vsup}

* BIAS
* The other four outputs carry the reference diodes of the master lines.
ven en 0 {vsup}
xbias en iref0 iref1 iref2 iref3 iref4 vdd 0 bias_ref
xm1 iref1 iref1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 iref2 iref2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 iref3 iref3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 iref4 iref4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DQS DRIVER
* A kit inverter and a copy of the restoring inverter drive dqs into two input stages, as on every
* segment output; the edge is faster than a segment's own.
rdqs dqs_src dqs_drive 50
xdrvp dqs_n dqs_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xdrvn dqs_n dqs_drive 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrestore dqs_n dqs vdd 0 restore_inv
xdqs_dummy dqs dqs_dummy vdd 0 input_stage

* SLAVE
xfilter lck sld s8 s7 s6 s5 s4 s3 s2 s1 s0 q8 q7 q6 q5 q4 q3 q2 q1 q0 slave_en vdd 0 code_filter
xslave dqs slave lck iref0 q8 q7 q6 q5 q4 q3 q2 q1 q0 slave_en sld vdd 0 segment
xslave_dummy slave slave_dummy vdd 0 input_stage
xslave_dummy2 slave slave_dummy2 vdd 0 input_stage
xstrobe slave park strobe vdd 0 strobe_buf
cstrobe strobe 0 100f

* CONTROLLER OUTPUTS
* Level sources with the controller's edge, through the resistance of its output drivers.
@STIMULUS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
