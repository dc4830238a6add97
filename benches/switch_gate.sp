Switch-gate generator: replica ratio and vsw at every trim code, loop margin, start-up and droop
.include ../spice/bias.spice
.include ../spice/input_bias.spice
.include ../spice/switch_gate.spice
.include ../spice/degeneration_driver.spice

.param code=8 ckill=1e-18 t_en=50n t_step=1500n

* SUPPLIES, BIAS AND REPLICA SOURCE
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Xbias vdd 0 iref en enb vdd o0 o1 o2 o3 o4 o5 o6 o7 bias
Vo1 o1 0 0.8
Vo2 o2 0 0.8
Vo3 o3 0 0.8
Vo4 o4 0 0.8
Vo5 o5 0 0.8
Vo6 o6 0 0.8
Rsp inp 0 500
Rsn inn 0 500
Xin vdd 0 inp inn gp gn o0 en hr input_bias
Cgp gp 0 150f $ gain stage and detector inputs
Cgn gn 0 150f

* STIMULUS AT VDD LEVEL
Ven en 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
Venb enb 0 dc 0 pwl(0 {vdd} {t_en} {vdd} {t_en+1n} 0)
Vd d 0 pwl(0 0 {t_step} 0 {t_step+1n} {vdd})
* TRIM bits from the code on node tc, so that a DC sweep of Vcode steps
* through the codes, each from the last one's solution.
Vcode tc 0 {code}
Bt3 t3 0 V={vdd*floor((v(tc) + 0.5)/8)}
Bt2 t2 0 V={vdd*(floor((v(tc) + 0.5)/4) - 2*floor((v(tc) + 0.5)/8))}
Bt1 t1 0 V={vdd*(floor((v(tc) + 0.5)/2) - 2*floor((v(tc) + 0.5)/4))}
Bt0 t0 0 V={vdd*(floor(v(tc) + 0.5) - 2*floor((v(tc) + 0.5)/2))}
Bt3b t3b 0 V={vdd - v(t3)}
Bt2b t2b 0 V={vdd - v(t2)}
Bt1b t1b 0 V={vdd - v(t1)}
Bt0b t0b 0 V={vdd - v(t0)}

* DEVICE UNDER TEST
Xsg vdd 0 hr o7 en enb t3 t2 t1 t0 t3b t2b t1b t0b vsw switch_gate

* LOAD: DRIVERS AND SWITCH GATES AT K = 13.5 UM*KOHM
* Source and drain of each switch sit at a copy of hr, as the branch midpoints
* sit near the common mode of X. XT is R0's switch and carries 1 mV.
Xdrv vsw 0 d d d sd0 sd1 sd2 degeneration_driver
Ecm xcm 0 hr 0 1
Vt xd xcm 1m
XT xd vsw xcm 0 sg13_hv_nmos w=3.86u l=0.5u ng=1 as=1.3124p ad=1.3124p ps=8.4u pd=8.4u $ R0, 3.5 kOhm
XL1 xcm sd0 xcm 0 sg13_hv_nmos w=5.06u l=0.5u ng=1 as=1.7204p ad=1.7204p ps=10.8u pd=10.8u $ 2.67 kOhm
XL2 xcm sd1 xcm 0 sg13_hv_nmos w=10.5u l=0.5u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u $ 1.28 kOhm
XL3 xcm sd2 xcm 0 sg13_hv_nmos w=22.5u l=0.5u ng=4 as=5.5125p ad=4.275p ps=34.75u pd=23.26u $ 0.6 kOhm
Vr xr 0 0.1
XR0 xr 0 0 rppd w=2u l=26.94u b=0 $ R0, for the switch's own ratio

* RETURN RATIO
* Blackman's formula with the port at vsw: T = Z(killed)/Z(closed) - 1. The
* killed run holds the replica's upper node m at AC ground through 1 F, which
* stops the error amplifier and the follower from seeing the replica. The
* replica gates still load vsw as in the closed run.
Iport 0 vsw dc 0 ac 1
Ckill xsg.m 0 {ckill}

* The bias block also rests at zero current, and an operating point from
* scratch found that state at one code. With mismatch at slow_cold the loop
* was also found with vsw at VSS, after a singular first matrix at the rppd
* models' inner nodes had sent ngspice to its transient fallback. Starting
* values and a 1 TOhm shunt on every node keep every code on the working state.
.nodeset v(xbias.vbnc)=1.28 v(iref)=0.9 v(o7)=0.9 v(hr)=0.5
.nodeset v(vsw)=1.9 v(xsg.bot)=0.42 v(xsg.of)=0.85 v(xsg.o1)=2.4
.options rshunt=1e12 itl1=400

.control
setplot const
let fsw = vector(16)
let frep = vector(16)
let vswc = vector(16)
let ovd = vector(16)
let pm = vector(3)
let keep = vector(8)

* TRIM CODES
* f is R0's switch against R0 at the corner. The replica's own ratio comes
* from the bridge nets.
save all @n.xt.nsg13_hv_nmos[vth]
dc vcode 0 15 1
let fs_dc = 1m/abs(i(vt))/(0.1/abs(i(vr)))
let fr_dc = (v(xsg.m) - v(xsg.bot))/(v(xsg.top) - v(xsg.m))
let ov_dc = v(vsw) - v(hr) - @n.xt.nsg13_hv_nmos[vth]
let code = 0
while code < 16
  let fsw[code] = fs_dc[code]
  let frep[code] = fr_dc[code]
  let vswc[code] = v(vsw)[code]
  let ovd[code] = ov_dc[code]
  let code = code + 1
end
let keep[0] = 0.1/abs(i(vr)[8])/1000
let keep[1] = v(hr)[8]
delete all

* LOOP AT CODES 0000, 1000 AND 1111
setplot const
let run = 0
while run < 3
  let code = 8*run
  if run = 2
    let code = 15
  end
  alterparam code = $&code
  alterparam ckill = 1
  reset
  ac dec 10 1k 1G
  let zk = v(vsw)
  set killed = "$curplot"
  alterparam ckill = 1e-18
  reset
  ac dec 10 1k 1G
  let t = {$killed}.zk/v(vsw) - 1
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let lowgain = tdb[0]
* A loop held at a rail has no crossover, and its margin stays at 0.
  if vecmax(tdb) > 0
    if vecmin(tdb) < 0
      meas ac fc when tdb=0 fall=1
      meas ac cross find tph when tdb=0 fall=1
      let pm[run] = 180 + cross - 360*floor((cross + 180)/360)
      echo "code $&code: loop gain $&lowgain dB at 1 kHz, crossover $&fc Hz"
    end
  end
  let run = run + 1
end

* START-UP AND DROOP AT CODE 1000
* en rises at 50 ns, and the three d bits at 1500 ns (0000 to 0111). Settling
* is judged against the operating point of the same code, for vsw and for hr.
alterparam code = 8
reset
save vsw hr xsg.m xsg.bot xsg.top
tran 0.5n 2000n 0 1n
meas tran vsw_pd find v(vsw) at=40n
let fr = (v(xsg.m) - v(xsg.bot))/(v(xsg.top) - v(xsg.m))
meas tran f_before avg fr from=1400n to=1500n
meas tran f_peak max fr from=1500n to=2000n
meas tran vsw_before avg v(vsw) from=1400n to=1500n
meas tran vsw_low min v(vsw) from=1500n to=2000n
let vfin = vswc[8]
let hfin = keep[1]
let last = 0
let hlast = 0
let i = 0
while i < length(time)
  if time[i] < 1500n
    if abs(v(vsw)[i] - vfin) > 0.01*vfin
      let last = time[i]
    end
    if abs(v(hr)[i] - hfin) > 0.01*hfin
      let hlast = time[i]
    end
  end
  let i = i + 1
end
let keep[2] = (last - 50n)*1e9
let keep[3] = 20*log10((1 + f_peak)/(1 + f_before))
let keep[4] = (vsw_before - vsw_low)*1000
let keep[5] = vsw_pd
let keep[6] = (hlast - 50n)*1e9
setplot const

* FIGURES
let shift = 20*log10((1 + fsw[8])/(1 + fsw))
let mono = 1
let stepmax = 0
let code = 0
while code < 16
  let a = fsw[code]
  let b = frep[code]
  let c = vswc[code]
  let d = shift[code]
  if code < 10
    echo "f_code0$&code = $&a"
    echo "f_replica_code0$&code = $&b"
    echo "vsw_code0$&code = $&c"
    echo "shift_db_code0$&code = $&d"
  else
    echo "f_code$&code = $&a"
    echo "f_replica_code$&code = $&b"
    echo "vsw_code$&code = $&c"
    echo "shift_db_code$&code = $&d"
  end
  if code > 0
    if fsw[code] <= fsw[code-1]
      let mono = 0
    end
    let st = abs(shift[code] - shift[code-1])
    if st > stepmax
      let stepmax = st
    end
  end
  let code = code + 1
end
let v = shift[0]
echo "trim_range_low_db = $&v"
let v = -shift[15]
echo "trim_range_high_db = $&v"
echo "trim_step_max_db = $&stepmax"
echo "monotonic = $&mono"
let v = fsw[8]
echo "f_untrimmed = $&v"
let v = vecmax(vswc)
echo "vsw_max_v = $&v"
let v = vecmin(vswc)
echo "vsw_min_v = $&v"
let v = vecmin(ovd)
echo "overdrive_min_v = $&v"
let v = vecmin(pm)
echo "phase_margin_deg = $&v"
let v = keep[2]
echo "settle_ns = $&v"
let v = keep[6]
echo "hr_settle_ns = $&v"
let v = keep[3]
echo "droop_db = $&v"
let v = keep[4]
echo "droop_mv = $&v"
let v = keep[5]
echo "vsw_powerdown_v = $&v"
let v = keep[0]
echo "r0_kohm = $&v"
let v = keep[1]
echo "hr_v = $&v"
.endc
.end
