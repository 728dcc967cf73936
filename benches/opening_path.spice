.include trim_forced.spice

.subckt opening_path trig ref ibias rst_n anode_a0 anode_a1 anode_a2 anode_a3 anode_a4 anode_a5 anode_a6 anode_a7 anode_b0 anode_b1 anode_b2 anode_b3 anode_b4 anode_b5 anode_b6 anode_b7 window holdoff prearm vdd vss

* TRIGGER AND TRIMMED DELAY
Xtrigger trig window trig_early vdd vss trigger
Xdelay trig_early ibias code0 code1 code2 code3 code4 half open vdd vss delay_line

* BIAS BLOCK
* The bias block's gates on ibias, 306 fF small-signal at tt, 314 at ss_cold and 302 at ff_hot. They hold 60% of
* the node's capacitance, which sets how far a code change kicks ibias and how fast it settles.
Cbias_gates ibias vss 305f

* SEQUENCER AND ROW WIRES
Xsequencer trig_early open window holdoff prearm kick pd pre_n rel off vdd vss sequencer
Ckick kick vss 8f $ the 46 um of the 400 um row between the drawn pixels
Cpd pd vss 8f
Cpre_n pre_n vss 8f
Crel rel vss 8f
Coff off vss 8f
Ctrig_early trig_early vss 15f $ 100 um from the input to the delay line and sequencer

* TIMER INPUTS
* The timers' own inputs, by the charge that each took at its edge in the whole macro at tt: the window's set on open
* and the hold-off's clear on trig_early.
Cwindow_set open vss 5f
Choldoff_clear trig_early vss 2.6f

* PIXELS
Xpixel0 anode_a0 anode_b0 kick pd pre_n rel off hit0 vdd vss pixel
Xpixel1 anode_a1 anode_b1 kick pd pre_n rel off hit1 vdd vss pixel
Xpixel2 anode_a2 anode_b2 kick pd pre_n rel off hit2 vdd vss pixel
Xpixel3 anode_a3 anode_b3 kick pd pre_n rel off hit3 vdd vss pixel
Xpixel4 anode_a4 anode_b4 kick pd pre_n rel off hit4 vdd vss pixel
Xpixel5 anode_a5 anode_b5 kick pd pre_n rel off hit5 vdd vss pixel
Xpixel6 anode_a6 anode_b6 kick pd pre_n rel off hit6 vdd vss pixel
Xpixel7 anode_a7 anode_b7 kick pd pre_n rel off hit7 vdd vss pixel

* TREE INPUTS
* 8.5 fF, the charge that one tree input takes over a full swing at tt, its 25 um branch included
Chit0 hit0 vss 8.5f
Chit1 hit1 vss 8.5f
Chit2 hit2 vss 8.5f
Chit3 hit3 vss 8.5f
Chit4 hit4 vss 8.5f
Chit5 hit5 vss 8.5f
Chit6 hit6 vss 8.5f
Chit7 hit7 vss 8.5f

* TRIM
Xarbiter anode_a0 ref rst early vdd vss arbiter
Xtrim window vss rst_n early code0 code1 code2 code3 code4 half cal_done rst vdd vss trim_logic
.ends opening_path
