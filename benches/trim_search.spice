trim search at 27 C on the whole circuit
.include @HEADER@
.temp 27
.include @CELLS@
.include @NETLIST@
.include @TOP@
.option method=gear
.param tfirst=26n period=20n

* SUPPLY AND RESET
* rst_n is held low until 20 ns after the supply has settled, as a power-on reset would
Vdd vdd 0 PWL(0 0 5n {vdd})
Ibias vdd ibias 10u
Vrst rst_source 0 PWL(0 0 25n 0 25.1n {vdd})
Rrst rst_source rst_n 50

* CALIBRATION
* cal rises after the first trigger, whose decision at code 10000 is the first one after the ramp; that
* trigger's window end samples cal, the next one starts the search, and it takes one trigger a trial
Vcal cal_source 0 PWL(0 0 {tfirst + 1.5n} 0 {tfirst + 1.6n} {vdd})
Rcal cal_source cal 50

* TRIGGER AND REFERENCE
* a 20 ns period still lets the anodes return to vdd before the next trigger at ss, and shortens the search
Vtrig trig_source 0 PULSE(0 {vdd} {tfirst} 100p 100p 4n {period})
Rtrig trig_source trig 50
Vref ref_source 0 PULSE(0 {vdd} {tfirst + 1n} 100p 100p 4n {period})
Rref ref_source ref 50

* SPAD JUNCTIONS
* with no photon the bench SPAD model is only its junction, and its comparators would cut the step at
* every anode edge, so the junctions stand alone here
Vcathode cathode 0 21.5
Cspad_a0 anode_a0 cathode 150f
Cspad_a1 anode_a1 cathode 150f
Cspad_a2 anode_a2 cathode 150f
Cspad_a3 anode_a3 cathode 150f
Cspad_a4 anode_a4 cathode 150f
Cspad_a5 anode_a5 cathode 150f
Cspad_a6 anode_a6 cathode 150f
Cspad_a7 anode_a7 cathode 150f
Cspad_b0 anode_b0 cathode 150f
Cspad_b1 anode_b1 cathode 150f
Cspad_b2 anode_b2 cathode 150f
Cspad_b3 anode_b3 cathode 150f
Cspad_b4 anode_b4 cathode 150f
Cspad_b5 anode_b5 cathode 150f
Cspad_b6 anode_b6 cathode 150f
Cspad_b7 anode_b7 cathode 150f

* MACRO
Xdut trig ref ibias cal rst_n anode_a0 anode_a1 anode_a2 anode_a3 anode_a4 anode_a5 anode_a6 anode_a7 anode_b0 anode_b1 anode_b2 anode_b3 anode_b4 anode_b5 anode_b6 anode_b7 out code0 code1 code2 code3 code4 cal_done vdd 0 meagate
Cout out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(trig) v(ref) v(anode_a0) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done) v(xdut.early) v(xdut.window)
tran 10p 182n 0 50p
wrdata search.txt v(trig) v(ref) v(anode_a0) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done) v(xdut.early) v(xdut.window)
.endc
.end
