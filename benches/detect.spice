meagate detection of a weak SPAD, one photon after off's release
.include ../benches/spad.spice
.include fixed_code.spice
.include ../cells/meagate.spice
.include fixture.spice
.include supply_ideal.spice
.include idle.spice
.include dark.spice
.param tfirst=16n period=25n twidth=4n
.param tphoton=3n

* WEAK SPAD ON ANODE_A0
* The fixture's SPAD on anode_a0 keeps the junction and never fires. This copy of the model adds only the avalanche,
* with R_S raised to 1.5 kohm for a 1 mA peak, and a junction of 1 aF so the anode's load is unchanged.
Xweak anode_a0 ph_weak spad rs=1.5k cj=1a
Vph_weak ph_weak 0 PWL(0 0 {tfirst + tphoton} 0 {tfirst + tphoton + 10p} 1)

.control
set num_threads=1
save v(trig) v(out) v(xdut.off) v(anode_a0) v(xdut.xpixel0.s_a) v(ph_weak) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done)
* A 50 ps largest step moved latency_ps by 1.6 ps at tt and 1.4 ps at ss_cold against 10 ps, at half the CPU time.
tran 10p 21n 0 50p
set wr_singlescale
set wr_vecnames
wrdata detect.txt v(trig) v(out) v(xdut.off) v(anode_a0) v(xdut.xpixel0.s_a) v(ph_weak) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done)
.endc
.include cpu_time.spice
.end
