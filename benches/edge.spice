meagate gate-on anode edge, one window
.include ../benches/spad.spice
.include fixed_code.spice
.include ../cells/meagate.spice
.include fixture.spice
.include supply_ideal.spice
.include idle.spice
.include dark.spice
* No avalanche fires here, so the trapezoidal rule serves: at tt it took 15% less CPU than gear, and no figure moved
* by more than 0.8 ps at the three corners.
.option method=trap
.param tfirst=16n period=25n twidth=4n

.control
set num_threads=1
save v(trig) v(xdut.off) v(anode_a0) v(anode_b0) v(anode_a1) v(anode_b1) v(anode_a2) v(anode_b2) v(anode_a3) v(anode_b3) v(anode_a4) v(anode_b4) v(anode_a5) v(anode_b5) v(anode_a6) v(anode_b6) v(anode_a7) v(anode_b7) v(xdut.xpixel0.s_a) v(xdut.xpixel0.s_b) v(xdut.xpixel1.s_a) v(xdut.xpixel1.s_b) v(xdut.xpixel2.s_a) v(xdut.xpixel2.s_b) v(xdut.xpixel3.s_a) v(xdut.xpixel3.s_b) v(xdut.xpixel4.s_a) v(xdut.xpixel4.s_b) v(xdut.xpixel5.s_a) v(xdut.xpixel5.s_b) v(xdut.xpixel6.s_a) v(xdut.xpixel6.s_b) v(xdut.xpixel7.s_a) v(xdut.xpixel7.s_b) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done)
tran 5p 20n 0 50p
* TRIM CODE AND CAL_DONE
meas tran supply find v(vdd) at=19n
meas tran code_bit0 find v(code0) at=19n
meas tran code_bit1 find v(code1) at=19n
meas tran code_bit2 find v(code2) at=19n
meas tran code_bit3 find v(code3) at=19n
meas tran code_bit4 find v(code4) at=19n
meas tran done_level find v(cal_done) at=19n
let code = (code_bit0 gt supply/2) + 2*(code_bit1 gt supply/2) + 4*(code_bit2 gt supply/2) + 8*(code_bit3 gt supply/2) + 16*(code_bit4 gt supply/2)
let cal_done = done_level gt supply/2
print code
print cal_done
set wr_singlescale
set wr_vecnames
wrdata edge.txt v(trig) v(xdut.off) v(anode_a0) v(anode_b0) v(anode_a1) v(anode_b1) v(anode_a2) v(anode_b2) v(anode_a3) v(anode_b3) v(anode_a4) v(anode_b4) v(anode_a5) v(anode_b5) v(anode_a6) v(anode_b6) v(anode_a7) v(anode_b7) v(xdut.xpixel0.s_a) v(xdut.xpixel0.s_b) v(xdut.xpixel1.s_a) v(xdut.xpixel1.s_b) v(xdut.xpixel2.s_a) v(xdut.xpixel2.s_b) v(xdut.xpixel3.s_a) v(xdut.xpixel3.s_b) v(xdut.xpixel4.s_a) v(xdut.xpixel4.s_b) v(xdut.xpixel5.s_a) v(xdut.xpixel5.s_b) v(xdut.xpixel6.s_a) v(xdut.xpixel6.s_b) v(xdut.xpixel7.s_a) v(xdut.xpixel7.s_b)
.endc
.include cpu_time.spice
.end
