.subckt driver anode kick pd pre_n rel vdd vss
XMkick anode kick vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ the edge only: 240 ps fall at ss_cold
XMkeep anode pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 21 uA at ss_cold, 33 uA at ff_hot: a 1 mA avalanche lifts the anode to 1.45 V
XMup anode pug vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes an idle anode past V_EX 1.9 ns after rel at tt, 3.5 ns at ss_cold
XMpre pug pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ precharges pug past vdd - 0.3 V in about 120 ps at ss 1.62 V, so the shortest code is not held back
XMrel pug rel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold vss pug vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MOS capacitor of about 17 fF, holds the kick from the release of pre_n to about 40 mV
.ends driver
