meagate whole circuit from a supply ramp, three periods at 40 MHz
.include ../benches/spad.spice
.include ../cells/trim_logic.spice
.include ../cells/meagate.spice
.include fixture.spice
.include supply_ideal.spice
.include idle.spice
.param tfirst=16n period=25n twidth=4n
* the shortest and a longer-than-window trigger, so the opening never depends on trig's level
.param tw0=0.5n tw2=20n
.param t_early=2.2n t_inside=9.2n t_pair=11.75n t_late=11.3n t_after=16n
* The photon at the arming instant comes as its own anode falls through V_EX, where the SPAD is first above
* breakdown, and waits longest for off's release.
.param v_armed=1.5

* PHOTONS
.param tp1 = {tfirst + 0*period + t_late}
.param tp2 = {tfirst + 1*period + t_early}
.param tp3 = {tfirst + 1*period + t_inside}
.param tp4 = {tfirst + 1*period + t_pair}
.param tp5 = {tfirst + 2*period + t_early}
.param tp6 = {tfirst + 2*period + t_after}
Vph_a0 ph_a0 0 0
Vph_a1 ph_a1 0 0
Vph_a2 ph_a2 0 PWL(0 0 {tp6} 0 {tp6 + 10p} 1 {tp6 + 1n} 1 {tp6 + 1.01n} 0)
Vph_a3 ph_a3 0 0
Vph_a4 ph_a4 0 0
Vph_a5 ph_a5 0 PWL(0 0 {tp2} 0 {tp2 + 10p} 1 {tp2 + 1n} 1 {tp2 + 1.01n} 0)
Vph_a6 ph_a6 0 PWL(0 0 {tp1} 0 {tp1 + 10p} 1 {tp1 + 1n} 1 {tp1 + 1.01n} 0)
Vph_a7 ph_a7 0 PWL(0 0 {tp4} 0 {tp4 + 10p} 1 {tp4 + 1n} 1 {tp4 + 1.01n} 0)
Vph_b0 ph_b0 0 PWL(0 0 {tp3} 0 {tp3 + 10p} 1 {tp3 + 1n} 1 {tp3 + 1.01n} 0)
Vph_b1 ph_b1 0 0
Vph_b2 ph_b2 0 0
Ven_b3 enable_b3 0 PWL(0 0 {tfirst + 0*period + 0.3n} 0 {tfirst + 0*period + 0.31n} 1 {tfirst + 0*period + 5n} 1 {tfirst + 0*period + 5.01n} 0)
Xph_b3 anode_b3 enable_b3 ph_b3 armed_photon level={v_armed} delay=1p
Vph_b4 ph_b4 0 0
Vph_b5 ph_b5 0 0
Vph_b6 ph_b6 0 PWL(0 0 {tp5} 0 {tp5 + 10p} 1 {tp5 + 1n} 1 {tp5 + 1.01n} 0)
Vph_b7 ph_b7 0 0

.control
set num_threads=1
save v(vdd) v(trig) v(out) v(anode_a0) v(xdut.window) v(xdut.holdoff) v(xdut.off) v(ph_a2) v(ph_a5) v(ph_a6) v(ph_a7) v(ph_b0) v(ph_b3) v(ph_b6) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done)
tran 10p 91n 0 50p
* TRIM CODE AND CAL_DONE
meas tran supply find v(vdd) at=90n
meas tran code_bit0 find v(code0) at=90n
meas tran code_bit1 find v(code1) at=90n
meas tran code_bit2 find v(code2) at=90n
meas tran code_bit3 find v(code3) at=90n
meas tran code_bit4 find v(code4) at=90n
meas tran done_level find v(cal_done) at=90n
let code = (code_bit0 gt supply/2) + 2*(code_bit1 gt supply/2) + 4*(code_bit2 gt supply/2) + 8*(code_bit3 gt supply/2) + 16*(code_bit4 gt supply/2)
let cal_done = done_level gt supply/2
print code
print cal_done
set wr_singlescale
set wr_vecnames
wrdata top.txt v(vdd) v(trig) v(out) v(anode_a0) v(xdut.window) v(xdut.holdoff) v(xdut.off) v(ph_a2) v(ph_a5) v(ph_a6) v(ph_a7) v(ph_b0) v(ph_b3) v(ph_b6)
echo photon b3 1
echo photon a6 1
echo photon a5 1
echo photon b0 0
echo photon a7 1
echo photon b6 1
echo photon a2 0
.endc
.include cpu_time.spice
.end
