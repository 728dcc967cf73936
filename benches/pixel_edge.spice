meagate pixel gate-on anode edge, one pixel on copies of the row buffers
.include ../benches/spad.spice
.include ../cells/gates.spice

* SUPPLY AND ROW CONTROLS, 50 OHM AND 100 PS EDGES
* The pull-ups lift both anodes to vdd first, then pug is precharged and the row pulls the anodes down.
Vdd vdd 0 {vdd}
Vrel rel_source 0 PWL(0 {vdd} 0.6n {vdd} 0.7n 0)
Rrel rel_source rel 50
Vpre pre_source 0 PWL(0 {vdd} 0.8n {vdd} 0.9n 0)
Rpre pre_source pre_n 50
Voff off_source 0 {vdd}
Roff off_source off 50
Vopen pd_n_source 0 PWL(0 {vdd} 1.4n {vdd} 1.5n 0)
Ropen pd_n_source pd_n 50

* ROW BUFFERS AND ROW WIRES
Xpd pd_n pd vdd 0 inv wn=4.2 wp=10.5
Xkick pd_n kick vdd 0 inv wn=4.2 wp=10.5
Ckick kick 0 60f
Cpd pd 0 60f
Cpre_n pre_n 0 60f
Crel rel 0 60f
Coff off 0 60f

* PIXEL AND SPADS
Xpixel anode_a anode_b kick pd pre_n rel off hit vdd 0 pixel
Chit hit 0 5f $ tree input NOR2
Vdark 0 dark 0
Xspad_a anode_a dark spad
Xspad_b anode_b dark spad

.control
set num_threads=1
save v(vdd) v(anode_a) v(anode_b)
tran 5p 3n 0 20p
meas tran high_a find v(anode_a) at=1.4n
meas tran high_b find v(anode_b) at=1.4n
meas tran upper_a when v(anode_a)={0.8*vdd} fall=1
meas tran lower_a when v(anode_a)={0.2*vdd} fall=1
meas tran upper_b when v(anode_b)={0.8*vdd} fall=1
meas tran lower_b when v(anode_b)={0.2*vdd} fall=1
let fall_a_ps = (lower_a - upper_a) * 1e12
let fall_b_ps = (lower_b - upper_b) * 1e12
let fall_ps = fall_a_ps
if fall_b_ps > fall_a_ps
  let fall_ps = fall_b_ps
end
print fall_ps fall_a_ps fall_b_ps
.endc
.include cpu_time.spice
.end
