.subckt meagate trig ref ibias cal rst_n anode_a0 anode_a1 anode_a2 anode_a3 anode_a4 anode_a5 anode_a6 anode_a7 anode_b0 anode_b1 anode_b2 anode_b3 anode_b4 anode_b5 anode_b6 anode_b7 out code0 code1 code2 code3 code4 cal_done vdd vss

* TRIGGER AND TRIMMED DELAY
Xtrigger trig window trig_early vdd vss trigger
Xdelay trig_early ibias code0 code1 code2 code3 code4 half open vdd vss delay_line

* WINDOW AND HOLD-OFF
Xbias ibias window_bias holdoff_bias vdd vss bias
Xwindow open vss window_bias window window_prearm vdd vss monostable timing=12
Xholdoff out trig_early holdoff_bias holdoff prearm vdd vss monostable timing=7.3 $ 7.29 ns at tt, 7.28 at ss_cold, the shortest corner, 7.55 at ff_hot

* SEQUENCER AND ROW WIRES
Xsequencer trig_early open window holdoff prearm kick pd pre_n rel off vdd vss sequencer
Ckick kick vss 8f $ the 46 um of the 400 um row between the drawn pixels
Cpd pd vss 8f
Cpre_n pre_n vss 8f
Crel rel vss 8f
Coff off vss 8f
Ctrig_early trig_early vss 15f $ 100 um from the input to the delay line and sequencer

* PIXELS AND TREE
Xpixel0 anode_a0 anode_b0 kick pd pre_n rel off hit0 vdd vss pixel
Xpixel1 anode_a1 anode_b1 kick pd pre_n rel off hit1 vdd vss pixel
Xpixel2 anode_a2 anode_b2 kick pd pre_n rel off hit2 vdd vss pixel
Xpixel3 anode_a3 anode_b3 kick pd pre_n rel off hit3 vdd vss pixel
Xpixel4 anode_a4 anode_b4 kick pd pre_n rel off hit4 vdd vss pixel
Xpixel5 anode_a5 anode_b5 kick pd pre_n rel off hit5 vdd vss pixel
Xpixel6 anode_a6 anode_b6 kick pd pre_n rel off hit6 vdd vss pixel
Xpixel7 anode_a7 anode_b7 kick pd pre_n rel off hit7 vdd vss pixel
Xtree hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 out vdd vss tree

* TRIM
Xarbiter anode_a0 ref rst early vdd vss arbiter
Xtrim window cal rst_n early code0 code1 code2 code3 code4 half cal_done rst vdd vss trim_logic
.ends meagate
