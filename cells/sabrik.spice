.subckt sabrik ref dqs strobe clk_ctl hold pd_q guard_q
+ mcode_a8 mcode_a7 mcode_a6 mcode_a5 mcode_a4 mcode_a3 mcode_a2 mcode_a1 mcode_a0
+ mcode_b8 mcode_b7 mcode_b6 mcode_b5 mcode_b4 mcode_b3 mcode_b2 mcode_b1 mcode_b0
+ scode8 scode7 scode6 scode5 scode4 scode3 scode2 scode1 scode0 sld park en vdd vss

* BIAS
xbias en iref0 iref1 iref2 iref3 iref4 vdd vss bias_ref

* MASTER LINE
* Master latches load on every falling edge of their own output, so en is tied high and ld low.
xseg0 ref m1 lck0 iref0 mcode_a8 mcode_a7 mcode_a6 mcode_a5 mcode_a4 mcode_a3 mcode_a2 mcode_a1 mcode_a0 vdd vss vdd vss segment
xseg1 m1 m2 lck1 iref1 mcode_a8 mcode_a7 mcode_a6 mcode_a5 mcode_a4 mcode_a3 mcode_a2 mcode_a1 mcode_a0 vdd vss vdd vss segment
xseg2 m2 m3 lck2 iref2 mcode_b8 mcode_b7 mcode_b6 mcode_b5 mcode_b4 mcode_b3 mcode_b2 mcode_b1 mcode_b0 vdd vss vdd vss segment
xseg3 m3 master lck3 iref3 mcode_b8 mcode_b7 mcode_b6 mcode_b5 mcode_b4 mcode_b3 mcode_b2 mcode_b1 mcode_b0 vdd vss vdd vss segment

* EQUAL OUTPUT LOADS
* Each segment output drives the next input stage and one sampler or dummy input stage.
* The slave drives one more: its dqs pin brings a faster edge than a segment output
* into one input stage rather than two, which left the slave 15 to 17 ps short of a
* quarter period with nominal devices. A third input stage on its output brings it
* to within 5.5 ps at tt (5.0 ps at 533 MHz, 5.5 ps at 800 MHz).
xdum1 m1 dum1 vdd vss input_stage
xdum3 m3 dum3 vdd vss input_stage
xdumm master dumm vdd vss input_stage
xdums slave dums vdd vss input_stage
xdums2 slave dums2 vdd vss input_stage

* DETECTOR, RANGE GUARD AND DIVIDER
* div8 has no reset here: its phase is arbitrary, and the controller only counts its edges.
xpd master ref hold pd_q vdd vss pd
xguard m2 ref hold pd_q guard_q vdd vss pd_guard
xdiv ref vss clk_ctl hold vdd vss div8

* SLAVE
xfilter lck4 sld scode8 scode7 scode6 scode5 scode4 scode3 scode2 scode1 scode0
+ sq8 sq7 sq6 sq5 sq4 sq3 sq2 sq1 sq0 slave_en vdd vss code_filter
xseg4 dqs slave lck4 iref4 sq8 sq7 sq6 sq5 sq4 sq3 sq2 sq1 sq0 slave_en sld vdd vss segment
xstrobe slave park strobe vdd vss strobe_buf
.ends sabrik
