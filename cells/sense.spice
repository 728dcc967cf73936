.subckt sense anode s vdd vss
XMn s anode vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ low-threshold nfet keeps the trip 0.35 V under the avalanche hold at ff_hot
XMp s anode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long weak pfet holds s high once pre_n is released; shorter raises the trip
.ends sense
