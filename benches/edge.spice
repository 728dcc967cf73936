meagate gate-on anode edge, one window
.include ../benches/spad.spice
.include ../cells/meagate.spice
.include fixture.spice
.include dark.spice
.param tfirst=16n period=25n twidth=4n

.control
set num_threads=1
save v(trig) v(xdut.off) v(anode_a0) v(anode_b0) v(anode_a1) v(anode_b1) v(anode_a2) v(anode_b2) v(anode_a3) v(anode_b3) v(anode_a4) v(anode_b4) v(anode_a5) v(anode_b5) v(anode_a6) v(anode_b6) v(anode_a7) v(anode_b7) v(xdut.xpixel0.s_a) v(xdut.xpixel0.s_b) v(xdut.xpixel1.s_a) v(xdut.xpixel1.s_b) v(xdut.xpixel2.s_a) v(xdut.xpixel2.s_b) v(xdut.xpixel3.s_a) v(xdut.xpixel3.s_b) v(xdut.xpixel4.s_a) v(xdut.xpixel4.s_b) v(xdut.xpixel5.s_a) v(xdut.xpixel5.s_b) v(xdut.xpixel6.s_a) v(xdut.xpixel6.s_b) v(xdut.xpixel7.s_a) v(xdut.xpixel7.s_b)
tran 5p 20n
set wr_singlescale
set wr_vecnames
wrdata edge.txt v(trig) v(xdut.off) v(anode_a0) v(anode_b0) v(anode_a1) v(anode_b1) v(anode_a2) v(anode_b2) v(anode_a3) v(anode_b3) v(anode_a4) v(anode_b4) v(anode_a5) v(anode_b5) v(anode_a6) v(anode_b6) v(anode_a7) v(anode_b7) v(xdut.xpixel0.s_a) v(xdut.xpixel0.s_b) v(xdut.xpixel1.s_a) v(xdut.xpixel1.s_b) v(xdut.xpixel2.s_a) v(xdut.xpixel2.s_b) v(xdut.xpixel3.s_a) v(xdut.xpixel3.s_b) v(xdut.xpixel4.s_a) v(xdut.xpixel4.s_b) v(xdut.xpixel5.s_a) v(xdut.xpixel5.s_b) v(xdut.xpixel6.s_a) v(xdut.xpixel6.s_b) v(xdut.xpixel7.s_a) v(xdut.xpixel7.s_b)
.endc
.end
