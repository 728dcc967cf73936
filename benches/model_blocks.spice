model parameters, the opening path's segments at code 0 and two starving currents
.include @HEADER@
.temp 27
.include @CELLS@
.include @NETLIST@
.include @TOP@
.option method=gear
.param tfirst=6n period=20n
.param ibias_low=10u ibias_high=38u

* CODE
* Code 0 starves the stage with the base units alone, so no binary leg enters the parameters. The bias steps up
* 6 ns before the third trigger, after the second window has closed, and the first trigger is not measured.
Vforced0 forced0 0 0
Vforced1 forced1 0 0
Vforced2 forced2 0 0
Vforced3 forced3 0 0
Vforced4 forced4 0 0

* SUPPLY AND BIAS
Vdd vdd 0 PWL(0 0 1n {vdd})
Ibias vdd ibias PWL(0 {ibias_low} {tfirst + 2*period - 6n} {ibias_low} {tfirst + 2*period - 5.9n} {ibias_high})
Vrst rst_n 0 0
Vcal cal 0 0

* TRIGGER AND REFERENCE
Vtrig trig_source 0 PULSE(0 {vdd} {tfirst} 100p 100p 4n {period})
Rtrig trig_source trig 50
Vref ref_source 0 PULSE(0 {vdd} {tfirst + 1n} 100p 100p 4n {period})
Rref ref_source ref 50

* SPAD JUNCTIONS
Vcathode cathode 0 21.5
Cspad_a0 anode_a0 cathode 150f
Cspad_a1 anode_a1 cathode 150f
Cspad_a2 anode_a2 cathode 150f
Cspad_a3 anode_a3 cathode 150f
Cspad_a4 anode_a4 cathode 150f
Cspad_a5 anode_a5 cathode 150f
Cspad_a6 anode_a6 cathode 150f
Cspad_a7 anode_a7 cathode 150f
Cspad_b0 anode_b0 cathode 150f
Cspad_b1 anode_b1 cathode 150f
Cspad_b2 anode_b2 cathode 150f
Cspad_b3 anode_b3 cathode 150f
Cspad_b4 anode_b4 cathode 150f
Cspad_b5 anode_b5 cathode 150f
Cspad_b6 anode_b6 cathode 150f
Cspad_b7 anode_b7 cathode 150f

* MACRO
Xdut trig ref ibias cal rst_n anode_a0 anode_a1 anode_a2 anode_a3 anode_a4 anode_a5 anode_a6 anode_a7 anode_b0 anode_b1 anode_b2 anode_b3 anode_b4 anode_b5 anode_b6 anode_b7 out code0 code1 code2 code3 code4 cal_done vdd 0 meagate
Cout out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(trig) v(xdut.trig_early) v(xdut.open) v(anode_a0) @m.xdut.xdelay.xmbase0.msky130_fd_pr__nfet_01v8[id]
tran 10p 64n 0 100p
wrdata blocks.txt v(trig) v(xdut.trig_early) v(xdut.open) v(anode_a0) @m.xdut.xdelay.xmbase0.msky130_fd_pr__nfet_01v8[id]
.endc
.end
