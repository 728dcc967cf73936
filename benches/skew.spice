meagate detection-to-output skew on the eight pixels and the tree, a photon on each SPAD in its own period
.include ../benches/spad.spice

* Each period opens the row, takes one photon and closes on it, with the sequencer's edges from a whole-circuit run at
* tt. kick, off's release and rel are held longer than at tt, so the anodes are down before off falls and the pull-up
* gates are discharged at ss_cold too. The photon sits where the whole circuit's photon sits at tt, 2.1 ns after the
* anodes' 50% point.
.param start=2n period=10n edge=100p tphoton=3n

* SUPPLY
Vdd vdd 0 {vdd}

* SEQUENCER INPUTS, 100 PS EDGES, REPEATED EVERY PERIOD
* rel is high for the first nanosecond, as the sequencer pulses it at power-up, so the held gates start low.
Vtrig_early trig_early 0 PWL(0 0 {start} 0 {start + 0.10n} 0 {start + 0.10n + edge} {vdd} {start + 1.05n} {vdd}
+ {start + 1.05n + edge} 0 {start + period} 0) r={start}
Vpre_p pre_p 0 PWL(0 0 {start} 0 {start + 0.21n} 0 {start + 0.21n + edge} {vdd} {start + 1.48n} {vdd}
+ {start + 1.48n + edge} 0 {start + period} 0) r={start}
Vpd_n pd_n 0 PWL(0 {vdd} {start} {vdd} {start + 0.58n} {vdd} {start + 0.58n + edge} 0 {start + 4.23n} 0
+ {start + 4.23n + edge} {vdd} {start + period} {vdd}) r={start}
Vwindow window 0 PWL(0 0 {start} 0 {start + 0.73n} 0 {start + 0.73n + edge} {vdd} {start + 5.5n} {vdd}
+ {start + 5.5n + edge} 0 {start + period} 0) r={start}
Vend1 end1 0 PWL(0 {vdd} {start} {vdd} {start + 1.33n} {vdd} {start + 1.33n + edge} 0 {start + 4.87n} 0
+ {start + 4.87n + edge} {vdd} {start + period} {vdd}) r={start}
Vkick_end kick_end 0 PWL(0 0 {start} 0 {start + 1.40n} 0 {start + 1.40n + edge} {vdd} {start + 4.93n} {vdd}
+ {start + 4.93n + edge} 0 {start + period} 0) r={start}
Vsense_ok sense_ok 0 PWL(0 0 {start} 0 {start + 1.45n} 0 {start + 1.45n + edge} {vdd} {start + 5.05n} {vdd}
+ {start + 5.05n + edge} 0 {start + period} 0) r={start}
Vhold_n hold_n 0 PWL(0 {vdd} {start} {vdd} {start + 4.0n} {vdd} {start + 4.0n + edge} 0 {start + 6.0n} 0
+ {start + 6.0n + edge} {vdd} {start + period} {vdd}) r={start}
Vrel_h rel_h 0 PWL(0 0 1n 0 {1n + edge} {vdd} {start} {vdd} {start + 5.23n} {vdd} {start + 5.23n + edge} 0
+ {start + 6.43n} 0 {start + 6.43n + edge} {vdd} {start + period} {vdd}) r={start}

* PD
* copy of the sequencer's Xpd
XMpd_n pd pd_n 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpd_p pd pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* KICK
* copy of the sequencer's kick gate, kick = not(pd_n or kick_end)
XMkick_pend kick_top kick_end vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=6.09 as=12.18 pd=42.58 ps=84.58
XMkick_ppd kick pd_n kick_top vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=12.18 as=6.09 pd=84.58 ps=42.58
XMkick_npd kick pd_n 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
XMkick_nend kick kick_end 0 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78

* PRE_N
* copy of the sequencer's precharge gate, pre_n = not(pre_p or trig_early and end1)
XMpre_n pre_n pre_p 0 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
XMpre_ntrig pre_n trig_early pre_foot 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.65 as=1.83 pd=25.78 ps=12.9
XMpre_nend pre_foot end1 0 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=1.83 as=3.65 pd=12.9 ps=25.78
XMpre_p pre_top pre_p vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=2.44 as=4.87 pd=17.1 ps=34.18
XMpre_ptrig pre_n trig_early pre_top vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=0.61 pd=8.98 ps=4.5
XMpre_pend pre_n end1 pre_top vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=1.83 pd=25.78 ps=12.9

* REL
* copy of the sequencer's Xrel
XMrel_n rel rel_h 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMrel_p rel rel_h vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18

* OFF
* copy of the sequencer's off gate, low while sense_ok and either trig_early or window and hold_n
XMoff_nsense off sense_ok off_a 0 sky130_fd_pr__nfet_01v8 w=14.7 l=0.15 ad=4.26 as=2.13 pd=30 ps=15.1
XMoff_ntrig off_a trig_early 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.91 as=1.83 pd=6.59 ps=13.18
XMoff_nwindow off_a window off_b 0 sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 ad=2.44 as=2.44 pd=17.1 ps=17.1
XMoff_nhold off_b hold_n 0 0 sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 ad=2.44 as=4.87 pd=17.1 ps=34.38
XMoff_psense off sense_ok vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMoff_ptrig off trig_early off_c vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.19 as=1.1 pd=15.7 ps=7.86
XMoff_pwindow off_c window vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=1.1 as=2.19 pd=7.86 ps=15.7
XMoff_phold off_c hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=1.1 as=2.19 pd=7.86 ps=15.7

* ROW WIRES
Ckick kick 0 8f
Cpd pd 0 8f
Cpre_n pre_n 0 8f
Crel rel 0 8f
Coff off 0 8f

* PIXELS AND TREE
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

* ARBITER ON ANODE_A0
* ref pulses 1.0 ns after each trigger, as in the whole-circuit benches. Held low it left a0 4.4 ps earlier at tt, so
* the pulsed reference is the worse case. rst is high for the first nanosecond, as the power-on reset holds it, so the
* decision latch starts cleared, and then stays low as in operation.
Vrst rst 0 PWL(0 {vdd} 1n {vdd} {1n + edge} 0)
Vref ref 0 PWL(0 0 {start} 0 {start + 1.01n} 0 {start + 1.01n + edge} {vdd} {start + 5.11n} {vdd}
+ {start + 5.11n + edge} 0 {start + period} 0) r={start}
Xarbiter anode_a0 ref rst early vdd 0 arbiter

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

* PHOTONS
Vph_a0 ph_a0 0 PWL(0 0 {start + 0*period + tphoton} 0 {start + 0*period + tphoton + 10p} 1)
Vph_b0 ph_b0 0 PWL(0 0 {start + 1*period + tphoton} 0 {start + 1*period + tphoton + 10p} 1)
Vph_a1 ph_a1 0 PWL(0 0 {start + 2*period + tphoton} 0 {start + 2*period + tphoton + 10p} 1)
Vph_b1 ph_b1 0 PWL(0 0 {start + 3*period + tphoton} 0 {start + 3*period + tphoton + 10p} 1)
Vph_a2 ph_a2 0 PWL(0 0 {start + 4*period + tphoton} 0 {start + 4*period + tphoton + 10p} 1)
Vph_b2 ph_b2 0 PWL(0 0 {start + 5*period + tphoton} 0 {start + 5*period + tphoton + 10p} 1)
Vph_a3 ph_a3 0 PWL(0 0 {start + 6*period + tphoton} 0 {start + 6*period + tphoton + 10p} 1)
Vph_b3 ph_b3 0 PWL(0 0 {start + 7*period + tphoton} 0 {start + 7*period + tphoton + 10p} 1)
Vph_a4 ph_a4 0 PWL(0 0 {start + 8*period + tphoton} 0 {start + 8*period + tphoton + 10p} 1)
Vph_b4 ph_b4 0 PWL(0 0 {start + 9*period + tphoton} 0 {start + 9*period + tphoton + 10p} 1)
Vph_a5 ph_a5 0 PWL(0 0 {start + 10*period + tphoton} 0 {start + 10*period + tphoton + 10p} 1)
Vph_b5 ph_b5 0 PWL(0 0 {start + 11*period + tphoton} 0 {start + 11*period + tphoton + 10p} 1)
Vph_a6 ph_a6 0 PWL(0 0 {start + 12*period + tphoton} 0 {start + 12*period + tphoton + 10p} 1)
Vph_b6 ph_b6 0 PWL(0 0 {start + 13*period + tphoton} 0 {start + 13*period + tphoton + 10p} 1)
Vph_a7 ph_a7 0 PWL(0 0 {start + 14*period + tphoton} 0 {start + 14*period + tphoton + 10p} 1)
Vph_b7 ph_b7 0 PWL(0 0 {start + 15*period + tphoton} 0 {start + 15*period + tphoton + 10p} 1)

.control
set num_threads=1
save v(out) v(ph_a0) v(ph_b0) v(ph_a1) v(ph_b1) v(ph_a2) v(ph_b2) v(ph_a3) v(ph_b3) v(ph_a4) v(ph_b4) v(ph_a5) v(ph_b5) v(ph_a6) v(ph_b6) v(ph_a7) v(ph_b7)
* to 2 ns after the last photon
tran 10p 157n 0 50p
set wr_singlescale
set wr_vecnames
wrdata skew.txt v(out) v(ph_a0) v(ph_b0) v(ph_a1) v(ph_b1) v(ph_a2) v(ph_b2) v(ph_a3) v(ph_b3) v(ph_a4) v(ph_b4) v(ph_a5) v(ph_b5) v(ph_a6) v(ph_b6) v(ph_a7) v(ph_b7)
.endc
.include cpu_time.spice
.end
