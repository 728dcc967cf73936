* meagate dead time: openings at codes 31 and 0 with short and long triggers, hold-off close, re-arm, close
.include ../cells/trigger.spice
.include ../cells/delay_line.spice
.param mc_mm_switch=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* TRIGGER AND CODE
* Four openings through the delay line: code 31 with a 0.5 ns trigger at 2 ns, code 0 with a 12 ns trigger at 20 ns,
* code 0 with a 0.5 ns trigger at 34 ns and code 31 with a 12 ns trigger at 44 ns. A long trigger has to stay high
* through its opening, the window's set and the close. 12 ns covers the 4 ns windows below, and top and top_typ run a
* 20 ns trigger against the real 12 ns window.
Vtrig trig_pin 0 PWL(0 0 2n 0 2.1n {vdd} 2.6n {vdd} 2.7n 0
+ 20n 0 20.1n {vdd} 32.1n {vdd} 32.2n 0
+ 34n 0 34.1n {vdd} 34.6n {vdd} 34.7n 0
+ 44n 0 44.1n {vdd} 56.1n {vdd} 56.2n 0)
Rtrig trig_pin trig 50
Vcode code_pin 0 PWL(0 {vdd} 18n {vdd} 18.1n 0 42n 0 42.1n {vdd})
Rcode code_pin code 50

* WINDOW, HOLD-OFF AND PRE-ARM
* The window opens 2.5 ns after each trigger, after the slowest opening. The first period's window lasts 12 ns: it
* closes on a hold-off at 6 ns, re-arms at its end at 13.4 ns and closes at 16.5 ns. prearm rises 1 ns before each
* end of the hold-off and falls 200 ps after it, as the hold-off's early trip does.
* The other three windows last 4 ns, to save simulated time. Every opening is over 2 ns after the window's set at
* every corner, and nothing is read in the rest of an idle window.
Vwindow window_pin 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0
+ 4.5n 0 4.6n {vdd} 16.5n {vdd} 16.6n 0
+ 22.5n 0 22.6n {vdd} 26.5n {vdd} 26.6n 0
+ 36.5n 0 36.6n {vdd} 40.5n {vdd} 40.6n 0
+ 46.5n 0 46.6n {vdd} 50.5n {vdd} 50.6n 0)
Rwindow window_pin window 50
Vholdoff holdoff_pin 0 PWL(0 {vdd} 0.8n {vdd} 0.9n 0
+ 6n 0 6.1n {vdd} 13.4n {vdd} 13.5n 0)
Rholdoff holdoff_pin holdoff 50
Vprearm prearm_pin 0 PWL(0 0 12.4n 0 12.5n {vdd} 13.6n {vdd} 13.7n 0)
Rprearm prearm_pin prearm 50

* OPENING PATH, SEQUENCER AND ROW
Xtrigger trig window trig_early vdd 0 trigger
Xdelay trig_early ibias code code code code code 0 open vdd 0 delay_line
Xsequencer trig_early open window holdoff prearm kick pd pre_n rel off vdd 0 sequencer
Ctrig_early trig_early 0 15f
Ckick kick 0 8f
Cpd pd 0 8f
Cpre_n pre_n 0 8f
Crel rel 0 8f
Coff off 0 8f

* HELD GATES AFTER A CLOSE
* The operating point leaves the held pull-up gates floating, so they start low, as the last close leaves them.
.ic v(xpixel0.xdriver_a_pug)=0 v(xpixel0.xdriver_b_pug)=0 v(xpixel1.xdriver_a_pug)=0 v(xpixel1.xdriver_b_pug)=0
+ v(xpixel2.xdriver_a_pug)=0 v(xpixel2.xdriver_b_pug)=0 v(xpixel3.xdriver_a_pug)=0 v(xpixel3.xdriver_b_pug)=0
+ v(xpixel4.xdriver_a_pug)=0 v(xpixel4.xdriver_b_pug)=0 v(xpixel5.xdriver_a_pug)=0 v(xpixel5.xdriver_b_pug)=0
+ v(xpixel6.xdriver_a_pug)=0 v(xpixel6.xdriver_b_pug)=0 v(xpixel7.xdriver_a_pug)=0 v(xpixel7.xdriver_b_pug)=0
.ic v(xsequencer.xreplica.pug)=0 v(xsequencer.pug_copy)=0

* PIXELS
* Each anode carries the SPAD's 150 fF junction to its cathode, an AC ground. No photon arrives.
Xpixel0 anode_a0 anode_b0 kick pd pre_n rel off hit0 vdd 0 pixel
Xpixel1 anode_a1 anode_b1 kick pd pre_n rel off hit1 vdd 0 pixel
Xpixel2 anode_a2 anode_b2 kick pd pre_n rel off hit2 vdd 0 pixel
Xpixel3 anode_a3 anode_b3 kick pd pre_n rel off hit3 vdd 0 pixel
Xpixel4 anode_a4 anode_b4 kick pd pre_n rel off hit4 vdd 0 pixel
Xpixel5 anode_a5 anode_b5 kick pd pre_n rel off hit5 vdd 0 pixel
Xpixel6 anode_a6 anode_b6 kick pd pre_n rel off hit6 vdd 0 pixel
Xpixel7 anode_a7 anode_b7 kick pd pre_n rel off hit7 vdd 0 pixel
Ca0 anode_a0 0 150f
Cb0 anode_b0 0 150f
Ca1 anode_a1 0 150f
Cb1 anode_b1 0 150f
Ca2 anode_a2 0 150f
Cb2 anode_b2 0 150f
Ca3 anode_a3 0 150f
Cb3 anode_b3 0 150f
Ca4 anode_a4 0 150f
Cb4 anode_b4 0 150f
Ca5 anode_a5 0 150f
Cb5 anode_b5 0 150f
Ca6 anode_a6 0 150f
Cb6 anode_b6 0 150f
Ca7 anode_a7 0 150f
Cb7 anode_b7 0 150f
Chit0 hit0 0 5f
Chit1 hit1 0 5f
Chit2 hit2 0 5f
Chit3 hit3 0 5f
Chit4 hit4 0 5f
Chit5 hit5 0 5f
Chit6 hit6 0 5f
Chit7 hit7 0 5f

.control
set num_threads=1
save v(holdoff) v(kick) v(pd) v(off)
+ v(xpixel0.xdriver_a_pug) v(xpixel0.xdriver_b_pug) v(xpixel1.xdriver_a_pug) v(xpixel1.xdriver_b_pug)
+ v(xpixel2.xdriver_a_pug) v(xpixel2.xdriver_b_pug) v(xpixel3.xdriver_a_pug) v(xpixel3.xdriver_b_pug)
+ v(xpixel4.xdriver_a_pug) v(xpixel4.xdriver_b_pug) v(xpixel5.xdriver_a_pug) v(xpixel5.xdriver_b_pug)
+ v(xpixel6.xdriver_a_pug) v(xpixel6.xdriver_b_pug) v(xpixel7.xdriver_a_pug) v(xpixel7.xdriver_b_pug)
+ v(anode_a0) v(anode_b0) v(anode_a1) v(anode_b1) v(anode_a2) v(anode_b2) v(anode_a3) v(anode_b3)
+ v(anode_a4) v(anode_b4) v(anode_a5) v(anode_b5) v(anode_a6) v(anode_b6) v(anode_a7) v(anode_b7)
+ v(xpixel0.s_a) v(xpixel0.s_b) v(xpixel1.s_a) v(xpixel1.s_b) v(xpixel2.s_a) v(xpixel2.s_b) v(xpixel3.s_a) v(xpixel3.s_b)
+ v(xpixel4.s_a) v(xpixel4.s_b) v(xpixel5.s_a) v(xpixel5.s_b) v(xpixel6.s_a) v(xpixel6.s_b) v(xpixel7.s_a) v(xpixel7.s_b)
tran 10p 54n 0 50p
set wr_singlescale
set wr_vecnames
wrdata deadtime.txt v(holdoff) v(kick) v(pd) v(off)
+ v(xpixel0.xdriver_a_pug) v(xpixel0.xdriver_b_pug) v(xpixel1.xdriver_a_pug) v(xpixel1.xdriver_b_pug)
+ v(xpixel2.xdriver_a_pug) v(xpixel2.xdriver_b_pug) v(xpixel3.xdriver_a_pug) v(xpixel3.xdriver_b_pug)
+ v(xpixel4.xdriver_a_pug) v(xpixel4.xdriver_b_pug) v(xpixel5.xdriver_a_pug) v(xpixel5.xdriver_b_pug)
+ v(xpixel6.xdriver_a_pug) v(xpixel6.xdriver_b_pug) v(xpixel7.xdriver_a_pug) v(xpixel7.xdriver_b_pug)
+ v(anode_a0) v(anode_b0) v(anode_a1) v(anode_b1) v(anode_a2) v(anode_b2) v(anode_a3) v(anode_b3)
+ v(anode_a4) v(anode_b4) v(anode_a5) v(anode_b5) v(anode_a6) v(anode_b6) v(anode_a7) v(anode_b7)
+ v(xpixel0.s_a) v(xpixel0.s_b) v(xpixel1.s_a) v(xpixel1.s_b) v(xpixel2.s_a) v(xpixel2.s_b) v(xpixel3.s_a) v(xpixel3.s_b)
+ v(xpixel4.s_a) v(xpixel4.s_b) v(xpixel5.s_a) v(xpixel5.s_b) v(xpixel6.s_a) v(xpixel6.s_b) v(xpixel7.s_a) v(xpixel7.s_b)
.endc
.include cpu_time.spice
.end
