* meagate dead time: open, hold-off close, re-arm and window close, then re-arms cut short by the window's end
.include ../cells/trigger.spice
.param mc_mm_switch=1

* SUPPLY
Vdd vdd 0 {vdd}

* TRIGGER AND OPENING EDGE
* open stands in for the delay line, 1 ns after trig and back low once trig_early has fallen.
Vtrig trig_pin 0 PWL(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
Rtrig trig_pin trig 50
Vopen open_pin 0 PWL(0 0 2n 0 2.1n {vdd} 5.5n {vdd} 5.6n 0)
Ropen open_pin open 50

* WINDOW AND HOLD-OFF
* Both start high, which clears the trigger's latch and holds arm low from the operating point.
* One period opens at 2 ns, closes on a hold-off at 5 ns, re-arms at 12.9 ns and closes at 14.35 ns.
* From 20 ns the hold-off ends 1 ns, 500, 200, 100 and 50 ps before the window, one re-arm every 5 ns.
Vwindow window_pin 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0 2.3n 0 2.4n {vdd} 14.3n {vdd} 14.4n 0
+ 20.5n 0 20.6n {vdd} 23n {vdd} 23.1n 0
+ 25.5n 0 25.6n {vdd} 27.5n {vdd} 27.6n 0
+ 30.5n 0 30.6n {vdd} 32.2n {vdd} 32.3n 0
+ 35.5n 0 35.6n {vdd} 37.1n {vdd} 37.2n 0
+ 40.5n 0 40.6n {vdd} 42.05n {vdd} 42.15n 0)
Rwindow window_pin window 50
Vholdoff holdoff_pin 0 PWL(0 {vdd} 0.8n {vdd} 0.9n 0 5n 0 5.1n {vdd} 12.9n {vdd} 13n 0
+ 20n 0 20.1n {vdd} 22n {vdd} 22.1n 0
+ 25n 0 25.1n {vdd} 27n {vdd} 27.1n 0
+ 30n 0 30.1n {vdd} 32n {vdd} 32.1n 0
+ 35n 0 35.1n {vdd} 37n {vdd} 37.1n 0
+ 40n 0 40.1n {vdd} 42n {vdd} 42.1n 0)
Rholdoff holdoff_pin holdoff 50
* prearm rises 1 ns before each end of the hold-off and falls 200 ps after it, as the hold-off's early trip does
Vprearm prearm_pin 0 PWL(0 0 11.9n 0 12n {vdd} 13.1n {vdd} 13.2n 0
+ 21n 0 21.1n {vdd} 22.2n {vdd} 22.3n 0
+ 26n 0 26.1n {vdd} 27.2n {vdd} 27.3n 0
+ 31n 0 31.1n {vdd} 32.2n {vdd} 32.3n 0
+ 36n 0 36.1n {vdd} 37.2n {vdd} 37.3n 0
+ 41n 0 41.1n {vdd} 42.2n {vdd} 42.3n 0)
Rprearm prearm_pin prearm 50

* SEQUENCER AND ROW
Xtrigger trig window trig_early vdd 0 trigger
Xsequencer trig_early open window holdoff prearm kick pd pre_n rel off vdd 0 sequencer
Ctrig_early trig_early 0 15f
Ckick kick 0 60f
Cpd pd 0 60f
Cpre_n pre_n 0 60f
Crel rel 0 60f
Coff off 0 60f

* HELD GATES AFTER A CLOSE
* The operating point leaves the held pull-up gates floating, so they start low, as the last close leaves them.
.ic v(xpixel0.xdriver_a.pug)=0 v(xpixel0.xdriver_b.pug)=0 v(xpixel1.xdriver_a.pug)=0 v(xpixel1.xdriver_b.pug)=0 v(xpixel2.xdriver_a.pug)=0 v(xpixel2.xdriver_b.pug)=0 v(xpixel3.xdriver_a.pug)=0
+ v(xpixel3.xdriver_b.pug)=0 v(xpixel4.xdriver_a.pug)=0 v(xpixel4.xdriver_b.pug)=0 v(xpixel5.xdriver_a.pug)=0 v(xpixel5.xdriver_b.pug)=0 v(xpixel6.xdriver_a.pug)=0 v(xpixel6.xdriver_b.pug)=0 v(xpixel7.xdriver_a.pug)=0 v(xpixel7.xdriver_b.pug)=0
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
save v(window) v(holdoff) v(trig_early) v(kick) v(pd) v(pre_n) v(rel) v(off)
+ v(xpixel0.xdriver_a.pug) v(xpixel0.xdriver_b.pug) v(xpixel1.xdriver_a.pug) v(xpixel1.xdriver_b.pug)
+ v(xpixel2.xdriver_a.pug) v(xpixel2.xdriver_b.pug) v(xpixel3.xdriver_a.pug) v(xpixel3.xdriver_b.pug)
+ v(xpixel4.xdriver_a.pug) v(xpixel4.xdriver_b.pug) v(xpixel5.xdriver_a.pug) v(xpixel5.xdriver_b.pug)
+ v(xpixel6.xdriver_a.pug) v(xpixel6.xdriver_b.pug) v(xpixel7.xdriver_a.pug) v(xpixel7.xdriver_b.pug)
+ v(anode_a0) v(anode_b0) v(anode_a1) v(anode_b1) v(anode_a2) v(anode_b2) v(anode_a3) v(anode_b3)
+ v(anode_a4) v(anode_b4) v(anode_a5) v(anode_b5) v(anode_a6) v(anode_b6) v(anode_a7) v(anode_b7)
+ v(xpixel0.s_a) v(xpixel0.s_b) v(xpixel1.s_a) v(xpixel1.s_b) v(xpixel2.s_a) v(xpixel2.s_b) v(xpixel3.s_a) v(xpixel3.s_b)
+ v(xpixel4.s_a) v(xpixel4.s_b) v(xpixel5.s_a) v(xpixel5.s_b) v(xpixel6.s_a) v(xpixel6.s_b) v(xpixel7.s_a) v(xpixel7.s_b)
tran 2p 45n
set wr_singlescale
set wr_vecnames
wrdata deadtime.txt v(window) v(holdoff) v(trig_early) v(kick) v(pd) v(pre_n) v(rel) v(off)
+ v(xpixel0.xdriver_a.pug) v(xpixel0.xdriver_b.pug) v(xpixel1.xdriver_a.pug) v(xpixel1.xdriver_b.pug)
+ v(xpixel2.xdriver_a.pug) v(xpixel2.xdriver_b.pug) v(xpixel3.xdriver_a.pug) v(xpixel3.xdriver_b.pug)
+ v(xpixel4.xdriver_a.pug) v(xpixel4.xdriver_b.pug) v(xpixel5.xdriver_a.pug) v(xpixel5.xdriver_b.pug)
+ v(xpixel6.xdriver_a.pug) v(xpixel6.xdriver_b.pug) v(xpixel7.xdriver_a.pug) v(xpixel7.xdriver_b.pug)
+ v(anode_a0) v(anode_b0) v(anode_a1) v(anode_b1) v(anode_a2) v(anode_b2) v(anode_a3) v(anode_b3)
+ v(anode_a4) v(anode_b4) v(anode_a5) v(anode_b5) v(anode_a6) v(anode_b6) v(anode_a7) v(anode_b7)
+ v(xpixel0.s_a) v(xpixel0.s_b) v(xpixel1.s_a) v(xpixel1.s_b) v(xpixel2.s_a) v(xpixel2.s_b) v(xpixel3.s_a) v(xpixel3.s_b)
+ v(xpixel4.s_a) v(xpixel4.s_b) v(xpixel5.s_a) v(xpixel5.s_b) v(xpixel6.s_a) v(xpixel6.s_b) v(xpixel7.s_a) v(xpixel7.s_b)
.endc
.end
