meagate droop of the held pull-up gates over one window
.include ../benches/spad.spice
.include ../cells/meagate.spice
.include fixture.spice
.include dark.spice
.param tfirst=16n period=25n twidth=4n

.control
set num_threads=1
save v(trig) v(xdut.off) v(xdut.pre_n) v(xdut.xpixel0.xdriver_a.pug) v(xdut.xpixel0.xdriver_b.pug) v(xdut.xpixel1.xdriver_a.pug) v(xdut.xpixel1.xdriver_b.pug) v(xdut.xpixel2.xdriver_a.pug) v(xdut.xpixel2.xdriver_b.pug) v(xdut.xpixel3.xdriver_a.pug) v(xdut.xpixel3.xdriver_b.pug) v(xdut.xpixel4.xdriver_a.pug) v(xdut.xpixel4.xdriver_b.pug) v(xdut.xpixel5.xdriver_a.pug) v(xdut.xpixel5.xdriver_b.pug) v(xdut.xpixel6.xdriver_a.pug) v(xdut.xpixel6.xdriver_b.pug) v(xdut.xpixel7.xdriver_a.pug) v(xdut.xpixel7.xdriver_b.pug)
tran 10p 31n
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(trig) v(xdut.off) v(xdut.pre_n) v(xdut.xpixel0.xdriver_a.pug) v(xdut.xpixel0.xdriver_b.pug) v(xdut.xpixel1.xdriver_a.pug) v(xdut.xpixel1.xdriver_b.pug) v(xdut.xpixel2.xdriver_a.pug) v(xdut.xpixel2.xdriver_b.pug) v(xdut.xpixel3.xdriver_a.pug) v(xdut.xpixel3.xdriver_b.pug) v(xdut.xpixel4.xdriver_a.pug) v(xdut.xpixel4.xdriver_b.pug) v(xdut.xpixel5.xdriver_a.pug) v(xdut.xpixel5.xdriver_b.pug) v(xdut.xpixel6.xdriver_a.pug) v(xdut.xpixel6.xdriver_b.pug) v(xdut.xpixel7.xdriver_a.pug) v(xdut.xpixel7.xdriver_b.pug)
.endc
.end
