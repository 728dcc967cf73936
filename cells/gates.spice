* STATIC GATES
* widths in um; drains get the area and perimeter of a 0.29 um contacted diffusion
.subckt inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends inv

.subckt nand2 a b y vdd vss wn=0.84 wp=0.84 l=0.15
XMna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.15*wn} pd={2*(wn+0.29)} ps={wn+0.3}
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*(wn+0.29)}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends nand2

.subckt nor2 a b y vdd vss wn=0.42 wp=1.68 l=0.15
XMna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*(wp+0.29)}
XMpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.15*wp} pd={2*(wp+0.29)} ps={wp+0.3}
.ends nor2
