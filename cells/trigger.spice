.include gates.spice
.subckt trigger trig window trig_early vdd vss
* RISING-EDGE PULSE
* set_n is low for three slow inverter delays after trig rises, whatever trig's width
Xd1 trig d1 vdd vss inv wn=0.42 wp=0.84 l=0.3 $ long gates set the pulse width, about 90 ps at ff_hot
Xd2 d1 d2 vdd vss inv wn=0.42 wp=0.84 l=0.3
Xd3 d2 d3 vdd vss inv wn=0.42 wp=0.84 l=0.3
Xset trig d3 set_n vdd vss nand2 wn=2.52 wp=1.26 $ first gate of the opening path, sized for speed

* OPENING LATCH
* cleared once the window is set, so the close never depends on trig's level
Xq set_n qb trig_early vdd vss nand2 wn=2.52 wp=10.08 $ its pfet lifts about 60 fF of delay line, sequencer and row wire
Xqb reset_n trig_early qb vdd vss nand2 wn=0.84 wp=2.52 $ lifts Xq's wide gates, so trig_early falls soon after the window rises
* qb rides up with the supply, so no opening is requested at power-up
XMpower_up vdd qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 9 fF of gate to vdd
* The sequencer takes over from trig_early as soon as window is high. A hold-off cannot be set while trig_early is
* high, so the clear is kept short for a photon that arrives as the anodes arm.
Xw1 window w1 vdd vss inv
Xw2 w1 w2 vdd vss inv
Xw3 w2 reset_n vdd vss inv
.ends trigger
