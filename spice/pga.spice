.include input_bias.spice
.include pga_core.spice
.include switch_driver.spice
.include degeneration_driver.spice

.subckt pga vdd vss vsw inp inn gp gn outp outn k d2 d1 d0 ib_input ib_core en hr
Xinput vdd vss inp inn gp gn ib_input en hr input_bias
Xcore vdd vss gp gn outp outn sd0 sd1 sd2 sk skb ib_core en vsw pga_core

* SWITCH DRIVERS
* The degeneration gates swing to vsw. The k driver stays on VDD, because the
* output mirror's cascode pass devices need the full gate.
Xdrvd vsw vss d0 d1 d2 sd0 sd1 sd2 degeneration_driver
Xdrvk vdd vss k sk skb switch_driver
.ends
