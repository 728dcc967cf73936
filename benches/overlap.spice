* meagate overlap of precharge and release: re-arms cut short by the window's end

* SUPPLY
Vdd vdd 0 {vdd}

* WINDOW, HOLD-OFF AND PRE-ARM
* The window and the hold-off start high, so the sequencer starts closed. From 5 ns the hold-off ends 1 ns, 500,
* 200, 100 and 50 ps before the window, one re-arm every 5 ns. prearm rises 1 ns before each end of the hold-off and
* falls 200 ps after it, as the hold-off's early trip does.
Vwindow window_pin 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0
+ 5.5n 0 5.6n {vdd} 8n {vdd} 8.1n 0
+ 10.5n 0 10.6n {vdd} 12.5n {vdd} 12.6n 0
+ 15.5n 0 15.6n {vdd} 17.2n {vdd} 17.3n 0
+ 20.5n 0 20.6n {vdd} 22.1n {vdd} 22.2n 0
+ 25.5n 0 25.6n {vdd} 27.05n {vdd} 27.15n 0)
Rwindow window_pin window 50
Vholdoff holdoff_pin 0 PWL(0 {vdd} 0.8n {vdd} 0.9n 0
+ 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0
+ 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0
+ 15n 0 15.1n {vdd} 17n {vdd} 17.1n 0
+ 20n 0 20.1n {vdd} 22n {vdd} 22.1n 0
+ 25n 0 25.1n {vdd} 27n {vdd} 27.1n 0)
Rholdoff holdoff_pin holdoff 50
Vprearm prearm_pin 0 PWL(0 0
+ 6n 0 6.1n {vdd} 7.2n {vdd} 7.3n 0
+ 11n 0 11.1n {vdd} 12.2n {vdd} 12.3n 0
+ 16n 0 16.1n {vdd} 17.2n {vdd} 17.3n 0
+ 21n 0 21.1n {vdd} 22.2n {vdd} 22.3n 0
+ 26n 0 26.1n {vdd} 27.2n {vdd} 27.3n 0)
Rprearm prearm_pin prearm 50

* SEQUENCER AND ROW
* No trigger arrives, so trig_early and open stay low, as they do after a close.
Xsequencer 0 0 window holdoff prearm kick pd pre_n rel off vdd 0 sequencer
Ckick kick 0 8f
Cpd pd 0 8f
Cpre_n pre_n 0 8f
Crel rel 0 8f
Coff off 0 8f

* HELD GATES AFTER A CLOSE
.ic v(xpixel0.xdriver_a_pug)=0 v(xpixel0.xdriver_b_pug)=0 v(xpixel1.xdriver_a_pug)=0 v(xpixel1.xdriver_b_pug)=0
+ v(xpixel2.xdriver_a_pug)=0 v(xpixel2.xdriver_b_pug)=0 v(xpixel3.xdriver_a_pug)=0 v(xpixel3.xdriver_b_pug)=0
+ v(xpixel4.xdriver_a_pug)=0 v(xpixel4.xdriver_b_pug)=0 v(xpixel5.xdriver_a_pug)=0 v(xpixel5.xdriver_b_pug)=0
+ v(xpixel6.xdriver_a_pug)=0 v(xpixel6.xdriver_b_pug)=0 v(xpixel7.xdriver_a_pug)=0 v(xpixel7.xdriver_b_pug)=0
.ic v(xsequencer.xreplica.pug)=0 v(xsequencer.pug_copy)=0

* PIXELS
* Eight extracted pixels load the row. pixel_mc's linear row loads in their place released pre_n 35 ps later at tt
* and 20 ps later at ff_hot, and cut gap_ps by 22 and 10 ps.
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
save v(pre_n) v(rel)
tran 10p 30n 0 50p
set wr_singlescale
set wr_vecnames
wrdata overlap.txt v(pre_n) v(rel)
.endc
.include cpu_time.spice
.end
