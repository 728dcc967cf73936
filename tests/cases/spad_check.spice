* SPAD model check: anode at vdd, at 0 V, and released
.include ../../benches/spad.spice

* ANODE HELD AT VDD
Vhigh high 0 1.8
Vph_high ph_high 0 PWL(0 0 1n 0 1.01n 1)
Xhigh high ph_high spad

* ANODE AT 0 V, RELEASED AT 3 NS, BACK AT 0 V FROM 4 NS
Vlow low 0 PWL(0 0 3n 0 3.05n 1.8 4n 1.8 4.05n 0)
Vph_low ph_low 0 PWL(0 0 1n 0 1.01n 1)
Xlow low ph_low spad

.control
set num_threads=1
tran 1p 6n
meas tran charge_high integ i(vhigh) from=0 to=6n
meas tran peak_low max i(vlow) from=1n to=3n
meas tran rise_low when i(vlow)=1.5m rise=1
meas tran after_release max i(vlow) from=4.2n to=6n
.endc
.end
