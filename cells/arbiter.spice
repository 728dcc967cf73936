.include gates.spice

.subckt arbiter anode ref rst early vdd vss
* MID-SUPPLY REFERENCE
Xupper vdd mid vss sky130_fd_pr__res_high_po_0p35 l=150 $ 300 um of poly in all, 6 uA
Xmiddle mid ref_level vss sky130_fd_pr__res_high_po_0p35 l=18 $ ref_level at 0.44 vdd centres the flip point over the corners
Xlower ref_level vss vss sky130_fd_pr__res_high_po_0p35 l=132
* mid is decoupled to both rails alike, so it follows vdd/2 through the supply ramp instead of settling for tens of ns
XCmid_upper vdd mid sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ with the lower one, absorbs the kickback of each decision
XCmid_lower mid vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* COMPARATOR
* ref clocks the tail and the precharge directly, since any buffer delay on ref shifts the decision
XMtail tail ref vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ turns on early in the edge of ref, so the decision centres near its 50% point
XMin_anode late_side anode tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low threshold for overdrive at 1.62 V; 0.9 um2 for the mismatch budget
XMin_mid early_side mid tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* low-threshold latch devices, because near a balanced start at ss 1.62 V both outputs hang near 0.8 V, where
* standard devices barely conduct, and early then took over 1 ns to reach a rail
XMlatch_late late_n early_n late_side vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the lvt pfets below need l=0.35
XMlatch_early early_n late_n early_side vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_late late_n early_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_early early_n late_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_late late_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, so the release of the precharge sets when the outputs start to fall
XMreset_early early_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the inner nodes are reset too, because a side whose input is off otherwise shares its stale charge with its output
XMreset_late_side late_side ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreset_early_side early_side ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SECOND REGENERATION
* two gate delays after ref, each inner node gets a pull-down of its own, so the latch keeps regenerating once
* the anode's fall has turned its input device off. Without them an anode near the flip point left the latch hanging
* with late_n near 0.8 V and early_n near 1.1 V for 600 ps at ss_cold, and early was mid-rail 1 ns after ref.
Xref_delay1 ref ref_d1 vdd vss inv wn=0.42 wp=0.84
Xref_delay2 ref_d1 ref_late vdd vss inv wn=0.42 wp=0.84
XMregen_late late_side ref_late vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMregen_early early_side ref_late vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SLOPE PAIR
* ref against ref_level adds ref's rise to the late side while the comparator resolves, so a slow corner's
* later decision is offset by ref's rise in the meantime. The pair's current runs through a device gated by
* the anode, so ref cannot outvote an anode that is already low.
XMslope_ref late_side ref slope_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight of ref's rise against the anode's fall
XMslope_level early_side ref_level slope_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMslope_limit slope_tail anode slope_switch vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sets the pair's current; narrower leaves ss_cold late
XMslope_switch slope_switch ref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so the limit device alone sets the current

* DECISION LATCH
* both comparator outputs see the same inverter, so the load adds no offset
Xlate_pulse late_n late vdd vss inv wn=0.42 wp=0.84
Xearly_pulse early_n set vdd vss inv wn=0.42 wp=0.84
XMclear_late held late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMclear_rst held rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMclear_loop held held_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull_late clear_upper late vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMpull_rst clear_lower rst clear_upper vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMpull_loop held held_n clear_lower vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xset_gate set held held_n vdd vss nor2
Xout held_n early vdd vss inv wn=0.42 wp=0.84
.ends arbiter
