* DAC BIT
* The bit steers its units between the bias diode and a replica dump diode. The
* units have no cascode: at l=6 their output resistance already holds the current,
* and a cascode gate node on a small bias current would settle over nanoseconds.
.subckt fine_bit f vbp vbn vrn vrp dnp dnn vdd vss k=1 wsn=0.42 wsp=0.42
xmun sn vrn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 m={k} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long unit for matching, narrow for less drain on vbp
xmsn vbp fd sn vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmdn dnp fb sn vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmup sp vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m={k} ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for matching
xmsp vbn fb sp vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmdp dnn fd sp vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* switch drive
xmi1p fb f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1n fb f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2p fd fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi2n fd fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends fine_bit

* STARVED STAGE
* Sources are at minimum length. At 0.3 um they match better but cost 10 to 20 ps
* of F, and their gate area slows vbp and vbn after a code change. The pfet source
* is two fingers, so that its bias diode can be about one finger. A single diode
* of half the width gave 6% less current through the narrow-width effect.
.subckt fine_stage a y vbp vbn vdd vss wp=4.1 wn=1.65
xmps ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wp/2} l=0.15 m=2 ad={wp/2*0.29} as={wp/2*0.29} pd={2*(wp/2+0.29)} ps={2*(wp/2+0.29)}
xmpw y a ps vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; wide, so the source sets the current at f = 31
xmnw y a ns vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; lvt, 17 ps less F at slow than std
xmns ns vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fine_stage

* RESTORING INVERTER
* Ends every segment. The benches drive ref and dqs through a kit inverter and
* a copy of it, an edge faster than a segment's own; that is the interface edge
* the slave is centred for.
.subckt restore_inv a y vdd vss
xmrip y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 ; p/n ratio trims the segment's rise/fall split
xmrin y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
cw_y y vss 1f
.ends restore_inv

.subckt fine_line in out lck iref f0 f1 f2 f3 f4 vdd vss

* REFERENCE
* iref (10.3 uA at typical) into ten units gives 1.03 uA an nfet unit, and vrp
* carries twice iref into ten pfet units, 2.1 uA each. Only the nfet units, which
* feed vbp, run at half current. The pfet units stay at full current, because
* with the nfet diode halved too the nfet source mirror raised the largest fine
* step in slow mismatch samples to 8.7 ps.
xmrn iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrx vrp iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrp vrp vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIXED UNITS
* 34 units against 31 binary ones keep R at 1.4 to 1.6 coarse steps at slow, so the
* f = 0 step stays under 8 ps with mismatch in the starved sources. The fixed
* units stay at the unit length, because shorter ones moved the balance of R
* between the edges with the corner.
xmfn vbp iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfp vbn vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=34 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BINARY UNITS
xb0 f0 vbp vbn iref vrp dnp dnn vdd vss fine_bit k=1
xb1 f1 vbp vbn iref vrp dnp dnn vdd vss fine_bit k=2
xb2 f2 vbp vbn iref vrp dnp dnn vdd vss fine_bit k=4
xb3 f3 vbp vbn iref vrp dnp dnn vdd vss fine_bit k=8 wsn=0.42 wsp=0.84
xb4 f4 vbp vbn iref vrp dnp dnn vdd vss fine_bit k=16 wsn=0.42 wsp=1.68

* BIAS DIODES
* xmdp is one source finger widened by 3%, which holds the stage current within
* 1% of the full-current DAC at tt and slow. vbp and vbn settle on the diode's
* gm against the drains of the units steered to them at f = 31.
xmdp vbp vbp vdd nwell sky130_fd_pr__pfet_01v8 w=2.11 l=0.15 ad=0.6119 as=0.6119 pd=4.8 ps=4.8 ; own nwell, see below
xmdn vbn vbn vss pwell sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; isolated pwell in deep nwell
xmddp dnp dnp vdd vdd sky130_fd_pr__pfet_01v8 w=2.11 l=0.15 ad=0.6119 as=0.6119 pd=4.8 ps=4.8 ; dump replica
xmddn dnn dnn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_vbp vbp vss 3f ; 30 um to the stage
cw_vbn vbn vss 3f

* SUPPLY TERM AT THE DIODES
* The reference's current rises slightly with vdd at DC, which the fine range
* needs at 1.71 V, and its mirrors pass little of a 20 MHz change. The ripple
* needs the starved current to fall as vdd rises, so the term for it acts here,
* after the mirrors. Above about 2 MHz the diodes' wells stop following their rails:
* the nwell is held to vss and the pwell lifted with vdd, so each diode's threshold
* falls as vdd rises, vbp rises by more than vdd and vbn falls. Each well is at its
* rail at DC, so the DC current, its supply coefficient and the settling are kept.
xrnw vdd nwell vss sky130_fd_pr__res_high_po w=0.35 l=400 ; about 400 kohm
xcnw nwell vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 ; 0.25 pF, 100 ns with the resistor
cw_nwell nwell vss 10f ; nwell to substrate, about 12 x 6 um
xrpw pwell vss vss sky130_fd_pr__res_high_po w=0.35 l=400
xcpw vdd pwell sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
cw_pwell vdd pwell 20f ; pwell to deep nwell, about 8 x 6 um

* The body term gives about 70% of the 20 MHz coefficient at slow and 50 to 70%
* at fast. Two small transconductors give the rest. xmap sources current into vbp
* from a gate held at its DC point, so the diode carries less as vdd rises. xman
* sinks current from vbn with its gate coupled to vdd. Each copies a diode fed by
* one DAC unit at low current density, and a unit-type device sized for the same
* current cancels its DC current, so the code shape is kept. All are short, because
* every fF on vbp adds about 10 ps to the settling at slow. Together they add about
* 1 fF to each bias node. Their bodies stay on the rails: in the diodes' wells the
* whole IP's operating point at fast, -40 C no longer converged from its guess.
xmapi apref iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmapr apref apref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrap apref apgate vss sky130_fd_pr__res_high_po w=0.35 l=400
xcap apgate vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xmap vbp apgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two nfet units' current
xmapc vbp iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two units, cancels xmap at DC
xmani anref vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmanr anref anref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xran anref angate vss sky130_fd_pr__res_high_po w=0.35 l=400
xcan vdd angate sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xman vbn angate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmanc vbn vrp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit, cancels xman at DC

* STARVED STAGE
* One stage: it sets the fine range, and the restoring inverter after it keeps
* the code-dependent slope of x1 inside the segment.
xs1 in x1 vbp vbn vdd vss fine_stage ; sources 4.1/1.65 um give equal R on both edges
cw_x1 x1 vss 0.8f ; 8 um

* RESTORING INVERTER
xout x1 out vdd vss restore_inv

* LATCH CLOCK BUFFER
* Taken from out, because a gate on x1 would add to the starved load.
xml1p lb out vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; about 6 fF on out, for 20 ps of window
xml1n lb out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xml2p lck lb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the code latch's clock gates, about 35 fF with wire
xml2n lck lb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_lb lb vss 0.5f
cw_lck lck vss 4f ; 40 um along the latch row
.ends fine_line
