meagate detection-to-output skew, a photon on each SPAD in its own short run
.include ../benches/spad.spice
.include ../cells/meagate.spice
.include fixture.spice
.param tfirst=16n period=25n twidth=4n
.param tph_a0=1 tph_b0=1 tph_a1=1 tph_b1=1 tph_a2=1 tph_b2=1 tph_a3=1 tph_b3=1 tph_a4=1 tph_b4=1 tph_a5=1 tph_b5=1 tph_a6=1 tph_b6=1 tph_a7=1 tph_b7=1

* PHOTONS
Vph_a0 ph_a0 0 PWL(0 0 {tph_a0} 0 {tph_a0 + 10p} 1)
Vph_b0 ph_b0 0 PWL(0 0 {tph_b0} 0 {tph_b0 + 10p} 1)
Vph_a1 ph_a1 0 PWL(0 0 {tph_a1} 0 {tph_a1 + 10p} 1)
Vph_b1 ph_b1 0 PWL(0 0 {tph_b1} 0 {tph_b1 + 10p} 1)
Vph_a2 ph_a2 0 PWL(0 0 {tph_a2} 0 {tph_a2 + 10p} 1)
Vph_b2 ph_b2 0 PWL(0 0 {tph_b2} 0 {tph_b2 + 10p} 1)
Vph_a3 ph_a3 0 PWL(0 0 {tph_a3} 0 {tph_a3 + 10p} 1)
Vph_b3 ph_b3 0 PWL(0 0 {tph_b3} 0 {tph_b3 + 10p} 1)
Vph_a4 ph_a4 0 PWL(0 0 {tph_a4} 0 {tph_a4 + 10p} 1)
Vph_b4 ph_b4 0 PWL(0 0 {tph_b4} 0 {tph_b4 + 10p} 1)
Vph_a5 ph_a5 0 PWL(0 0 {tph_a5} 0 {tph_a5 + 10p} 1)
Vph_b5 ph_b5 0 PWL(0 0 {tph_b5} 0 {tph_b5 + 10p} 1)
Vph_a6 ph_a6 0 PWL(0 0 {tph_a6} 0 {tph_a6 + 10p} 1)
Vph_b6 ph_b6 0 PWL(0 0 {tph_b6} 0 {tph_b6 + 10p} 1)
Vph_a7 ph_a7 0 PWL(0 0 {tph_a7} 0 {tph_a7 + 10p} 1)
Vph_b7 ph_b7 0 PWL(0 0 {tph_b7} 0 {tph_b7 + 10p} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach spad a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7
  alterparam tph_$spad = 19n
  reset
  save v(out) v(ph_$spad)
  tran 5p 21n
  wrdata skew_$spad.txt v(out) v(ph_$spad)
  alterparam tph_$spad = 1
  destroy all
end
.endc
.end
