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
XMboost_a boost_a anode_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.733 as=0.4 pd=5.58 ps=3.8 $ 2.5 um brings s to 90% 80 ps sooner at ss_cold than 1.5 um, so off can be released sooner after the anodes arm
XMpre_a s_a pre_n boost_a vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.4 as=0.733 pd=3.8 ps=5.58 $ on the s side, so once released it adds only a drain to s
XMboost_b boost_b anode_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.733 as=0.4 pd=5.58 ps=3.8
XMpre_b s_b pre_n boost_b vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.4 as=0.733 pd=3.8 ps=5.58

* TREE INPUT AOI21
* off is the outer pfet, so both detection paths charge hit through the same precharged stack node.
* With s outer, XMpa and XMpb would keep their sources at vdd and load s with their whole channel while the
* weak pfet lifts it at an opening: s would reach 90% about 150 ps later at ss_cold.
XMpoff stack off vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=0.76 as=1.46 pd=5.34 ps=10.66 $ sets off to out for a photon at the arming instant; with XMnoff, 5.5 um of gate per pixel on the off row
XMpa hit s_a stack vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.85 as=0.44 pd=6.46 ps=3.24 $ with XMpoff, 190 ps from off to hit at ss_cold; wider slows the rise of s at an opening
XMpb hit s_b stack vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.85 as=0.44 pd=6.46 ps=3.24
XMnoff hit off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The series pair is split into two mirrored stacks. With a single stack, hit also charges the
* inner node when only the lower input falls, so one SPAD would be reported later than the other.
XMna_top hit s_a foot_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
XMnb_bottom foot_a s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
XMnb_top hit s_b foot_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
XMna_bottom foot_b s_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
.ends pixel
