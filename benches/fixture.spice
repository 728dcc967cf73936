* SUPPLY RAMP
* The ramp reaches the macro's rails vdd and vss through the deck's supply network, supply_ideal.spice or
* supply_bonded.spice.
Vdd supply 0 PWL(0 0 5n {vdd})

* TRIGGER AND REFERENCE, 50 OHM AND 100 PS EDGES
* trig_search and ref_search come from search.spice or idle.spice, in series with the deck's own periods
* trigger widths of the first sixteen periods, twidth unless a deck sets tw0 to tw15
.param tw0={twidth} tw1={twidth} tw2={twidth} tw3={twidth} tw4={twidth} tw5={twidth} tw6={twidth} tw7={twidth} tw8={twidth} tw9={twidth} tw10={twidth} tw11={twidth} tw12={twidth} tw13={twidth} tw14={twidth} tw15={twidth}
Vtrig trig_source trig_search PWL(0 0 {tfirst + 0*period} 0 {tfirst + 0*period + 100p} {vdd} {tfirst + 0*period + 100p + tw0} {vdd} {tfirst + 0*period + 200p + tw0} 0 {tfirst + 1*period} 0 {tfirst + 1*period + 100p} {vdd} {tfirst + 1*period + 100p + tw1} {vdd} {tfirst + 1*period + 200p + tw1} 0 {tfirst + 2*period} 0 {tfirst + 2*period + 100p} {vdd} {tfirst + 2*period + 100p + tw2} {vdd} {tfirst + 2*period + 200p + tw2} 0 {tfirst + 3*period} 0 {tfirst + 3*period + 100p} {vdd} {tfirst + 3*period + 100p + tw3} {vdd} {tfirst + 3*period + 200p + tw3} 0 {tfirst + 4*period} 0 {tfirst + 4*period + 100p} {vdd} {tfirst + 4*period + 100p + tw4} {vdd} {tfirst + 4*period + 200p + tw4} 0 {tfirst + 5*period} 0 {tfirst + 5*period + 100p} {vdd} {tfirst + 5*period + 100p + tw5} {vdd} {tfirst + 5*period + 200p + tw5} 0 {tfirst + 6*period} 0 {tfirst + 6*period + 100p} {vdd} {tfirst + 6*period + 100p + tw6} {vdd} {tfirst + 6*period + 200p + tw6} 0 {tfirst + 7*period} 0 {tfirst + 7*period + 100p} {vdd} {tfirst + 7*period + 100p + tw7} {vdd} {tfirst + 7*period + 200p + tw7} 0 {tfirst + 8*period} 0 {tfirst + 8*period + 100p} {vdd} {tfirst + 8*period + 100p + tw8} {vdd} {tfirst + 8*period + 200p + tw8} 0 {tfirst + 9*period} 0 {tfirst + 9*period + 100p} {vdd} {tfirst + 9*period + 100p + tw9} {vdd} {tfirst + 9*period + 200p + tw9} 0 {tfirst + 10*period} 0 {tfirst + 10*period + 100p} {vdd} {tfirst + 10*period + 100p + tw10} {vdd} {tfirst + 10*period + 200p + tw10} 0 {tfirst + 11*period} 0 {tfirst + 11*period + 100p} {vdd} {tfirst + 11*period + 100p + tw11} {vdd} {tfirst + 11*period + 200p + tw11} 0 {tfirst + 12*period} 0 {tfirst + 12*period + 100p} {vdd} {tfirst + 12*period + 100p + tw12} {vdd} {tfirst + 12*period + 200p + tw12} 0 {tfirst + 13*period} 0 {tfirst + 13*period + 100p} {vdd} {tfirst + 13*period + 100p + tw13} {vdd} {tfirst + 13*period + 200p + tw13} 0 {tfirst + 14*period} 0 {tfirst + 14*period + 100p} {vdd} {tfirst + 14*period + 100p + tw14} {vdd} {tfirst + 14*period + 200p + tw14} 0 {tfirst + 15*period} 0 {tfirst + 15*period + 100p} {vdd} {tfirst + 15*period + 100p + tw15} {vdd} {tfirst + 15*period + 200p + tw15} 0)
Rtrig trig_source trig 50
Vref ref_source ref_search PULSE(0 {vdd} {tfirst + 1n} 100p 100p {twidth} {period})
Rref ref_source ref 50

* BIAS AND CONTROL
* rst_n is held low until 20 ns after the supply has settled, as a power-on reset would
Ibias vdd ibias 10u
Vrst rst_source 0 PWL(0 0 25n 0 25.1n {vdd})
Rrst rst_source rst_n 50
Rcal cal_source cal 50

* SPADS
Xspad_a0 anode_a0 ph_a0 spad
Xspad_a1 anode_a1 ph_a1 spad
Xspad_a2 anode_a2 ph_a2 spad
Xspad_a3 anode_a3 ph_a3 spad
Xspad_a4 anode_a4 ph_a4 spad
Xspad_a5 anode_a5 ph_a5 spad
Xspad_a6 anode_a6 ph_a6 spad
Xspad_a7 anode_a7 ph_a7 spad
Xspad_b0 anode_b0 ph_b0 spad
Xspad_b1 anode_b1 ph_b1 spad
Xspad_b2 anode_b2 ph_b2 spad
Xspad_b3 anode_b3 ph_b3 spad
Xspad_b4 anode_b4 ph_b4 spad
Xspad_b5 anode_b5 ph_b5 spad
Xspad_b6 anode_b6 ph_b6 spad
Xspad_b7 anode_b7 ph_b7 spad

* MACRO
Xdut trig ref ibias cal rst_n anode_a0 anode_a1 anode_a2 anode_a3 anode_a4 anode_a5 anode_a6 anode_a7 anode_b0 anode_b1 anode_b2 anode_b3 anode_b4 anode_b5 anode_b6 anode_b7 out code0 code1 code2 code3 code4 cal_done vdd vss meagate
Cout out 0 50f
