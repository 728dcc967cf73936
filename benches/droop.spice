meagate droop of the held pull-up gates over one window
.include ../benches/spad.spice
.include ../cells/meagate.spice
.include fixture.spice
.include dark.spice
.param tfirst=16n period=25n twidth=4n

.control
set num_threads=1
save v(trig) v(xdut.off) v(xdut.pre_n) v(xdut.xpixel0.pug_a) v(xdut.xpixel0.pug_b) v(xdut.xpixel1.pug_a) v(xdut.xpixel1.pug_b) v(xdut.xpixel2.pug_a) v(xdut.xpixel2.pug_b) v(xdut.xpixel3.pug_a) v(xdut.xpixel3.pug_b) v(xdut.xpixel4.pug_a) v(xdut.xpixel4.pug_b) v(xdut.xpixel5.pug_a) v(xdut.xpixel5.pug_b) v(xdut.xpixel6.pug_a) v(xdut.xpixel6.pug_b) v(xdut.xpixel7.pug_a) v(xdut.xpixel7.pug_b)
tran 10p 31n
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(trig) v(xdut.off) v(xdut.pre_n) v(xdut.xpixel0.pug_a) v(xdut.xpixel0.pug_b) v(xdut.xpixel1.pug_a) v(xdut.xpixel1.pug_b) v(xdut.xpixel2.pug_a) v(xdut.xpixel2.pug_b) v(xdut.xpixel3.pug_a) v(xdut.xpixel3.pug_b) v(xdut.xpixel4.pug_a) v(xdut.xpixel4.pug_b) v(xdut.xpixel5.pug_a) v(xdut.xpixel5.pug_b) v(xdut.xpixel6.pug_a) v(xdut.xpixel6.pug_b) v(xdut.xpixel7.pug_a) v(xdut.xpixel7.pug_b)
.endc
.end
