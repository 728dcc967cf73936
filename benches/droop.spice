meagate droop of the held pull-up gates over one window
.include ../benches/spad.spice
.include fixed_code.spice
.include ../cells/meagate.spice
.include fixture.spice
.include supply_ideal.spice
.include idle.spice
.include dark.spice
.param tfirst=16n period=25n twidth=4n

.control
set num_threads=1
save v(trig) v(xdut.off) v(xdut.pre_n) v(xdut.xpixel0.xdriver_a_pug) v(xdut.xpixel0.xdriver_b_pug) v(xdut.xpixel1.xdriver_a_pug) v(xdut.xpixel1.xdriver_b_pug) v(xdut.xpixel2.xdriver_a_pug) v(xdut.xpixel2.xdriver_b_pug) v(xdut.xpixel3.xdriver_a_pug) v(xdut.xpixel3.xdriver_b_pug) v(xdut.xpixel4.xdriver_a_pug) v(xdut.xpixel4.xdriver_b_pug) v(xdut.xpixel5.xdriver_a_pug) v(xdut.xpixel5.xdriver_b_pug) v(xdut.xpixel6.xdriver_a_pug) v(xdut.xpixel6.xdriver_b_pug) v(xdut.xpixel7.xdriver_a_pug) v(xdut.xpixel7.xdriver_b_pug) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done)
tran 10p 36n 0 50p
* TRIM CODE AND CAL_DONE
meas tran supply find v(vdd) at=30n
meas tran code_bit0 find v(code0) at=30n
meas tran code_bit1 find v(code1) at=30n
meas tran code_bit2 find v(code2) at=30n
meas tran code_bit3 find v(code3) at=30n
meas tran code_bit4 find v(code4) at=30n
meas tran done_level find v(cal_done) at=30n
let code = (code_bit0 gt supply/2) + 2*(code_bit1 gt supply/2) + 4*(code_bit2 gt supply/2) + 8*(code_bit3 gt supply/2) + 16*(code_bit4 gt supply/2)
let cal_done = done_level gt supply/2
print code
print cal_done
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(trig) v(xdut.off) v(xdut.pre_n) v(xdut.xpixel0.xdriver_a_pug) v(xdut.xpixel0.xdriver_b_pug) v(xdut.xpixel1.xdriver_a_pug) v(xdut.xpixel1.xdriver_b_pug) v(xdut.xpixel2.xdriver_a_pug) v(xdut.xpixel2.xdriver_b_pug) v(xdut.xpixel3.xdriver_a_pug) v(xdut.xpixel3.xdriver_b_pug) v(xdut.xpixel4.xdriver_a_pug) v(xdut.xpixel4.xdriver_b_pug) v(xdut.xpixel5.xdriver_a_pug) v(xdut.xpixel5.xdriver_b_pug) v(xdut.xpixel6.xdriver_a_pug) v(xdut.xpixel6.xdriver_b_pug) v(xdut.xpixel7.xdriver_a_pug) v(xdut.xpixel7.xdriver_b_pug)
.endc
.include cpu_time.spice
.end
