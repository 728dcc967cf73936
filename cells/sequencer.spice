.include gates.spice
.include driver.spice
.include sense.spice

.subckt sequencer trig_early open window holdoff prearm kick pd pre_n rel off vdd vss
* HOLD-OFF INPUT
Xhold_n holdoff hold_n vdd vss inv wn=4.2 wp=8.4 $ starts a re-arm: pd_n, pre_n and off

* PD AND KICK
* pd_n is low while the pull-up gates are precharged and either open or window and not holdoff is high. Both the
* opening and the re-arm reach kick through two gates, and the close reaches pd_n in one, so no input waits for a
* request signal of its own.
XMset_open pd_n open set_foot vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.92 as=1.46 pd=20.74 ps=10.38 $ the opening, nearest the output
XMset_hold pd_n hold_n rearm_foot vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=1.26 pd=17.38 ps=8.7 $ the re-arm, nearest the output
XMset_window rearm_foot window set_foot vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=1.26 as=1.26 pd=8.7 ps=8.7
XMset_ready set_foot ready vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78 $ the interlock, settled long before open
XMclear_ready pd_n ready vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMclear_open pd_n open clear_mid vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.49 pd=7.3 ps=3.94
XMclear_window clear_mid window vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.49 as=0.97 pd=3.94 ps=7.3
XMclear_hold clear_mid hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.49 as=0.97 pd=3.94 ps=7.3
Xpd pd_n pd vdd vss inv wn=1.68 wp=4.2 $ 17 keeper gates and 60 fF of row wire
* kick = not(pd_n or kick_end), with kick_end's pfet at vdd: 17 pull-down gates and 60 fF of row wire
XMkick_pend kick_top kick_end vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=6.09 as=12.18 pd=42.58 ps=84.58
XMkick_ppd kick pd_n kick_top vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=12.18 as=6.09 pd=84.58 ps=42.58
XMkick_npd kick pd_n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
XMkick_nend kick kick_end vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78 $ a fast end, so a photon during kick is reported early

* PRECHARGE SEEN
* pug_copy is a driver's pull-up gate with its own precharge and release devices, and twice its capacitance. Its
* precharge pfet is 1.5 times the driver's, so ready rises as the row's pull-up gates reach vdd - 0.3 V and pd_n and
* the kick buffer give the dead time. Its release nfet is half the driver's, so the row's pull-up gates are well below
* pug_copy when rel ends.
XMcopy_pre pug_copy pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ 80 ps of dead time at ff_hot; wider moves the code-31 opening ahead of the precharge
XMcopy_rel pug_copy rel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcopy_hold vss pug_copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_up vdd pug_copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pull-up's gate
* pug_copy rides up with the supply, so rel pulses once at power-up and the pull-up gates start low
XMcopy_power_up vdd pug_copy vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ about 22 fF of gate to vdd
Xready_n pug_copy ready_n vdd vss inv wn=0.84 wp=2.52 $ trips high
Xready ready_n ready vdd vss inv wn=2.1 wp=6.3
Xpug_low pug_copy pug_low vdd vss inv wn=1.68 wp=0.42 $ trips low, so rel holds until the pull-up gates are well down
Xpug_high pug_low pug_high vdd vss inv

* PRECHARGE
* The pre-arm and the armed window drop pre_n through three gates, and the trigger drops it through one, so the
* pull-up gates are precharged before the shortest code fires. It is released by the replica once kick has ended,
* and at once when the request falls, ahead of rel.
XMreq_trig pre_req_n trig_early vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
XMreq_window pre_req_n window req_foot vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.37 pd=5.62 ps=2.82
XMreq_hold req_foot hold_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.37 as=0.73 pd=2.82 ps=5.62
XMreq_prearm req_foot prearm vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.37 as=0.73 pd=2.82 ps=5.62
XMreq_ptrig req_top trig_early vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
XMreq_pwindow pre_req_n window req_top vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=0.73 pd=10.66 ps=5.34
XMreq_phold req_top hold_n req_mid vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.73 as=0.73 pd=5.34 ps=5.34
XMreq_pprearm req_mid prearm pre_req_n vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.73 as=1.46 pd=5.34 ps=10.66
Xpre_p kick_end pre_req_n pre_p vdd vss nor2 wn=2.52 wp=12.6
* pre_n = not(pre_p or trig_early and end1): 33 precharge gates, 17 sense boosts and 60 fF of row wire
XMpre_n pre_n pre_p vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
XMpre_ntrig pre_n trig_early pre_foot vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.65 as=1.83 pd=25.78 ps=12.9 $ nearest the output, end1 is settled
XMpre_nend pre_foot end1 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=1.83 as=3.65 pd=12.9 ps=25.78
XMpre_p pre_top pre_p vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=2.44 as=4.87 pd=17.1 ps=34.18
XMpre_ptrig pre_n trig_early pre_top vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=0.61 pd=8.98 ps=4.5 $ the release at a close
XMpre_pend pre_n end1 pre_top vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=1.83 pd=25.78 ps=12.9 $ the release by the replica

* RELEASE
* rel rises a dead time after pd and kick are both low, once pre_n is back high and no precharge is requested, and
* falls once pug_copy is low, so the pull-up gates float low through the idle time.
Xidle pd kick idle vdd vss nor2 wn=0.42 wp=3.36
Xidle1 idle idle1 vdd vss inv wn=0.42 wp=0.84 l=0.3 $ dead time at the close
Xidle2 idle1 idle_late vdd vss inv wn=0.84 wp=0.84 l=0.3
Xpre_high_n pre_n pre_high_n vdd vss inv wn=0.42 wp=2.52 $ trips high, sees the precharge gates nearly off
Xpre_high pre_high_n pre_high vdd vss inv l=0.3 $ slow rise: rel waits until pre_n has lifted the precharge gates clear, 57 ps at ff_hot in a re-arm cut short 50 ps before the window ends
XMrel_pidle rel_h idle_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMrel_ppug rel_h pug_high vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMrel_preq rel_h pre_req_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ blocks rel as soon as a precharge is requested
XMrel_ppre rel_h pre_high vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMrel_nidle rel_h idle_late rel_a vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.49 pd=7.3 ps=3.94
XMrel_npug rel_a pug_high rel_b vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMrel_nreq rel_b pre_req_n rel_c vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMrel_npre rel_c pre_high vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.49 as=0.97 pd=3.94 ps=7.3
Xrel rel_h rel vdd vss inv wn=4.2 wp=6.3 $ 17 release gates and 60 fF of row wire

* REPLICA
* A driver at the far end of the kick line, loaded like an anode, ends kick and releases pre_n and off for the
* whole row. Its sense has the pixels' precharge pull-up.
Xreplica replica kick pd pre_n rel vdd vss driver
* The SPAD junction is copied in thin-oxide channel rather than a MIM capacitor. A MIM copy is low at ff_hot and
* high at ss_cold, so off fell before the real senses at ff_hot and 150 ps after them at ss_cold. The nfet holds
* the lower part of the swing and the pfet the upper, and both lose range to the threshold at ss_cold, so off
* follows the real senses by 40 to 50 ps at every corner.
XMreplica_lower replica vdd replica vss sky130_fd_pr__nfet_01v8 w=6.7 l=2.2 ad=1.94 as=1.94 pd=13.98 ps=13.98 $ about 120 fF of channel below vdd - Vt
XMreplica_upper replica vss replica vdd sky130_fd_pr__pfet_01v8 w=4.4 l=2.2 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ about 80 fF of channel above Vt
XMreplica_arbiter vss replica vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the arbiter's input gates on anode_a0, the slowest anode, since their sources follow it
Xreplica_sense replica replica_s vdd vss sense
XMboost replica_boost replica vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.4 pd=5.58 ps=3.8 $ the pixel's boost pair
XMboost_pre replica_s pre_n replica_boost vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.4 as=0.73 pd=3.8 ps=5.58

* REPLICA LIFT
* The replica is lifted to vdd as soon as pd_n is high. Its own pull-up takes 3.5 ns at ss_cold, and a trigger
* soon after a close would find it still low: kick_end would then hold off the precharge and off would fall early.
Xarmed pd_n armed vdd vss inv wn=0.84 wp=1.68
XMlift replica armed vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ the replica near vdd 1 ns after a close at ss_cold

* sense load as in the drawn pixel, the tree input and the extracted s net, with the detector in place of one tree
* input nfet and part of its pfet
XMload_n1 vss replica_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMload_p vdd replica_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cload replica_s vss 7.3f $ the drawn pixel's s net

* KICK END
* kick ends once the replica is within 2% of ground. anode_low trips near mid-supply, and the gates after it cover
* the rest of the replica's fall.
Xanode_low replica anode_low vdd vss inv wn=4.2 wp=1.26
Xend1 anode_low end1 vdd vss inv wn=2.1 wp=4.2
Xend2 end1 kick_end vdd vss inv wn=6.3 wp=14.7

* OFF
* off is released once the replica sense is above 90% of vdd, and rises in one gate at the close, ahead of pd and kick.
XMsense_high_n sense_high_n replica_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsense_high_p sense_high_n replica_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsense_ok sense_high_n sense_ok vdd vss inv wn=1.68 wp=5.04 $ with the wider window and hold-off pair, off falls 18 ps sooner at ss_cold
XMoff_nsense off sense_ok off_a vss sky130_fd_pr__nfet_01v8 w=14.7 l=0.15 ad=4.26 as=2.13 pd=30 ps=15.1 $ the release, nearest the output
XMoff_ntrig off_a trig_early vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.91 as=1.83 pd=6.59 ps=13.18
XMoff_nwindow off_a window off_b vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 ad=2.44 as=2.44 pd=17.1 ps=17.1 $ the opening's release path once trig_early has fallen
XMoff_nhold off_b hold_n vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 ad=2.44 as=4.87 pd=17.1 ps=34.38
XMoff_psense off sense_ok vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMoff_ptrig off trig_early off_c vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.19 as=1.1 pd=15.7 ps=7.86 $ the close: 8 tree inputs and 60 fF of row wire
XMoff_pwindow off_c window vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=1.1 as=2.19 pd=7.86 ps=15.7
XMoff_phold off_c hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=1.1 as=2.19 pd=7.86 ps=15.7
.ends sequencer
