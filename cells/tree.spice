.subckt tree hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 out vdd vss
* Every series pair is split into two mirrored stacks, so that the inner node loads
* the output alike whichever input switches. Position then moves the delay only through wire.
* The series devices only reset the tree after the close, so they are kept small and the detection
* edge sees light branches. out then falls about 2.2 ns after off rises at ss_cold.

* FIRST LEVEL NOR2
XMpair01_na pair01_n hit0 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ parallel nfets take the detection edge into a 50 um branch; 4.2 um cuts the tree's delay by 40 ps at ss_cold
XMpair01_nb pair01_n hit1 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMpair01_pa_outer pair01_mid_a hit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42 $ reset only; two stacks of 0.42 keep the hit branches light
XMpair01_pb_inner pair01_n hit1 pair01_mid_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMpair01_pb_outer pair01_mid_b hit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMpair01_pa_inner pair01_n hit0 pair01_mid_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMpair23_na pair23_n hit2 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMpair23_nb pair23_n hit3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMpair23_pa_outer pair23_mid_a hit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMpair23_pb_inner pair23_n hit3 pair23_mid_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMpair23_pb_outer pair23_mid_b hit3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMpair23_pa_inner pair23_n hit2 pair23_mid_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMpair45_na pair45_n hit4 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMpair45_nb pair45_n hit5 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMpair45_pa_outer pair45_mid_a hit4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMpair45_pb_inner pair45_n hit5 pair45_mid_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMpair45_pb_outer pair45_mid_b hit5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMpair45_pa_inner pair45_n hit4 pair45_mid_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMpair67_na pair67_n hit6 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMpair67_nb pair67_n hit7 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMpair67_pa_outer pair67_mid_a hit6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMpair67_pb_inner pair67_n hit7 pair67_mid_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMpair67_pb_outer pair67_mid_b hit7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMpair67_pa_inner pair67_n hit6 pair67_mid_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72

* SECOND LEVEL NAND2
XMquad0_pa quad0 pair01_n vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ parallel pfets take the detection edge into a 100 um branch
XMquad0_pb quad0 pair23_n vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMquad0_na_inner quad0 pair01_n quad0_mid_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMquad0_nb_outer quad0_mid_a pair23_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMquad0_nb_inner quad0 pair23_n quad0_mid_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMquad0_na_outer quad0_mid_b pair01_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMquad1_pa quad1 pair45_n vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMquad1_pb quad1 pair67_n vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMquad1_na_inner quad1 pair45_n quad1_mid_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMquad1_nb_outer quad1_mid_a pair67_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
XMquad1_nb_inner quad1 pair67_n quad1_mid_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
XMquad1_na_outer quad1_mid_b pair45_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42

* THIRD LEVEL NOR2
XMrow_na row_n quad0 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ into the output inverter
XMrow_nb row_n quad1 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMrow_pa_outer row_mid_a quad0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMrow_pb_inner row_n quad1 row_mid_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
XMrow_pb_outer row_mid_b quad1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
XMrow_pa_inner row_n quad0 row_mid_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14

* OUTPUT INVERTER
XMout_n out row_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ reset only
XMout_p out row_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 50 fF of output load

* H-TREE BRANCHES
* 0.15 fF/um: 25 um from each pixel, 50 um from each pair, 100 um from each quad
Chit0 hit0 vss 3.75f
Chit1 hit1 vss 3.75f
Chit2 hit2 vss 3.75f
Chit3 hit3 vss 3.75f
Chit4 hit4 vss 3.75f
Chit5 hit5 vss 3.75f
Chit6 hit6 vss 3.75f
Chit7 hit7 vss 3.75f
Cpair01 pair01_n vss 7.5f
Cpair23 pair23_n vss 7.5f
Cpair45 pair45_n vss 7.5f
Cpair67 pair67_n vss 7.5f
Cquad0 quad0 vss 15f
Cquad1 quad1 vss 15f
Crow row_n vss 0.75f
.ends tree
