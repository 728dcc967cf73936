meagate one pixel under mismatch, a photon in the window and one after the hold-off
.include ../benches/spad.spice

.param tfirst=16n period=25n twidth=4n
.param t_early=2.2n t_inside=9.2n t_pair=11.75n t_late=11.3n t_after=16n

* PHOTONS
.param tp1 = {tfirst + 0*period + t_early}
.param tp2 = {tfirst + 0*period + t_inside}
.param tp3 = {tfirst + 0*period + t_pair}
Vph_a0 ph_a0 0 PWL(0 0 {tp1} 0 {tp1 + 10p} 1 {tp1 + 1n} 1 {tp1 + 1.01n} 0 {tp3} 0 {tp3 + 10p} 1 {tp3 + 1n} 1 {tp3 + 1.01n} 0)
Vph_a1 ph_a1 0 0
Vph_a2 ph_a2 0 0
Vph_a3 ph_a3 0 0
Vph_a4 ph_a4 0 0
Vph_a5 ph_a5 0 0
Vph_a6 ph_a6 0 0
Vph_a7 ph_a7 0 0
Vph_b0 ph_b0 0 PWL(0 0 {tp2} 0 {tp2 + 10p} 1 {tp2 + 1n} 1 {tp2 + 1.01n} 0)
Vph_b1 ph_b1 0 0
Vph_b2 ph_b2 0 0
Vph_b3 ph_b3 0 0
Vph_b4 ph_b4 0 0
Vph_b5 ph_b5 0 0
Vph_b6 ph_b6 0 0
Vph_b7 ph_b7 0 0


* SUPPLY, TRIGGER AND BIAS
Vdd vdd 0 PWL(0 0 5n {vdd})
Vtrig trig_source 0 PULSE(0 {vdd} {tfirst} 100p 100p {twidth} {period})
Rtrig trig_source trig 50
Ibias vdd ibias 10u

* OPENING PATH AT THE MID CODE
Xtrigger trig window trig_early vdd 0 trigger
Xdelay trig_early ibias 0 0 0 0 vdd 0 open vdd 0 delay_line
Xbias ibias window_bias holdoff_bias vdd 0 bias
Xwindow open 0 window_bias window window_prearm vdd 0 monostable timing=12
Xholdoff out trig_early holdoff_bias holdoff prearm vdd 0 monostable timing=7.3
Xsequencer trig_early open window holdoff prearm kick pd pre_n rel off vdd 0 sequencer
Ckick kick 0 8f
Cpd pd 0 8f
Cpre_n pre_n 0 8f
Crel rel 0 8f
Coff off 0 8f
Ctrig_early trig_early 0 15f

* GROUP OF EIGHT AND TREE
Xpixel0 anode_a0 anode_b0 kick pd pre_n rel off hit0 vdd 0 pixel
Xpixel1 anode_a1 anode_b1 kick pd pre_n rel off hit1 vdd 0 pixel
Xpixel2 anode_a2 anode_b2 kick pd pre_n rel off hit2 vdd 0 pixel
Xpixel3 anode_a3 anode_b3 kick pd pre_n rel off hit3 vdd 0 pixel
Xpixel4 anode_a4 anode_b4 kick pd pre_n rel off hit4 vdd 0 pixel
Xpixel5 anode_a5 anode_b5 kick pd pre_n rel off hit5 vdd 0 pixel
Xpixel6 anode_a6 anode_b6 kick pd pre_n rel off hit6 vdd 0 pixel
Xpixel7 anode_a7 anode_b7 kick pd pre_n rel off hit7 vdd 0 pixel
Xtree hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 out vdd 0 tree
Cout out 0 50f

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

.control
set num_threads=1
save v(vdd) v(trig) v(out) v(pd) v(off) v(window) v(holdoff) v(anode_a0) v(xpixel0.s_a) v(xpixel0.s_b) v(ph_a0) v(ph_b0)
tran 10p 41n 0 50p
set wr_singlescale
set wr_vecnames
wrdata pixel_mc.txt v(vdd) v(trig) v(out) v(pd) v(off) v(window) v(holdoff) v(anode_a0) v(xpixel0.s_a) v(xpixel0.s_b) v(ph_a0) v(ph_b0)
echo photon a0 1
echo photon b0 0
echo photon a0 1
.endc
.end
