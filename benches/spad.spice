* SPAD bench model: 150 fF junction, avalanche current above breakdown only
* photon is a control node driven by a seeded PWL edge (0 to 1 V)
.subckt spad anode photon vex=1.5 rs=500 cj=150f tau=50p istop=20u

* junction to the cathode, an AC ground at breakdown plus excess bias
Cj anode cathode {cj}
Vcathode cathode 0 {20 + vex}

* bias sampled at the photon edge
Bbelow below 0 V = v(anode) < {vex} ? 1 : 0
Bquench quench 0 V = (v(build) > 0.5 && ({vex} - v(anode)) / {rs} < {istop}) ? 1 : 0
Asample [below photon quench] [below_d photon_d quench_d] spad_adc
Alatch below_d photon_d null quench_d live null spad_dff
Alive [live] [live_a] spad_dac

* avalanche build-up and current
Rbuild live_a build {tau / 1f}
Cbuild build 0 1f
Bavalanche 0 anode I = v(build) * max(0, ({vex} - v(anode)) / {rs})

.model spad_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model spad_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model spad_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p)
.ends spad

* photon a fixed delay after the anode falls through level, while enable is above 0.5 V
.subckt armed_photon anode enable photon level=1.5 delay=1p
Barmed armed 0 V = (v(anode) < {level} && v(enable) > 0.5) ? 1 : 0
Awatch [armed] [armed_d] armed_adc
Aphoton [armed_d] [photon] armed_dac
.model armed_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay={delay} fall_delay=1p)
.model armed_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)
.ends armed_photon
