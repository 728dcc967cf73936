meagate supply power at 40 MHz with no detections
.include ../benches/spad.spice
.include ../cells/meagate.spice
.include fixture.spice
.include dark.spice
.param tfirst=16n period=25n twidth=4n

.control
set num_threads=1
save v(vdd) i(vdd)
tran 20p 266n
let supply_power = -v(vdd) * i(vdd)
meas tran average_power avg supply_power from=41n to=266n
let power_mw = average_power * 1000
print power_mw
.endc
.end
