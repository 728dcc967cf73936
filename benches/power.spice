meagate supply power at 40 MHz with no detections
.include ../benches/spad.spice
.include fixed_code.spice
.include ../cells/meagate.spice
.include fixture.spice
.include supply_ideal.spice
.include idle.spice
.include dark.spice
* No avalanche fires here. On the trapezoidal rule the run took 6% less CPU at tt than on gear, and the power
* moved by 0.05%.
.option method=trap
.param tfirst=16n period=25n twidth=4n

.control
set num_threads=1
save v(vdd) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_done)
tran 20p 116n 0 50p
* TRIM CODE AND CAL_DONE
meas tran supply find v(vdd) at=115n
meas tran code_bit0 find v(code0) at=115n
meas tran code_bit1 find v(code1) at=115n
meas tran code_bit2 find v(code2) at=115n
meas tran code_bit3 find v(code3) at=115n
meas tran code_bit4 find v(code4) at=115n
meas tran done_level find v(cal_done) at=115n
let code = (code_bit0 gt supply/2) + 2*(code_bit1 gt supply/2) + 4*(code_bit2 gt supply/2) + 8*(code_bit3 gt supply/2) + 16*(code_bit4 gt supply/2)
let cal_done = done_level gt supply/2
print code
print cal_done
let supply_power = -v(vdd) * i(vdd)
* Three periods after the first are averaged. At tt every one of nine periods came within 0.1% of their mean.
meas tran average_power avg supply_power from=41n to=116n
let power_mw = average_power * 1000
print power_mw
.endc
.include cpu_time.spice
.end
