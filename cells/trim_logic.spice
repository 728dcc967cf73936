.subckt trim_logic window cal rst_n early code0 code1 code2 code3 code4 half done rst vdd vss
* INPUT BRIDGES
* reset is taken after the standard cell, so a supply ramp gives the logic a reset edge even while rst_n is held low.
* It is sampled at 50 mV, so that edge comes in the first tens of ps of the ramp while the circuit is quiet; at
* mid-supply it fell in the busy middle of the ramp, where a rejected analog step sent the co-simulated logic back
* in time and ngspice reported a time reversal
Asample [window cal early] [window_digital cal_digital early_digital] trim_sample
Areset_sample [rst] [rst_digital] trim_reset_sample
Aclock window_digital clock trim_inverter $ steps at the end of the window
Areset rst_digital rst_n_digital trim_inverter

* SEARCH
* the compiled logic is built from rtl/trim_sar.sv into build/rtl, and $ROOT stands for the project root
Asearch [clock rst_n_digital cal_digital early_digital] [code4_digital code3_digital code2_digital code1_digital code0_digital half_digital done_digital] trim_sar

* OUTPUT BRIDGES
Adrive [code0_digital code1_digital code2_digital code3_digital code4_digital half_digital done_digital] [code0_bridge code1_bridge code2_bridge code3_bridge code4_bridge half_bridge done_bridge] trim_drive

* STANDARD CELLS
Xcode0 code0_bridge vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xcode1 code1_bridge vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xcode2 code2_bridge vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xcode3 code3_bridge vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xcode4 code4_bridge vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
Xhalf half_bridge vss vss vdd vdd half sky130_fd_sc_hd__buf_2
Xdone done_bridge vss vss vdd vdd done sky130_fd_sc_hd__buf_2
Xrst rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_2

.model trim_sample adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model trim_reset_sample adc_bridge(in_low=0.05 in_high=0.05 rise_delay=10p fall_delay=10p)
.model trim_inverter d_inverter(rise_delay=10p fall_delay=10p)
.model trim_sar d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=10p)
.model trim_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.ends trim_logic
