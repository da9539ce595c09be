* DAC BIT
* The bit steers its units between the bias diode and a replica dump diode, so
* the unit drains never swing. A cascode holds them while the pair changes over.
.subckt fine_bit f vbp vbn vrn vrp vcn vcp dnp dnn vdd vss k=1 wcn=0.42 wcp=0.84 wsn=0.42 wsp=0.42
xmun un vrn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=6 m={k} ad=0.174 as=0.174 pd=1.78 ps=1.78 ; long unit for matching
xmcn sn vcn un vss sky130_fd_pr__nfet_01v8 w={wcn} l=0.5 ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xmsn vbp fd sn vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmdn dnp fb sn vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmup up vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m={k} ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for matching
xmcp sp vcp up vdd sky130_fd_pr__pfet_01v8 w={wcp} l=0.5 ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xmsp vbn fb sp vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmdp dnn fd sp vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* switch drive
xmi1p fb f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1n fb f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2p fd fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi2n fd fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends fine_bit

* STARVED STAGE
* Sources are at minimum length because their gate area loads vbp and vbn,
* which must settle within T/8 after a code change.
.subckt fine_stage a y vbp vbn vdd vss wp=2.5 wn=1.25
xmps ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpw y a ps vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmnw y a ns vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmns ns vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends fine_stage

.subckt fine_line in out lck iref f0 f1 f2 f3 f4 vdd vss

* REFERENCE
* iref (10.6 uA at typical) into five units gives 2.1 uA a unit on both DACs
xmrn iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=6 m=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmrx vrp iref vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=6 m=5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmrp vrp vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE BIAS
xmbc1 vcn vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 1.15 V, unit drains at 0.35 V
xmbc3 vcp iref vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=6 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmbc4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 0.2 V, unit drains at vdd - 0.4 V
xcvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; absorbs cascode gate kicks
xcvcp vdd vcp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* FIXED UNITS
xmfn ufn iref vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=6 m=31 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmfcn vbp vcn ufn vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmfp ufp vrp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=31 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfcp vbn vcp ufp vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38

* BINARY UNITS
* Cascode width follows the weight, so every unit drain sits at the same voltage.
xb0 f0 vbp vbn iref vrp vcn vcp dnp dnn vdd vss fine_bit k=1 wcn=0.42 wcp=0.84
xb1 f1 vbp vbn iref vrp vcn vcp dnp dnn vdd vss fine_bit k=2 wcn=0.84 wcp=1.68
xb2 f2 vbp vbn iref vrp vcn vcp dnp dnn vdd vss fine_bit k=4 wcn=1.68 wcp=3.36
xb3 f3 vbp vbn iref vrp vcn vcp dnp dnn vdd vss fine_bit k=8 wcn=3.36 wcp=6.72 wsn=0.42 wsp=0.84
xb4 f4 vbp vbn iref vrp vcn vcp dnp dnn vdd vss fine_bit k=16 wcn=6.72 wcp=13.44 wsn=0.84 wsp=1.68

* BIAS DIODES
* Each diode carries about the stage source current, so vbp and vbn see a
* fan-out of about three.
xmdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmddp dnp dnp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; dump replica
xmddn dnn dnn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_vbp vbp vss 3f ; 30 um to both stages
cw_vbn vbn vss 3f

* STARVED STAGES
* The second stage drives the two buffers, so it gets twice the current.
xs1 in x1 vbp vbn vdd vss fine_stage wp=2.5 wn=1.25
xs2 x1 x2 vbp vbn vdd vss fine_stage wp=5 wn=2.5
cw_x1 x1 vss 1f ; 10 um
cw_x2 x2 vss 1.5f ; 15 um

* OUT BUFFER
xmo1p ob x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1n ob x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo2p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; one input stage and its wire
xmo2n out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_ob ob vss 0.5f

* LATCH CLOCK BUFFER
xml1p lb x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; light load on x2
xml1n lb x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xml2p lck lb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; up to 19 flop clocks
xml2n lck lb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_lb lb vss 0.5f
cw_lck lck vss 4f ; 40 um along the latch row
.ends fine_line
