model code sweep, the 32 codes one trigger each on the opening path
.include @HEADER@
.temp 27
.include @CELLS@
.include @NETLIST@
.include @TOP@
.option method=gear

* TRIGGER, CODE AND TIMERS
* Written by benches/model.py for each of the two transients. Each code is set 3 ns after the trigger before it, once
* that opening is over, and each transient starts with an unmeasured period at the code before its first, so every
* code follows the one before it, code 0 after code 31. The first measured trigger waits the whole circuit's 20 ns
* period, since ibias is still settling from the supply ramp and from the large code change: at a 10 ns period code 0
* opened 14 ps early at tt. The codes after it, one step apart, wait 10 ns. Hold-off and pre-arm idle low. The window
* is set after each open, and closes as long before the next trigger, as the block deck's whole circuit has it.
@SOURCES@

* SUPPLY AND BIAS
Vdd vdd 0 PWL(0 0 1n {vdd})
Ibias vdd ibias 10u
Vrst rst_n 0 0

* REFERENCE
* ref idles low, as in the block simulations
Vref ref_source 0 0
Rref ref_source ref 50

* SPAD JUNCTIONS
* junctions only, as in the trim bench, since the bench SPAD's comparators cut the time step at every anode edge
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
* The starved ramp needs 20 ps steps. At 100 ps, the opening at ff_hot came out up to 25 ps early,
* unevenly from code to code.
tran 10p @STOP@ 0 20p
wrdata @WAVES@ v(trig) v(anode_a0)
.endc
.end
