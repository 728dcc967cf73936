meagate one pixel under mismatch, a photon in the window and one after the hold-off
.include ../benches/spad.spice

.param tfirst=16n period=25n twidth=4n
.param t_early=2.2n t_inside=9.2n t_pair=11.75n t_late=11.3n t_after=16n

* PHOTONS
.param tp1 = {tfirst + 0*period + t_early}
.param tp2 = {tfirst + 0*period + t_inside}
.param tp3 = {tfirst + 0*period + t_pair}
Vph_a0 ph_a0 0 PWL(0 0 {tp1} 0 {tp1 + 10p} 1 {tp1 + 1n} 1 {tp1 + 1.01n} 0 {tp3} 0 {tp3 + 10p} 1 {tp3 + 1n} 1 {tp3 + 1.01n} 0)
Vph_b0 ph_b0 0 PWL(0 0 {tp2} 0 {tp2 + 10p} 1 {tp2 + 1n} 1 {tp2 + 1.01n} 0)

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

* SEVEN IDLE PIXELS
* Row pins of one extracted pixel with 150 fF anodes, each charged in turn at ss_cold in the order of an opening
* and a close, mean of both edges: kick 13.5 fF, pd 20.8, pre_n 15.6, rel 10.2 and off 12.7 (1 to 4% more at tt,
* 2 to 8% more at ff_hot). The couplings between row nets (kick-pd 4.08 fF, pd-rel 4.02, off-rel 1.71, off-pre_n
* 0.18) stay between the nets, since those nets switch at different times, and the rest of each load goes to ground.
Cidle_kick kick 0 65.8f
Cidle_pd pd 0 88.6f
Cidle_pre_n pre_n 0 108f
Cidle_rel rel 0 31.6f
Cidle_off off 0 75.7f
Cidle_kick_pd kick pd 28.6f
Cidle_pd_rel pd rel 28.2f
Cidle_off_rel off rel 12f
Cidle_off_pre_n off pre_n 1.3f

* PIXEL 0 AND TREE
* An idle pixel holds its tree input low.
Xpixel0 anode_a0 anode_b0 kick pd pre_n rel off hit0 vdd 0 pixel
Xtree hit0 0 0 0 0 0 0 0 out vdd 0 tree
Cout out 0 50f

* SPADS
Xspad_a0 anode_a0 ph_a0 spad
Xspad_b0 anode_b0 ph_b0 spad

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
.include cpu_time.spice
.end
