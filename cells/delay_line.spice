.include gates.spice

.subckt delay_line in ibias t0 t1 t2 t3 t4 half out vdd vss
* BIAS
* each diode device takes about 1 uA, and the bias block copies the same unit into the monostables
XMdiode0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdiode1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdiode2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdiode3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdiode4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdiode5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdiode6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdiode7 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdiode8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdiode9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CODE INVERSION
Xinvert0 t0 t0_n vdd vss inv
Xinvert1 t1 t1_n vdd vss inv
Xinvert2 t2 t2_n vdd vss inv
Xinvert3 t3 t3_n vdd vss inv
Xinvert4 t4 t4_n vdd vss inv
Xinvert_half half half_n vdd vss inv

* STARVING LEGS
* a leg that is switched out is parked on vdd through a copy of its switch, near the level of starve, because a
* drain left to fall to ground kicks ibias at every code change and the next opening moves by up to 40 ps
* every leg device is one unit of about 1.7 uA, the same 0.7/1 shape throughout, so the legs keep their binary
* ratios; 11 base units set the span, and fewer widen it but push code 0 past 1.3 ns only at the cost of
* a coarser step at 1 ns
XMbase0 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbase1 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbase2 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbase3 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbase4 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbase5 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbase6 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbase7 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbase8 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbase9 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMbase10 starve ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

XMleg0_0 drain0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMswitch0 starve t0 drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpark0 vdd t0_n drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMleg1_0 drain1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg1_1 drain1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMswitch1 starve t1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpark1 vdd t1_n drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMleg2_0 drain2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg2_1 drain2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg2_2 drain2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg2_3 drain2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMswitch2 starve t2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpark2 vdd t2_n drain2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

XMleg3_0 drain3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg3_1 drain3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg3_2 drain3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg3_3 drain3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg3_4 drain3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg3_5 drain3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg3_6 drain3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg3_7 drain3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMswitch3 starve t3 drain3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMpark3 vdd t3_n drain3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

XMleg4_0 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_1 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_2 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_3 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_4 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_5 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_6 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_7 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_8 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_9 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_10 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_11 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_12 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_13 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_14 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMleg4_15 drain4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMswitch4 starve t4 drain4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMpark4 vdd t4_n drain4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* two units in series give half a unit
XMhalf_top drain_half ibias half_middle vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMhalf_bottom half_middle ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMswitch_half starve half drain_half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpark_half vdd half_n drain_half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STEERING
* the legs run all the time and are steered to ramp or to vdd, so starve and the legs' drains hold one level
* and the shared ibias node is not kicked; hold cuts the path to ramp once it has tripped
Xdump_gate in buffered dump_gate vdd vss nand2 wn=0.84 wp=0.84
XMgo ramp in go_source vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhold go_source buffered starve vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dump is weak so that starve idles low (0.53 V at code 31 at tt), and go then conducts early in the rise of in;
* with starve at 0.73 V the ramp waited about 110 ps for in to pass 1.3 V
XMdump vdd dump_gate starve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STARVED STAGE
* only the fall of ramp is starved, so the rise of out is trimmed and its fall is fast
XMprecharge ramp in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so it barely fights the legs while in rises
XMramp_cap vss ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the rest of the ramp charge, sized for code 31 at 0.70 ns

* OUTPUT
Xsense ramp out vdd vss inv wn=0.63 wp=3.78 $ high trip, so the ramp's swing is short; drives open directly, with no buffer in the fixed delay
Xbuffer out buffered vdd vss inv wn=0.84 wp=1.68 $ only the hold and dump gates
XMsnap ramp out snap_source vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls ramp down once out starts to rise, so the trip is sharp
XMsnap_enable snap_source in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delay_line
