level shifters and switch driver
.include ../spice/level_up.spice
.include ../spice/level_down.spice
.include ../spice/switch_driver.spice
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vin lin 0 pulse(0 {vddd} 20n 1n 1n 40n 100n)
Xup vdd vddd 0 lin hout houtb level_up
Xdrv vdd 0 hout sout soutb switch_driver
Cg sout 0 200f
Vhin hin 0 pulse(0 {vdd} 20n 1n 1n 40n 100n)
Xdown vdd vddd 0 hin lout level_down
Cl lout 0 10f
.control
tran 0.05n 100n
meas tran up_rise trig v(lin) val=0.6 rise=1 targ v(hout) val=1.65 rise=1
meas tran up_fall trig v(lin) val=0.6 fall=1 targ v(hout) val=1.65 fall=1
meas tran drv_rise trig v(lin) val=0.6 rise=1 targ v(sout) val=1.65 rise=1
meas tran down_rise trig v(hin) val=1.65 rise=1 targ v(lout) val=0.6 rise=1
meas tran down_fall trig v(hin) val=1.65 fall=1 targ v(lout) val=0.6 fall=1
let a = up_rise*1e9
let b = up_fall*1e9
let c = drv_rise*1e9
let d = down_rise*1e9
let e = down_fall*1e9
echo "level_up_rise_ns = $&a"
echo "level_up_fall_ns = $&b"
echo "driver_rise_ns = $&c"
echo "level_down_rise_ns = $&d"
echo "level_down_fall_ns = $&e"
.endc
.end
