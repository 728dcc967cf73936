.include driver.spice
.include sense.spice

.subckt pixel anode_a anode_b kick pd pre_n rel off hit vdd vss
* DRIVERS
Xdriver_a anode_a kick pd pre_n rel vdd vss driver
Xdriver_b anode_b kick pd pre_n rel vdd vss driver

* SENSES
Xsense_a anode_a s_a vdd vss sense
Xsense_b anode_b s_b vdd vss sense

* SENSE PRECHARGE
* While pre_n is low a stronger pull-up lifts the sense trip, so s is high soon after the anode falls and off can
* follow pre_n. Its pfet on the anode keeps it off while the anode is still high, so it does not fight the sense's
* nfet before the anode falls, at an opening or a re-arm.
XMboost_a boost_a anode_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.24 pd=3.58 ps=1.8 $ 1.5 um lifts s past 90% before off falls at ss_cold, against the drawn s net's 7 fF of wire
XMpre_a s_a pre_n boost_a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.24 as=0.44 pd=1.8 ps=3.58 $ on the s side, so once released it adds only a drain to s
XMboost_b boost_b anode_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.24 pd=3.58 ps=1.8
XMpre_b s_b pre_n boost_b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.24 as=0.44 pd=1.8 ps=3.58

* TREE INPUT AOI21
* off is the outer pfet, so both detection paths charge hit through the same precharged stack node.
* With s outer, XMpa and XMpb would keep their sources at vdd and load s with their whole channel while the
* weak pfet lifts it at an opening: s would reach 90% about 150 ps later at ss_cold.
XMpoff stack off vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=0.57 as=1.1 pd=4.08 ps=8.14 $ sets off to out; with XMnoff, 4.2 um of gate per pixel on the off row
XMpa hit s_a stack vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.32 pd=4.78 ps=2.4 $ wider slows the rise of s on the weak pfet at an opening
XMpb hit s_b stack vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.32 pd=4.78 ps=2.4
XMnoff hit off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The series pair is split into two mirrored stacks. With a single stack, hit also charges the
* inner node when only the lower input falls, so one SPAD would be reported later than the other.
XMna_top hit s_a foot_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
XMnb_bottom foot_a s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
XMnb_top hit s_b foot_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
XMna_bottom foot_b s_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
.ends pixel
