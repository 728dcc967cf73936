meagate whole circuit from a supply ramp, three periods at 40 MHz
.include ../benches/spad.spice
.include ../cells/meagate.spice
.include fixture.spice
.param tfirst=16n period=25n twidth=4n
* the shortest and a longer-than-window trigger, so the opening never depends on trig's level
.param tw0=0.5n tw2=20n
.param t_before=1.35n t_early=2.2n t_inside=9.2n t_pair=11.75n t_late=11.3n t_after=16n

* PHOTONS
.param tp1 = {tfirst + 0*period + t_before}
.csparam photon1 = {tp1}
.param tp2 = {tfirst + 0*period + t_late}
.csparam photon2 = {tp2}
.param tp3 = {tfirst + 1*period + t_early}
.csparam photon3 = {tp3}
.param tp4 = {tfirst + 1*period + t_inside}
.csparam photon4 = {tp4}
.param tp5 = {tfirst + 1*period + t_pair}
.csparam photon5 = {tp5}
.param tp6 = {tfirst + 2*period + t_early}
.csparam photon6 = {tp6}
.param tp7 = {tfirst + 2*period + t_after}
.csparam photon7 = {tp7}
Vph_a0 ph_a0 0 0
Vph_a1 ph_a1 0 0
Vph_a2 ph_a2 0 PWL(0 0 {tp7} 0 {tp7 + 10p} 1 {tp7 + 1n} 1 {tp7 + 1.01n} 0)
Vph_a3 ph_a3 0 0
Vph_a4 ph_a4 0 0
Vph_a5 ph_a5 0 PWL(0 0 {tp3} 0 {tp3 + 10p} 1 {tp3 + 1n} 1 {tp3 + 1.01n} 0)
Vph_a6 ph_a6 0 PWL(0 0 {tp2} 0 {tp2 + 10p} 1 {tp2 + 1n} 1 {tp2 + 1.01n} 0)
Vph_a7 ph_a7 0 PWL(0 0 {tp5} 0 {tp5 + 10p} 1 {tp5 + 1n} 1 {tp5 + 1.01n} 0)
Vph_b0 ph_b0 0 PWL(0 0 {tp4} 0 {tp4 + 10p} 1 {tp4 + 1n} 1 {tp4 + 1.01n} 0)
Vph_b1 ph_b1 0 0
Vph_b2 ph_b2 0 0
Vph_b3 ph_b3 0 PWL(0 0 {tp1} 0 {tp1 + 10p} 1 {tp1 + 1n} 1 {tp1 + 1.01n} 0)
Vph_b4 ph_b4 0 0
Vph_b5 ph_b5 0 0
Vph_b6 ph_b6 0 PWL(0 0 {tp6} 0 {tp6 + 10p} 1 {tp6 + 1n} 1 {tp6 + 1.01n} 0)
Vph_b7 ph_b7 0 0

.control
set num_threads=1
save v(vdd) v(trig) v(out) v(anode_a0) v(xdut.window) v(xdut.holdoff) v(xdut.off)
tran 10p 91n
set wr_singlescale
set wr_vecnames
wrdata top.txt v(vdd) v(trig) v(out) v(anode_a0) v(xdut.window) v(xdut.holdoff) v(xdut.off)
echo photon $&photon1 b3 1
echo photon $&photon2 a6 1
echo photon $&photon3 a5 1
echo photon $&photon4 b0 0
echo photon $&photon5 a7 1
echo photon $&photon6 b6 1
echo photon $&photon7 a2 0
.endc
.end
