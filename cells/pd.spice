* TG FLOP, RISING EDGE, INVERTING
* The slave reads the master through its own inverter (Xmp10/Xmn10), because a slave opening
* straight onto mb pulls a master still resolving toward the previous decision.
.subckt pd_flop d ckb ckd qn vdd vss
Xmp1 d ckd m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum TGs keep the clock load low
Xmn1 d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp2 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmn2 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp3 mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
Xmn3 mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp4 mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn4 mf ckd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp10 ms mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as it loads the regenerating node
Xmn10 ms mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp5 ms ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave input
Xmn5 ms ckd s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp6 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmn6 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp7 sf sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn7 sf sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp8 sf ckd s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn8 sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp9 qn s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; isolates the slave node
Xmn9 qn s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* SAMPLER BEHIND THE INPUT STAGES
* dn and cbuf are d and ck inverted, as the input stages leave them.
.subckt pd_core dn cbuf hold pd_q vdd vss

* SAMPLING CLOCK
Xmpx1 ckx1 cbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmnx1 ckx1 cbuf vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xmpc1 ckb ckx1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmnc1 ckb ckx1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; its falling edge samples
Xmpc2 ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmnc2 ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESOLVING CLOCK
* It runs one inverter ahead of the sampling clock, so the resolving flop takes the last sample first.
Xmpr0 rck cbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmnr0 rck cbuf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmpr1 rckb rck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmnr1 rckb rck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmpr2 rckd rckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmnr2 rckd rckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SAMPLING FLOP
xsample dn ckb ckd sample vdd vss pd_flop

* RESOLVING FLOP
xresolve sample rckb rckd resolved_n vdd vss pd_flop

* HOLD MUX
Xmph1 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmnh1 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmph2 resolved_n holdb hin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmnh2 resolved_n hold hin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmph3 feedback hold hin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmnh3 feedback holdb hin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD FLOP, FALLING EDGE
* It loads in the middle of the hold cycle, half a period clear of the resolving flop and of clk_ctl.
xhold hin rckd rckb qhold vdd vss pd_flop
Xmpq1 feedback qhold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmnq1 feedback qhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmpq2 pd_q feedback vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the route to the controller
Xmnq2 pd_q feedback vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_cbuf cbuf vss 1f ; 10 um to both clock inverters
cw_sample sample vss 0.5f
cw_pd_q pd_q vss 3f ; 30 um to the controller
.ends pd_core

* DETECTOR
.subckt pd d ck hold pd_q vdd vss
xdin d dbuf vdd vss input_stage
xckin ck cbuf vdd vss input_stage

* D LOADS
* ddum1 and ddum2 copy the two inverters on cbuf. D reaches the flop straight from its
* input stage, two inverters ahead of the clock, and ddum3 slows it to cancel the rest.
Xmpd1 ddum1 dbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmnd1 ddum1 dbuf vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xmpd2 ddum2 dbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmnd2 ddum2 dbuf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmpd3 ddum3 dbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; trims the offset to zero at tt
Xmnd3 ddum3 dbuf vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
cw_dbuf dbuf vss 1f

xcore dbuf cbuf hold pd_q vdd vss pd_core
.ends pd

* RANGE GUARD
* The detector on m2 with one inverter more on D, so its core reads m2 high while
* m2 still falls a margin before the ref edge. m2's falling edge follows ref's, so
* at 51% duty the core alone also reads high on lines up to about twice (margin +
* 1% of T) short of a period. The output NOR refuses only where pd reads the master
* low as well, which it does past a period at any duty, since pd times the master's
* rising edge against ref's.
.subckt pd_guard d ck hold pd_q guard_q vdd vss
xdin d dbuf vdd vss input_stage
xckin ck cbuf vdd vss input_stage

* D LOADS AND DELAY
Xmpd1 ddum1 dbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmnd1 ddum1 dbuf vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xmpd2 ddum2 dbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmnd2 ddum2 dbuf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Its falling edge, which m2's falling edge becomes, sets the margin. It is sized at fast,
* where the margin is smallest, and 15.7 ps there covers 1% of duty at 800 MHz (12.5 ps).
Xmpg dlate dbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmng dlate dbuf vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
cw_dbuf dbuf vss 1f

xcore dlate cbuf hold guard_n vdd vss pd_core

* QUALIFIED BY PD
* guard_n and pd_q come from hold flops on the same clock, so they change together.
Xmpo1 guard_p guard_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpo2 guard_q pd_q guard_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair drives the route to the controller
Xmno1 guard_q guard_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmno2 guard_q pd_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_pd_q pd_q vss 1f ; 10 um from pd
cw_guard_q guard_q vss 3f ; 30 um to the controller
.ends pd_guard
