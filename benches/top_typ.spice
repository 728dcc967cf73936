meagate whole circuit from a supply ramp, a trim search, then ten periods at 40 MHz
.include ../benches/spad.spice
.include ../cells/trim_logic.spice
.include ../cells/meagate.spice
.include fixture.spice
.include supply_ideal.spice
.include search.spice
* the trim search runs first, so the photon periods meet the trimmed code with the logic acting
.param tsearch=26n tfirst=187n period=25n twidth=4n
.param tw4=0.5n tw5=20n tw8=0.5n
.param t_early=2.2n t_inside=9.2n t_pair=11.75n t_late=11.3n t_after=16n
* The photon at the arming instant comes as its own anode falls through V_EX, where the SPAD is first above
* breakdown, and waits longest for off's release.
.param v_armed=1.5

* PHOTONS
.param tp1 = {tfirst + 1*period + t_early}
.param tp2 = {tfirst + 2*period + t_late}
.param tp3 = {tfirst + 3*period + t_early}
.param tp4 = {tfirst + 3*period + t_inside}
.param tp5 = {tfirst + 3*period + t_pair}
.param tp6 = {tfirst + 4*period + t_after}
.param tp7 = {tfirst + 5*period + t_early}
.param tp8 = {tfirst + 5*period + t_after}
.param tp9 = {tfirst + 7*period + t_early}
.param tp10 = {tfirst + 7*period + t_inside}
.param tp11 = {tfirst + 7*period + t_pair}
.param tp12 = {tfirst + 8*period + t_late}
Vph_a0 ph_a0 0 PWL(0 0 {tp12} 0 {tp12 + 10p} 1 {tp12 + 1n} 1 {tp12 + 1.01n} 0)
Vph_a1 ph_a1 0 PWL(0 0 {tp1} 0 {tp1 + 10p} 1 {tp1 + 1n} 1 {tp1 + 1.01n} 0)
Vph_a2 ph_a2 0 PWL(0 0 {tp6} 0 {tp6 + 10p} 1 {tp6 + 1n} 1 {tp6 + 1.01n} 0)
Vph_a3 ph_a3 0 PWL(0 0 {tp10} 0 {tp10 + 10p} 1 {tp10 + 1n} 1 {tp10 + 1.01n} 0)
Vph_a4 ph_a4 0 0
Vph_a5 ph_a5 0 PWL(0 0 {tp3} 0 {tp3 + 10p} 1 {tp3 + 1n} 1 {tp3 + 1.01n} 0)
Vph_a6 ph_a6 0 PWL(0 0 {tp2} 0 {tp2 + 10p} 1 {tp2 + 1n} 1 {tp2 + 1.01n} 0)
Vph_a7 ph_a7 0 PWL(0 0 {tp5} 0 {tp5 + 10p} 1 {tp5 + 1n} 1 {tp5 + 1.01n} 0)
Vph_b0 ph_b0 0 PWL(0 0 {tp4} 0 {tp4 + 10p} 1 {tp4 + 1n} 1 {tp4 + 1.01n} 0)
Vph_b1 ph_b1 0 PWL(0 0 {tp8} 0 {tp8 + 10p} 1 {tp8 + 1n} 1 {tp8 + 1.01n} 0)
Vph_b2 ph_b2 0 PWL(0 0 {tp9} 0 {tp9 + 10p} 1 {tp9 + 1n} 1 {tp9 + 1.01n} 0)
Ven_b3 enable_b3 0 PWL(0 0 {tfirst + 2*period + 0.3n} 0 {tfirst + 2*period + 0.31n} 1 {tfirst + 2*period + 5n} 1 {tfirst + 2*period + 5.01n} 0)
Xph_b3 anode_b3 enable_b3 ph_b3 armed_photon level={v_armed} delay=1p
Vph_b4 ph_b4 0 PWL(0 0 {tp11} 0 {tp11 + 10p} 1 {tp11 + 1n} 1 {tp11 + 1.01n} 0)
Vph_b5 ph_b5 0 0
Vph_b6 ph_b6 0 PWL(0 0 {tp7} 0 {tp7 + 10p} 1 {tp7 + 1n} 1 {tp7 + 1.01n} 0)
Ven_b7 enable_b7 0 PWL(0 0 {tfirst + 9*period + 0.3n} 0 {tfirst + 9*period + 0.31n} 1 {tfirst + 9*period + 5n} 1 {tfirst + 9*period + 5.01n} 0)
Xph_b7 anode_b7 enable_b7 ph_b7 armed_photon level={v_armed} delay=1p

.control
set num_threads=1
save v(vdd) v(trig) v(out) v(anode_a0) v(xdut.window) v(xdut.holdoff) v(xdut.off) v(ph_a0) v(ph_a1) v(ph_a2) v(ph_a3) v(ph_a5) v(ph_a6) v(ph_a7) v(ph_b0) v(ph_b1) v(ph_b2) v(ph_b3) v(ph_b4) v(ph_b6) v(ph_b7) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done)
tran 10p 437n 0 50p
set wr_singlescale
set wr_vecnames
wrdata top.txt v(vdd) v(trig) v(out) v(anode_a0) v(xdut.window) v(xdut.holdoff) v(xdut.off) v(ph_a0) v(ph_a1) v(ph_a2) v(ph_a3) v(ph_a5) v(ph_a6) v(ph_a7) v(ph_b0) v(ph_b1) v(ph_b2) v(ph_b3) v(ph_b4) v(ph_b6) v(ph_b7) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done)
echo trim search ends by 1.84e-07
echo photon a1 1
echo photon b3 1
echo photon a6 1
echo photon a5 1
echo photon b0 0
echo photon a7 1
echo photon a2 0
echo photon b6 1
echo photon b1 0
echo photon b2 1
echo photon a3 0
echo photon b4 1
echo photon a0 1
echo photon b7 1
.endc
.include cpu_time.spice
.end
