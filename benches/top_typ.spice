meagate whole circuit from a supply ramp, ten periods at 40 MHz
.include ../benches/spad.spice
.include ../cells/meagate.spice
.include fixture.spice
.param tfirst=16n period=25n twidth=4n
.param tw4=0.5n tw5=20n tw8=0.5n
.param t_before=1.35n t_early=2.2n t_inside=9.2n t_pair=11.75n t_late=11.3n t_after=16n

* PHOTONS
.param tp1 = {tfirst + 1*period + t_early}
.csparam photon1 = {tp1}
.param tp2 = {tfirst + 2*period + t_before}
.csparam photon2 = {tp2}
.param tp3 = {tfirst + 2*period + t_late}
.csparam photon3 = {tp3}
.param tp4 = {tfirst + 3*period + t_early}
.csparam photon4 = {tp4}
.param tp5 = {tfirst + 3*period + t_inside}
.csparam photon5 = {tp5}
.param tp6 = {tfirst + 3*period + t_pair}
.csparam photon6 = {tp6}
.param tp7 = {tfirst + 4*period + t_after}
.csparam photon7 = {tp7}
.param tp8 = {tfirst + 5*period + t_early}
.csparam photon8 = {tp8}
.param tp9 = {tfirst + 5*period + t_after}
.csparam photon9 = {tp9}
.param tp10 = {tfirst + 7*period + t_early}
.csparam photon10 = {tp10}
.param tp11 = {tfirst + 7*period + t_inside}
.csparam photon11 = {tp11}
.param tp12 = {tfirst + 7*period + t_pair}
.csparam photon12 = {tp12}
.param tp13 = {tfirst + 8*period + t_late}
.csparam photon13 = {tp13}
.param tp14 = {tfirst + 9*period + t_before}
.csparam photon14 = {tp14}
Vph_a0 ph_a0 0 PWL(0 0 {tp13} 0 {tp13 + 10p} 1 {tp13 + 1n} 1 {tp13 + 1.01n} 0)
Vph_a1 ph_a1 0 PWL(0 0 {tp1} 0 {tp1 + 10p} 1 {tp1 + 1n} 1 {tp1 + 1.01n} 0)
Vph_a2 ph_a2 0 PWL(0 0 {tp7} 0 {tp7 + 10p} 1 {tp7 + 1n} 1 {tp7 + 1.01n} 0)
Vph_a3 ph_a3 0 PWL(0 0 {tp11} 0 {tp11 + 10p} 1 {tp11 + 1n} 1 {tp11 + 1.01n} 0)
Vph_a4 ph_a4 0 0
Vph_a5 ph_a5 0 PWL(0 0 {tp4} 0 {tp4 + 10p} 1 {tp4 + 1n} 1 {tp4 + 1.01n} 0)
Vph_a6 ph_a6 0 PWL(0 0 {tp3} 0 {tp3 + 10p} 1 {tp3 + 1n} 1 {tp3 + 1.01n} 0)
Vph_a7 ph_a7 0 PWL(0 0 {tp6} 0 {tp6 + 10p} 1 {tp6 + 1n} 1 {tp6 + 1.01n} 0)
Vph_b0 ph_b0 0 PWL(0 0 {tp5} 0 {tp5 + 10p} 1 {tp5 + 1n} 1 {tp5 + 1.01n} 0)
Vph_b1 ph_b1 0 PWL(0 0 {tp9} 0 {tp9 + 10p} 1 {tp9 + 1n} 1 {tp9 + 1.01n} 0)
Vph_b2 ph_b2 0 PWL(0 0 {tp10} 0 {tp10 + 10p} 1 {tp10 + 1n} 1 {tp10 + 1.01n} 0)
Vph_b3 ph_b3 0 PWL(0 0 {tp2} 0 {tp2 + 10p} 1 {tp2 + 1n} 1 {tp2 + 1.01n} 0)
Vph_b4 ph_b4 0 PWL(0 0 {tp12} 0 {tp12 + 10p} 1 {tp12 + 1n} 1 {tp12 + 1.01n} 0)
Vph_b5 ph_b5 0 0
Vph_b6 ph_b6 0 PWL(0 0 {tp8} 0 {tp8 + 10p} 1 {tp8 + 1n} 1 {tp8 + 1.01n} 0)
Vph_b7 ph_b7 0 PWL(0 0 {tp14} 0 {tp14 + 10p} 1 {tp14 + 1n} 1 {tp14 + 1.01n} 0)

.control
set num_threads=1
save v(vdd) v(trig) v(out) v(anode_a0) v(xdut.window) v(xdut.holdoff) v(xdut.off)
tran 10p 266n
set wr_singlescale
set wr_vecnames
wrdata top.txt v(vdd) v(trig) v(out) v(anode_a0) v(xdut.window) v(xdut.holdoff) v(xdut.off)
echo photon $&photon1 a1 1
echo photon $&photon2 b3 1
echo photon $&photon3 a6 1
echo photon $&photon4 a5 1
echo photon $&photon5 b0 0
echo photon $&photon6 a7 1
echo photon $&photon7 a2 0
echo photon $&photon8 b6 1
echo photon $&photon9 b1 0
echo photon $&photon10 b2 1
echo photon $&photon11 a3 0
echo photon $&photon12 b4 1
echo photon $&photon13 a0 1
echo photon $&photon14 b7 1
.endc
.end
