trim code sweep on the opening path, one trigger a code
.include @HEADER@
.temp 27
.include @CELLS@
.include @NETLIST@
.include @TOP@
.option method=gear

* TRIGGER, REFERENCE, CODE AND TIMERS
* Written by benches/trim.py. ref rises 1.00 ns after each trigger, as in the search. Each code is set 3 ns after the
* trigger before it, once that opening is over, because a code change kicks ibias through the legs' drains: set 5 ns
* before its trigger, an opening still moved by up to 14 ps with the code of the period before. The first trigger and
* any code more than two codes from the one before wait the whole circuit's 20 ns period, and the rest 10 ns. The
* first trigger after the supply ramp is not measured, and the chosen code runs twice. Hold-off and pre-arm idle low.
* The window is set against anode_a0's fall as the window timer set it in the search, and closes as long before the
* next trigger as the search's window did. The search runs at 27 C, so at -20 and 85 C both may sit some tens of ps
* off; a set 50 ps later moved an opening by 0.5 ps at tt.
@SOURCES@

* SUPPLY AND BIAS
Vdd vdd 0 PWL(0 0 1n {vdd})
Ibias vdd ibias 10u
Vrst rst_n 0 0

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

* OPENING PATH
Xdut trig ref ibias rst_n anode_a0 anode_a1 anode_a2 anode_a3 anode_a4 anode_a5 anode_a6 anode_a7 anode_b0 anode_b1 anode_b2 anode_b3 anode_b4 anode_b5 anode_b6 anode_b7 window holdoff prearm vdd 0 opening_path

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(trig) v(anode_a0)
tran 10p @STOP@ 0 50p
wrdata codes.txt v(trig) v(anode_a0)
.endc
.end
