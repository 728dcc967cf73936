* RAILS
* tied to the supply ramp and to ground
Vvdd_rail supply vdd 0
Vvss_rail vss 0 0
