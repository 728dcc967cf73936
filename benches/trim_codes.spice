trim code sweep, one trigger a code
.include @HEADER@
.temp 27
.include @CELLS@
.include @NETLIST@
.include @TOP@
.option method=gear
.param tfirst=6n period=20n
.param code_dummy=31 code_untrimmed=16 code_longest=0 code_shortest=31
.param code_below=15 code_above=17 code_settle=16 code_chosen=16
.func bit0(c) {c - 2*floor(c/2)}
.func bit1(c) {floor(c/2) - 2*floor(c/4)}
.func bit2(c) {floor(c/4) - 2*floor(c/8)}
.func bit3(c) {floor(c/8) - 2*floor(c/16)}
.func bit4(c) {floor(c/16) - 2*floor(c/32)}

* FORCED CODE
* each code is set 5 ns before its trigger, after the previous window has closed even at code 0 at ss_cold. Set
* 2.5 ns before, an opening still moved by up to 20 ps with the code of the period before, because a code change
* kicks ibias through the legs' drains. The first trigger after the supply ramp is not measured, and the chosen
* code runs twice.
Vforced0 forced0 0 PWL(0 {vdd*bit0(code_dummy)} {tfirst + 1*period - 5n} {vdd*bit0(code_dummy)} {tfirst + 1*period - 4.95n} {vdd*bit0(code_untrimmed)} {tfirst + 2*period - 5n} {vdd*bit0(code_untrimmed)} {tfirst + 2*period - 4.95n} {vdd*bit0(code_longest)} {tfirst + 3*period - 5n} {vdd*bit0(code_longest)} {tfirst + 3*period - 4.95n} {vdd*bit0(code_shortest)} {tfirst + 4*period - 5n} {vdd*bit0(code_shortest)} {tfirst + 4*period - 4.95n} {vdd*bit0(code_below)} {tfirst + 5*period - 5n} {vdd*bit0(code_below)} {tfirst + 5*period - 4.95n} {vdd*bit0(code_above)} {tfirst + 6*period - 5n} {vdd*bit0(code_above)} {tfirst + 6*period - 4.95n} {vdd*bit0(code_settle)} {tfirst + 7*period - 5n} {vdd*bit0(code_settle)} {tfirst + 7*period - 4.95n} {vdd*bit0(code_chosen)})
Vforced1 forced1 0 PWL(0 {vdd*bit1(code_dummy)} {tfirst + 1*period - 5n} {vdd*bit1(code_dummy)} {tfirst + 1*period - 4.95n} {vdd*bit1(code_untrimmed)} {tfirst + 2*period - 5n} {vdd*bit1(code_untrimmed)} {tfirst + 2*period - 4.95n} {vdd*bit1(code_longest)} {tfirst + 3*period - 5n} {vdd*bit1(code_longest)} {tfirst + 3*period - 4.95n} {vdd*bit1(code_shortest)} {tfirst + 4*period - 5n} {vdd*bit1(code_shortest)} {tfirst + 4*period - 4.95n} {vdd*bit1(code_below)} {tfirst + 5*period - 5n} {vdd*bit1(code_below)} {tfirst + 5*period - 4.95n} {vdd*bit1(code_above)} {tfirst + 6*period - 5n} {vdd*bit1(code_above)} {tfirst + 6*period - 4.95n} {vdd*bit1(code_settle)} {tfirst + 7*period - 5n} {vdd*bit1(code_settle)} {tfirst + 7*period - 4.95n} {vdd*bit1(code_chosen)})
Vforced2 forced2 0 PWL(0 {vdd*bit2(code_dummy)} {tfirst + 1*period - 5n} {vdd*bit2(code_dummy)} {tfirst + 1*period - 4.95n} {vdd*bit2(code_untrimmed)} {tfirst + 2*period - 5n} {vdd*bit2(code_untrimmed)} {tfirst + 2*period - 4.95n} {vdd*bit2(code_longest)} {tfirst + 3*period - 5n} {vdd*bit2(code_longest)} {tfirst + 3*period - 4.95n} {vdd*bit2(code_shortest)} {tfirst + 4*period - 5n} {vdd*bit2(code_shortest)} {tfirst + 4*period - 4.95n} {vdd*bit2(code_below)} {tfirst + 5*period - 5n} {vdd*bit2(code_below)} {tfirst + 5*period - 4.95n} {vdd*bit2(code_above)} {tfirst + 6*period - 5n} {vdd*bit2(code_above)} {tfirst + 6*period - 4.95n} {vdd*bit2(code_settle)} {tfirst + 7*period - 5n} {vdd*bit2(code_settle)} {tfirst + 7*period - 4.95n} {vdd*bit2(code_chosen)})
Vforced3 forced3 0 PWL(0 {vdd*bit3(code_dummy)} {tfirst + 1*period - 5n} {vdd*bit3(code_dummy)} {tfirst + 1*period - 4.95n} {vdd*bit3(code_untrimmed)} {tfirst + 2*period - 5n} {vdd*bit3(code_untrimmed)} {tfirst + 2*period - 4.95n} {vdd*bit3(code_longest)} {tfirst + 3*period - 5n} {vdd*bit3(code_longest)} {tfirst + 3*period - 4.95n} {vdd*bit3(code_shortest)} {tfirst + 4*period - 5n} {vdd*bit3(code_shortest)} {tfirst + 4*period - 4.95n} {vdd*bit3(code_below)} {tfirst + 5*period - 5n} {vdd*bit3(code_below)} {tfirst + 5*period - 4.95n} {vdd*bit3(code_above)} {tfirst + 6*period - 5n} {vdd*bit3(code_above)} {tfirst + 6*period - 4.95n} {vdd*bit3(code_settle)} {tfirst + 7*period - 5n} {vdd*bit3(code_settle)} {tfirst + 7*period - 4.95n} {vdd*bit3(code_chosen)})
Vforced4 forced4 0 PWL(0 {vdd*bit4(code_dummy)} {tfirst + 1*period - 5n} {vdd*bit4(code_dummy)} {tfirst + 1*period - 4.95n} {vdd*bit4(code_untrimmed)} {tfirst + 2*period - 5n} {vdd*bit4(code_untrimmed)} {tfirst + 2*period - 4.95n} {vdd*bit4(code_longest)} {tfirst + 3*period - 5n} {vdd*bit4(code_longest)} {tfirst + 3*period - 4.95n} {vdd*bit4(code_shortest)} {tfirst + 4*period - 5n} {vdd*bit4(code_shortest)} {tfirst + 4*period - 4.95n} {vdd*bit4(code_below)} {tfirst + 5*period - 5n} {vdd*bit4(code_below)} {tfirst + 5*period - 4.95n} {vdd*bit4(code_above)} {tfirst + 6*period - 5n} {vdd*bit4(code_above)} {tfirst + 6*period - 4.95n} {vdd*bit4(code_settle)} {tfirst + 7*period - 5n} {vdd*bit4(code_settle)} {tfirst + 7*period - 4.95n} {vdd*bit4(code_chosen)})

* SUPPLY AND BIAS
Vdd vdd 0 PWL(0 0 1n {vdd})
Ibias vdd ibias 10u
Vrst rst_n 0 0
Vcal cal 0 0

* TRIGGER AND REFERENCE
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
save v(trig) v(anode_a0)
* 20 ps steps, as in the model's decks: at 50 ps the starved ramp opened up to 18 ps early at ff_hot
tran 10p 149n 0 20p
wrdata codes.txt v(trig) v(anode_a0)
.endc
.end
