.include gates.spice

.subckt monostable in clear ibias out prearm vdd vss timing=12
* ramp capacitor and charge current from the time in ns at tt, fitted at 7.4 and 12 ns
* The early trip's gate adds to the ramp, and the trip's load is three times the first one's, so the charge current
* grows by factors refitted at 7.3 and 12 ns. The last factor and the window's extra capacitor make room for the
* supply-tracking capacitor below.
.param cap_w={0.6 + 0.61*(timing - 7.4)}
.param charge_w={1.21*(1.295 - 0.0066*(timing - 7.3))*6*(1.527 - 0.00674*(timing - 7.4))*(1.856 - 0.0811*(timing - 7.4))}
.param track_w={0.223*charge_w}
* BIAS
* The bias block draws four copies of the delay line's 10 uA out of ibias, so the mirror is one pfet diode and its
* outputs are a quarter of its width per 10 uA. Short channels keep the gate area on ibias small enough for the node
* to settle within a few ns of a fast supply ramp.
XMdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 40 uA; short for a small gate area on ibias
XMcharge ramp ibias vdd vdd sky130_fd_pr__pfet_01v8 w={charge_w} l=0.75 ad={0.29*charge_w} as={0.29*charge_w} pd={2*(charge_w+0.29)} ps={2*(charge_w+0.29)}
XMload trip_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.75 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 30 uA: the trip sits well above threshold

* TIMING RAMP
* Thin-oxide gate capacitance times a gate-source voltage at a copy of ibias sets the time, so neither the MIM
* capacitor's corner nor vdd enters. The ramp capacitor has its n-well on the ramp and its gate on vdd, so it stays in
* accumulation. Most of the charge goes into the trip nfet's channel once it inverts: a lower threshold inverts it
* earlier and takes more charge, which offsets its earlier trip.
XCramp ramp vdd ramp ramp sky130_fd_pr__pfet_01v8 w={cap_w} l=4 ad={0.29*cap_w} as={0.29*cap_w} pd={2*(cap_w+0.29)} ps={2*(cap_w+0.29)} $ sets the time
XMdump ramp idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The gates from the trip to out are 0.25 ns slower at ss 1.62 V -20 C than at 1.98 V, while the ramp itself moves
* by under 1%. This pfet's channel on the ramp stays inverted nearly up to the trip at 1.98 V but empties over the
* last 0.4 V of the ramp at 1.62 V, so the ramp runs faster at low vdd by about what the gates lose. The effect is
* largest at ss cold, where the pfet threshold is highest, and ff_hot ends 4% above tt.
XMtrack vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w={track_w} l=1 ad={0.29*track_w} as={0.29*track_w} pd={2*(track_w+0.29)} ps={2*(track_w+0.29)} $ sized with the charge current, so it moves both timers by the same time
XMtrip trip_n ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large gate on purpose, see above
Xtimeout trip_n timeout vdd vss inv wn=0.42 wp=0.84
XMtrip_reset trip_n q_late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ ends the timeout soon after the latch resets

* RISING-EDGE SET
Xd1 in d1 vdd vss inv wn=0.42 wp=0.84 l=0.3
Xd2 d1 d2 vdd vss inv wn=0.42 wp=0.84 l=0.3
Xd3 d2 d3 vdd vss inv wn=0.42 wp=0.84 l=0.3
XMsa set_n in sa vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=1.98
XMsb sa d3 sb vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.25 pd=1.98 ps=1.98
XMsc sb reset_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=1.98 ps=3.94
XMpa set_n in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpb set_n d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpc set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LATCH
* The set is gated by reset_n, so clear and the timeout win over a rising input.
Xreset timeout clear reset_n vdd vss nor2
Xq set_n qb q vdd vss nand2 wn=1.68 wp=2.52 $ q lifts the output buffer, the dump and qb, and starts the hold-off after a photon
Xqb reset_n q qb vdd vss nand2
* qb rides up with the supply, so the latch powers up reset and the group stays closed
XMpower_up vdd qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 9 fF of gate to vdd
Xidle q idle vdd vss inv wn=0.84 wp=0.84

* OUTPUT BUFFER
Xb1 q qn vdd vss inv wn=2.1 wp=4.2
Xb2 qn out vdd vss inv wn=4.2 wp=8.4 $ window drives about 40 um of gate in the sequencer

* EARLY TRIP
* A copy of the trip nfet against two thirds of its load current trips 1.0 to 1.1 ns ahead of the timeout at every
* corner.
* prearm is held until two gates after the latch resets, so it overlaps the fall of out in the sequencer.
XMtrip_early early_n ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the trip nfet's size, so the lead tracks it
XMload_early early_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two thirds of the trip's load: about 1 ns of lead
XMearly_reset early_n q_late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clears the early trip ahead of the ramp's dump
Xq_late1 qn q_late1 vdd vss inv
Xq_late2 q_late1 q_late2 vdd vss inv
Xprearm early_n q_late2 prearm vdd vss nor2
.ends monostable
