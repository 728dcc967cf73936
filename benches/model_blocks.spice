model parameters, the opening path with the base legs alone, with the MSB leg, and held by the precharge interlock
.include @HEADER@
.temp 27
.include @CELLS@
.include @NETLIST@
.include @TOP@
.option method=gear
.param tfirst=6n period=20n
.param ibias=10u ibias_floor=80u

* CODE
* One PWL per code bit, written by benches/model.py: code 0 and code 16 are timed, each after the code that comes
* before it in the sweep, since at ss_cold the anode is still recovering from the close before (1.54 to 1.58 V at
* the next trigger), and code 16 after code 0 opened 6.6 ps earlier than after code 15. Code 16 switches in the MSB
* leg alone, so a wrong-weight leg among bits 0 to 3 stays out of the parameters.
@FORCED@

* SUPPLY AND BIAS
Vdd vdd 0 PWL(0 0 1n {vdd})
* The bias steps up 6 ns before the fifth trigger, after the fourth window has closed. The line then opens well
* ahead of the row's precharge at every corner, so the interlock sets that opening.
Ibias vdd ibias PWL(0 {ibias} {tfirst + 4*period - 6n} {ibias} {tfirst + 4*period - 5.9n} {ibias_floor})
Vrst rst_n 0 0
Vcal cal 0 0

* TRIGGER AND REFERENCE
Vtrig trig_source 0 PULSE(0 {vdd} {tfirst} 100p 100p 4n {period})
Rtrig trig_source trig 50
* ref idles low, as outside calibration. Rising at 1.0 ns, it moved anode_a0's fall by 12 ps at ff_hot between an
* opening before its edge and one after, through the arbiter's input devices.
Vref ref_source 0 0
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
save v(trig) v(xdut.trig_early) v(xdut.open) v(xdut.window) v(anode_a0) @m.xdut.xdelay.xmbase0.msky130_fd_pr__nfet_01v8[id]
* The starved ramp needs 20 ps steps. At 100 ps, the opening at ff_hot came out up to 25 ps early,
* unevenly from code to code.
tran 10p @STOP@ 0 20p
wrdata blocks.txt v(trig) v(xdut.trig_early) v(xdut.open) v(xdut.window) v(anode_a0) @m.xdut.xdelay.xmbase0.msky130_fd_pr__nfet_01v8[id]
.endc
.end
