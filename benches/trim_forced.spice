* The trim logic replaced by forced levels on the same standard cells, for the code sweep
.global forced0 forced1 forced2 forced3 forced4
.subckt trim_logic window cal rst_n early code0 code1 code2 code3 code4 half done rst vdd vss
Xcode0 forced0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xcode1 forced1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xcode2 forced2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xcode3 forced3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xcode4 forced4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
Xhalf vss vss vss vdd vdd half sky130_fd_sc_hd__buf_2
Xdone vss vss vss vdd vdd done sky130_fd_sc_hd__buf_2
Xrst rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_2
.ends trim_logic
