Comparator offset from thirty instances at the 90 mV tap
.include ../spice/comparator.spice

* SUPPLIES AND THRESHOLD
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Rtop vdd half 100k
Rbottom half 0 100k
Vthreshold threshold 0 0.09

* INPUT RAMP
* 2 mV/us up and down across the threshold, so the delay adds under 0.05 mV
Vramp inp threshold pwl(0 -10m 10u 10m 20u -10m)

* INSTANCES
* Each instance draws its own mismatch. inm sits behind the ladder's highest
* source resistance, and each has its own bias current.
Ibias1 vdd ib1 10u
Rtap1 threshold inm1 29k
Xc1 vdd 0 inp inm1 out1 ib1 en comparator
Cload1 out1 0 20f
Ibias2 vdd ib2 10u
Rtap2 threshold inm2 29k
Xc2 vdd 0 inp inm2 out2 ib2 en comparator
Cload2 out2 0 20f
Ibias3 vdd ib3 10u
Rtap3 threshold inm3 29k
Xc3 vdd 0 inp inm3 out3 ib3 en comparator
Cload3 out3 0 20f
Ibias4 vdd ib4 10u
Rtap4 threshold inm4 29k
Xc4 vdd 0 inp inm4 out4 ib4 en comparator
Cload4 out4 0 20f
Ibias5 vdd ib5 10u
Rtap5 threshold inm5 29k
Xc5 vdd 0 inp inm5 out5 ib5 en comparator
Cload5 out5 0 20f
Ibias6 vdd ib6 10u
Rtap6 threshold inm6 29k
Xc6 vdd 0 inp inm6 out6 ib6 en comparator
Cload6 out6 0 20f
Ibias7 vdd ib7 10u
Rtap7 threshold inm7 29k
Xc7 vdd 0 inp inm7 out7 ib7 en comparator
Cload7 out7 0 20f
Ibias8 vdd ib8 10u
Rtap8 threshold inm8 29k
Xc8 vdd 0 inp inm8 out8 ib8 en comparator
Cload8 out8 0 20f
Ibias9 vdd ib9 10u
Rtap9 threshold inm9 29k
Xc9 vdd 0 inp inm9 out9 ib9 en comparator
Cload9 out9 0 20f
Ibias10 vdd ib10 10u
Rtap10 threshold inm10 29k
Xc10 vdd 0 inp inm10 out10 ib10 en comparator
Cload10 out10 0 20f
Ibias11 vdd ib11 10u
Rtap11 threshold inm11 29k
Xc11 vdd 0 inp inm11 out11 ib11 en comparator
Cload11 out11 0 20f
Ibias12 vdd ib12 10u
Rtap12 threshold inm12 29k
Xc12 vdd 0 inp inm12 out12 ib12 en comparator
Cload12 out12 0 20f
Ibias13 vdd ib13 10u
Rtap13 threshold inm13 29k
Xc13 vdd 0 inp inm13 out13 ib13 en comparator
Cload13 out13 0 20f
Ibias14 vdd ib14 10u
Rtap14 threshold inm14 29k
Xc14 vdd 0 inp inm14 out14 ib14 en comparator
Cload14 out14 0 20f
Ibias15 vdd ib15 10u
Rtap15 threshold inm15 29k
Xc15 vdd 0 inp inm15 out15 ib15 en comparator
Cload15 out15 0 20f
Ibias16 vdd ib16 10u
Rtap16 threshold inm16 29k
Xc16 vdd 0 inp inm16 out16 ib16 en comparator
Cload16 out16 0 20f
Ibias17 vdd ib17 10u
Rtap17 threshold inm17 29k
Xc17 vdd 0 inp inm17 out17 ib17 en comparator
Cload17 out17 0 20f
Ibias18 vdd ib18 10u
Rtap18 threshold inm18 29k
Xc18 vdd 0 inp inm18 out18 ib18 en comparator
Cload18 out18 0 20f
Ibias19 vdd ib19 10u
Rtap19 threshold inm19 29k
Xc19 vdd 0 inp inm19 out19 ib19 en comparator
Cload19 out19 0 20f
Ibias20 vdd ib20 10u
Rtap20 threshold inm20 29k
Xc20 vdd 0 inp inm20 out20 ib20 en comparator
Cload20 out20 0 20f
Ibias21 vdd ib21 10u
Rtap21 threshold inm21 29k
Xc21 vdd 0 inp inm21 out21 ib21 en comparator
Cload21 out21 0 20f
Ibias22 vdd ib22 10u
Rtap22 threshold inm22 29k
Xc22 vdd 0 inp inm22 out22 ib22 en comparator
Cload22 out22 0 20f
Ibias23 vdd ib23 10u
Rtap23 threshold inm23 29k
Xc23 vdd 0 inp inm23 out23 ib23 en comparator
Cload23 out23 0 20f
Ibias24 vdd ib24 10u
Rtap24 threshold inm24 29k
Xc24 vdd 0 inp inm24 out24 ib24 en comparator
Cload24 out24 0 20f
Ibias25 vdd ib25 10u
Rtap25 threshold inm25 29k
Xc25 vdd 0 inp inm25 out25 ib25 en comparator
Cload25 out25 0 20f
Ibias26 vdd ib26 10u
Rtap26 threshold inm26 29k
Xc26 vdd 0 inp inm26 out26 ib26 en comparator
Cload26 out26 0 20f
Ibias27 vdd ib27 10u
Rtap27 threshold inm27 29k
Xc27 vdd 0 inp inm27 out27 ib27 en comparator
Cload27 out27 0 20f
Ibias28 vdd ib28 10u
Rtap28 threshold inm28 29k
Xc28 vdd 0 inp inm28 out28 ib28 en comparator
Cload28 out28 0 20f
Ibias29 vdd ib29 10u
Rtap29 threshold inm29 29k
Xc29 vdd 0 inp inm29 out29 ib29 en comparator
Cload29 out29 0 20f
Ibias30 vdd ib30 10u
Rtap30 threshold inm30 29k
Xc30 vdd 0 inp inm30 out30 ib30 en comparator
Cload30 out30 0 20f

.control
save inp half out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30
tran 5n 20u 0 20n
let centre = vector(30)
let hyst = vector(30)
let k = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran t_up when v(out$n)=v(half) rise=1
  meas tran t_down when v(out$n)=v(half) fall=1
  meas tran v_up find v(inp) at=$&t_up
  meas tran v_down find v(inp) at=$&t_down
  let centre[k] = 500*(v_up + v_down) - 90
  let hyst[k] = 1000*(v_up - v_down)
  let k = k + 1
end

* STATISTICS
let offset_mean_mv = mean(centre)
let offset_sigma_mv = sqrt(mean((centre - offset_mean_mv)^2)*30/29)
let offset_3sigma_db = 20*log10(1 + 3*offset_sigma_mv/90)
let hyst_mean_mv = mean(hyst)
let hyst_min_mv = vecmin(hyst)
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_3sigma_db = $&offset_3sigma_db"
echo "hyst_mean_mv = $&hyst_mean_mv"
echo "hyst_min_mv = $&hyst_min_mv"
.endc
.end
