.include input_bias.spice
.include pga_core.spice
.include switch_driver.spice

.subckt pga vdd vss vsw inp inn gp gn outp outn k d2 d1 d0 ib_input ib_core en
Xinput vdd vss inp inn gp gn ib_input en input_bias
Xcore vdd vss gp gn outp outn sd0 sd1 sd2 sk skb ib_core en pga_core

* SWITCH DRIVERS
Xdrv0 vsw vss d0 sd0 sd0b switch_driver
Xdrv1 vsw vss d1 sd1 sd1b switch_driver
Xdrv2 vsw vss d2 sd2 sd2b switch_driver
Xdrvk vsw vss k sk skb switch_driver
.ends
