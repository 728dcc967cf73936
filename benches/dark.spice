* NO PHOTONS
Vph_a0 ph_a0 0 0
Vph_a1 ph_a1 0 0
Vph_a2 ph_a2 0 0
Vph_a3 ph_a3 0 0
Vph_a4 ph_a4 0 0
Vph_a5 ph_a5 0 0
Vph_a6 ph_a6 0 0
Vph_a7 ph_a7 0 0
Vph_b0 ph_b0 0 0
Vph_b1 ph_b1 0 0
Vph_b2 ph_b2 0 0
Vph_b3 ph_b3 0 0
Vph_b4 ph_b4 0 0
Vph_b5 ph_b5 0 0
Vph_b6 ph_b6 0 0
Vph_b7 ph_b7 0 0
