.subckt comparator vdd vss inp inm out ibias en

* BIAS
XMB1 ibias ibias vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA from the bias block
XMB2 pbias ibias vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA
XMB3 pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMB4 tail pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 10 uA

* INPUT PAIR
* Wells go to vdd. The body effect lifts the common source to about 1.4 V above
* the gates, which keeps both devices saturated over the mirror at 1.1 V with
* the gates near ground.
XM1 n1 inp tail vdd sg13_hv_pmos w=35u l=1u ng=8 as=7.963p ad=6.65p ps=47.39u pd=38.04u $ 35 um2 each, about 1 mV offset sigma
XM2 o1 inm tail vdd sg13_hv_pmos w=35u l=1u ng=8 as=7.963p ad=6.65p ps=47.39u pd=38.04u

* MIRROR LOAD
XM3 n1 n1 vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for low gm, so the load adds about 1 mV sigma
XM4 o1 n1 vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GAIN LIMIT
* A long triode device between o1 and n1 holds the first stage to a gain near 10.
* o1 then moves about 0.1 V for 10 mV of input and turns round quickly.
XMR o1 en n1 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HYSTERESIS
* Each leg is about 2% of an input device. The leg on inp is switched in while out
* is low and raises the rising trip, and the leg on inm lowers the falling trip.
XMHP hyst_p inp tail vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSP n1 o2 hyst_p vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHM hyst_m inm tail vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSM o1 out hyst_m vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SECOND STAGE
* The trip is at o1 = n1, where XM3 and XM4 see equal drain voltages, so the mirror
* adds no systematic offset.
XM5 o2 o1 common2 vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM6 mirror2 n1 common2 vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM7 common2 ibias vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA
XM8 mirror2 mirror2 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced o2 near the inverter threshold
XM9 o2 mirror2 vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT INVERTER
XM10 out o2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 out o2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* POWER-DOWN
* en low stops every current and holds out low. The tail and the nodes below
* it go to vss, because the input gates sit near ground in power-down and a
* tail held high would conduct.
XME1 enb en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XME2 enb en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME3 pbias en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME4 o2 en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME5 ibias enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME6 o1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XME7 mirror2 en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME8 common2 enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XME9 tail enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XME10 n1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XME11 hyst_m enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XCW1 tail vss cparasitic c=5f
XCW2 n1 vss cparasitic c=5f
XCW3 o1 vss cparasitic c=5f
XCW4 o2 vss cparasitic c=5f
XCW5 pbias vss cparasitic c=10f
XCW6 common2 vss cparasitic c=5f
XCW7 out vss cparasitic c=10f

.ends comparator
