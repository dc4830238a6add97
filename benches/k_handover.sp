Gain stage: output common-mode step when the k bit hands over, 71 MHz input, k through the switch driver
.include ../spice/input_bias.spice
.include ../spice/pga_core.spice
.include ../spice/switch_gate.spice
.include ../spice/switch_driver.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddi vddi 0 {vdd}
Ven en 0 {vdd}
Ibias1 0 ibi 10u
Ibias2 0 ibp 10u
Ibias3 0 ibs 10u
Venb enb 0 0

* SWITCH GATE, TRIM 1000
Vtrim_high thigh 0 {vdd}
Vtrim_low tlow 0 0
Xsg vdd 0 hr ibs en enb thigh tlow tlow tlow tlow thigh thigh thigh vsw switch_gate

* 0.4 VPP AT 71 MHZ, 500 OHM A SIDE
Vsp sp 0 dc 0 sin(0 0.1 71Meg)
Vsn sn 0 dc 0 sin(0 -0.1 71Meg)
Rsp sp inp 500
Rsn sn inn 500

* DEVICE UNDER TEST
Xin vddi 0 inp inn gp gn ibi en hr input_bias
Cdp gp 0 150f $ detector input
Cdn gn 0 150f
Xdut vdd 0 gp gn outp outn sd0 sd1 sd2 sk skb ibp en vsw pga_core
Clp outp 0 150f
Cln outn 0 150f

* GAIN CODE, K UP AT 300 NS AND DOWN AT 700 NS
Vsd0 sd0 0 0
Vsd1 sd1 0 0
Vsd2 sd2 0 0
Vk kin 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
Xdrvk vdd 0 kin sk skb switch_driver

.control
save v(outp) v(outn)
tran 50p 1000n 0 50p

* ONE-PERIOD AVERAGE
* The running integral differenced over one 71 MHz period gives the average
* that ends at each sample.
linearize v(outp) v(outn)
let cm = (v(outp) + v(outn))/2
let dt = time[1] - time[0]
let n = floor(1/71e6/dt + 0.5)
let period = n*dt
let run = integ(cm)
let last = length(cm) - 1
let avg = (run[n,last] - run[0,last-n])/period
let tavg = time[n,last]

* EXCURSIONS AGAINST THE SETTLED LEVEL BEFORE EACH CHANGE
let up = 0
let down = 0
let base_up = 0
let base_down = 0
let count_up = 0
let count_down = 0
let i = 0
while i < length(avg)
  if tavg[i] > 200n
    if tavg[i] <= 300n
      let base_up = base_up + avg[i]
      let count_up = count_up + 1
    end
  end
  if tavg[i] > 600n
    if tavg[i] <= 700n
      let base_down = base_down + avg[i]
      let count_down = count_down + 1
    end
  end
  let i = i + 1
end
let base_up = base_up/count_up
let base_down = base_down/count_down
let i = 0
while i < length(avg)
  if tavg[i] > 300n
    if tavg[i] <= 700n
      let e = abs(avg[i] - base_up)
      if e > up
        let up = e
      end
    end
  end
  if tavg[i] > 700n
    let e = abs(avg[i] - base_down)
    if e > down
      let down = e
    end
  end
  let i = i + 1
end
let up_mv = up*1e3
let down_mv = down*1e3
let cm0 = base_up
let cm1 = base_down
let settle = (base_down - base_up)*1e3
echo "cm_k0_v = $&cm0"
echo "cm_k1_v = $&cm1"
echo "cm_static_step_mv = $&settle"
echo "cm_step_k_up_mv = $&up_mv"
echo "cm_step_k_down_mv = $&down_mv"
.endc
.end
