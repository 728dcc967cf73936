* RAILS BEHIND BOND WIRES
* Each rail reaches the package through 1 nH and 0.2 ohm of bond wire, and the chip's 50 pF of decoupling sits on
* the die side. The macro draws its supply current through Vvdd_macro, which reads it.
Rvdd_bond supply vdd_wire 0.2
Lvdd_bond vdd_wire vdd_die 1n
Cdecouple vdd_die vss_die 50p
Vvdd_macro vdd_die vdd 0
Vvss_macro vss vss_die 0
Lvss_bond vss_die vss_wire 1n
Rvss_bond vss_wire 0 0.2
