meagate detection-to-output skew, a photon on each SPAD in its own period
.include ../benches/spad.spice
.include fixed_code.spice
.include ../cells/meagate.spice
.include fixture.spice
.include supply_ideal.spice
.include idle.spice
* The periods are 20 ns, not the 25 ns of 40 MHz, to save simulated time. The figure reads only photon to out, and
* each close is over before the next trigger at every corner.
.param tfirst=16n period=20n twidth=4n
* after off has fallen at every corner, and long before the window closes
.param tphoton=3n

* PHOTONS
Vph_a0 ph_a0 0 PWL(0 0 {tfirst + 0*period + tphoton} 0 {tfirst + 0*period + tphoton + 10p} 1)
Vph_b0 ph_b0 0 PWL(0 0 {tfirst + 1*period + tphoton} 0 {tfirst + 1*period + tphoton + 10p} 1)
Vph_a1 ph_a1 0 PWL(0 0 {tfirst + 2*period + tphoton} 0 {tfirst + 2*period + tphoton + 10p} 1)
Vph_b1 ph_b1 0 PWL(0 0 {tfirst + 3*period + tphoton} 0 {tfirst + 3*period + tphoton + 10p} 1)
Vph_a2 ph_a2 0 PWL(0 0 {tfirst + 4*period + tphoton} 0 {tfirst + 4*period + tphoton + 10p} 1)
Vph_b2 ph_b2 0 PWL(0 0 {tfirst + 5*period + tphoton} 0 {tfirst + 5*period + tphoton + 10p} 1)
Vph_a3 ph_a3 0 PWL(0 0 {tfirst + 6*period + tphoton} 0 {tfirst + 6*period + tphoton + 10p} 1)
Vph_b3 ph_b3 0 PWL(0 0 {tfirst + 7*period + tphoton} 0 {tfirst + 7*period + tphoton + 10p} 1)
Vph_a4 ph_a4 0 PWL(0 0 {tfirst + 8*period + tphoton} 0 {tfirst + 8*period + tphoton + 10p} 1)
Vph_b4 ph_b4 0 PWL(0 0 {tfirst + 9*period + tphoton} 0 {tfirst + 9*period + tphoton + 10p} 1)
Vph_a5 ph_a5 0 PWL(0 0 {tfirst + 10*period + tphoton} 0 {tfirst + 10*period + tphoton + 10p} 1)
Vph_b5 ph_b5 0 PWL(0 0 {tfirst + 11*period + tphoton} 0 {tfirst + 11*period + tphoton + 10p} 1)
Vph_a6 ph_a6 0 PWL(0 0 {tfirst + 12*period + tphoton} 0 {tfirst + 12*period + tphoton + 10p} 1)
Vph_b6 ph_b6 0 PWL(0 0 {tfirst + 13*period + tphoton} 0 {tfirst + 13*period + tphoton + 10p} 1)
Vph_a7 ph_a7 0 PWL(0 0 {tfirst + 14*period + tphoton} 0 {tfirst + 14*period + tphoton + 10p} 1)
Vph_b7 ph_b7 0 PWL(0 0 {tfirst + 15*period + tphoton} 0 {tfirst + 15*period + tphoton + 10p} 1)

.control
set num_threads=1
save v(out) v(ph_a0) v(ph_b0) v(ph_a1) v(ph_b1) v(ph_a2) v(ph_b2) v(ph_a3) v(ph_b3) v(ph_a4) v(ph_b4) v(ph_a5) v(ph_b5) v(ph_a6) v(ph_b6) v(ph_a7) v(ph_b7) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done)
tran 10p 321n 0 50p
* TRIM CODE AND CAL_DONE
meas tran supply find v(vdd) at=320n
meas tran code_bit0 find v(code0) at=320n
meas tran code_bit1 find v(code1) at=320n
meas tran code_bit2 find v(code2) at=320n
meas tran code_bit3 find v(code3) at=320n
meas tran code_bit4 find v(code4) at=320n
meas tran done_level find v(cal_done) at=320n
let code = (code_bit0 gt supply/2) + 2*(code_bit1 gt supply/2) + 4*(code_bit2 gt supply/2) + 8*(code_bit3 gt supply/2) + 16*(code_bit4 gt supply/2)
let cal_done = done_level gt supply/2
print code
print cal_done
set wr_singlescale
set wr_vecnames
wrdata skew.txt v(out) v(ph_a0) v(ph_b0) v(ph_a1) v(ph_b1) v(ph_a2) v(ph_b2) v(ph_a3) v(ph_b3) v(ph_a4) v(ph_b4) v(ph_a5) v(ph_b5) v(ph_a6) v(ph_b6) v(ph_a7) v(ph_b7)
.endc
.end
