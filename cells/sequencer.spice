.include gates.spice
.include driver.spice
.include sense.spice

.subckt sequencer trig_early open window holdoff prearm kick pd pre_n rel off vdd vss
* REQUEST
* req_n = not(trig_early or window and not holdoff), one gate from either input
Xhold_n holdoff hold_n vdd vss inv wn=1.68 wp=2.52 $ starts a re-arm
XMreq_nt req_n trig_early vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ starts the precharge
XMreq_nw req_n window arm_foot vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.37 pd=5.62 ps=2.82
XMreq_nh arm_foot hold_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.37 as=0.73 pd=2.82 ps=5.62
XMreq_pt req_top trig_early vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66 $ req_n drives about 25 fF
XMreq_pw req_n window req_top vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMreq_ph req_n hold_n req_top vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
Xreq req_n req vdd vss inv wn=1.26 wp=2.52
Xarm_n window hold_n arm_n vdd vss nand2
Xarm arm_n arm vdd vss inv

* PD LATCH AND BUFFER
* open reaches pd through two gates, once the pull-up gates are precharged. pd holds itself through its own nfet until
* req falls, and req wins, so a long open or a late re-arm cannot hold the row on after the close.
XMn_open pd_n open open_foot vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=0.63 pd=8.98 ps=4.5 $ fast path
XMn_ready open_foot ready vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=0.63 as=1.22 pd=4.5 ps=8.98
XMn_hold pd_n pd foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn_arm pd_n arm go vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=1.98
XMn_late go pre_late foot vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=1.98 ps=3.94
XMn_req foot req vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
XMp_req pd_n req vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ the close
XMp_hold stack_a pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=1.98
XMp_arm stack_b arm stack_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.25 pd=1.98 ps=1.98
XMp_late stack_b pre_late stack_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.25 pd=1.98 ps=1.98
XMp_open pd_n open stack_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=1.98
XMp_ready pd_n ready stack_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=1.98
Xpd pd_n pd vdd vss inv wn=4.2 wp=10.5 $ about 150 fF of pull-down gates and row wire, 10-90% well under 100 ps
Xkick pd_n kick vdd vss inv wn=4.2 wp=10.5 $ first cut: kick follows pd until the replica ends it

* PRECHARGE SEEN
* An early open waits here until the pull-up gates are precharged, which sets the dead time at the opening for the
* short codes. pug_copy is a driver's pull-up gate, its release nfet and hold capacitor, so it tracks the row over
* corners. Its precharge pfet is 1.5 times the driver's, so ready rises about the gate delays of ready, pd_n and pd
* before the row's pull-up gates reach vdd - 0.3 V.
XMcopy_pre pug_copy pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 40 ps dead time at ff_hot, 100 ps at ss 1.62 V
XMcopy_rel pug_copy rel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcopy_hold vss pug_copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_up vdd pug_copy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pull-up's gate
XMready_n_n ready_n pug_copy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMready_n_p ready_n pug_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xready req_n ready_n ready vdd vss nor2 wn=0.84 wp=5.04 $ ready only while req is high, so the close still wins

* RELEASE
* rel falls as soon as req rises. It rises only a dead time after req and pd have fallen, and after pre_n is
* back high, which a re-arm cut short by the window's end needs: there pd never rises.
Xidle req pd idle vdd vss nor2 wn=0.42 wp=3.36 $ trips high on pd, sets the dead time at the close
Xpre_high_n pre_n pre_high_n vdd vss inv wn=0.84 wp=0.42 $ trips high, sees the precharge gates nearly off
Xpre_high pre_high_n pre_high vdd vss inv
XMrel_pr rel_h req_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ the fall of rel, first at an opening
XMrel_pi rel_h idle vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMrel_pp rel_h pre_high vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMrel_nr rel_h req_n rel_a vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.37 pd=5.62 ps=2.82
XMrel_ni rel_a idle rel_b vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.37 as=0.37 pd=2.82 ps=2.82
XMrel_np rel_b pre_high vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.37 as=0.73 pd=2.82 ps=5.62
Xrel rel_h rel vdd vss inv wn=4.2 wp=6.3 $ 16 release gates and 60 fF of row wire

* PRECHARGE
* pre_n falls only once rel is low, and it rises at once when req falls, ahead of rel.
* While req is high it is released once the replica anode is low: pre_n passes vdd/2 150 to 320 ps after the
* replica is below 10% of vdd.
XMpre_p1 pre_a req_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.19 as=1.13 pd=15.7 ps=7.86 $ the fall of pre_n at an opening, which pd waits for
XMpre_p2 pre_b anode_low pre_a vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=1.13 as=1.13 pd=7.86 ps=7.86
XMpre_p3 pre_p rel pre_b vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=1.13 as=2.19 pd=7.86 ps=15.7 $ last to arrive, nearest the output
XMpre_n1 pre_p req_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ the close
XMpre_n2 pre_p rel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpre_n3 pre_p anode_low vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ the release, on the path from the anodes' fall to off
Xpre pre_p pre_n vdd vss inv wn=8.4 wp=8.4 $ 32 precharge gates and 60 fF of row wire

* RE-ARM DELAY
* After a re-arm pd waits a dead time from the fall of pre_n, not from arm, so the pull-ups are off first.
Xpre_seen pre_n pre_seen vdd vss inv wn=0.42 wp=1.68
Xlate1 pre_seen late1 vdd vss inv wn=0.42 wp=0.84 l=0.3 $ dead time at the re-arm
Xlate2 late1 pre_late vdd vss inv wn=0.84 wp=0.84 l=0.3

* REPLICA
* A driver on the far end of pd, loaded like an anode, releases pre_n and off for the whole row. Its sense has
* the pixels' precharge pull-up.
Xreplica replica kick pd pre_n rel vdd vss driver
XCreplica replica vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3 $ 150 fF with its perimeter, the SPAD junction
Xreplica_sense replica replica_s vdd vss sense
XMboost replica_boost replica vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMboost_pre replica_s pre_n replica_boost vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sense load as in a pixel, the tree input and 12 um of wire, with the detector in place of the tree input's pfet
XMload_n1 vss replica_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMload_n2 vss replica_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMload_p vdd replica_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the tree input's pfet is 0.42 um wider than the detector's
Cload replica_s vss 1.8f

* replica anode low
Xanode_low replica anode_low vdd vss inv wn=2.52 wp=1.26 $ trips low

* replica sense above 90% of vdd
XMsense_high_n sense_high_n replica_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsense_high_p sense_high_n replica_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long pfet, trips high
Xsense_late sense_high_n sense_late vdd vss inv wn=0.84 wp=2.52

* OFF
* off falls on pre_copy, the last to arrive, and rises one gate after req falls. pre_copy is pre_n without the row
* load, so off falls with pre_n: an avalanche that began during the precharge then shows when off falls.
Xpre_copy pre_p pre_copy vdd vss inv wn=0.84 wp=1.68
XMoff_pr off req vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66 $ the close, ahead of pd: 8 tree inputs and 60 fF of row wire
XMoff_ps off sense_late vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMoff_pp off pre_copy vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMoff_np off pre_copy off_a vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=0.76 pd=10.66 ps=5.34
XMoff_ns off_a sense_late off_b vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=0.76 as=0.76 pd=5.34 ps=5.34
XMoff_nr off_b req vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=0.76 as=1.46 pd=5.34 ps=10.66
.ends sequencer
