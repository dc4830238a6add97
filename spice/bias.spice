.subckt bias vdd vss iref en enb clearb o0 o1 o2 o3 o4 o5 o6 o7

* REFERENCE
* unit NMOS 4u/2u per 10 uA, overdrive near 0.25 V
XMN0 iref iref vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u $ 20 uA diode, pin near 0.8 V
XMN1 n1 iref vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMN1C vbp vbnc n1 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMP0 vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u $ 10 uA diode, unit PMOS 8u/2u

* CASCODE GATES
* quarter-width diodes sit one overdrive above the unit gate voltage
XMN2 n2 iref vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMP2 vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMN2C vbpc vbpc n2 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u $ diode keeps n2 near the unit drain voltage
XMP3 n3 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMN3 vbnc vbnc vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMP3C vbnc vbnc n3 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u $ diode keeps n3 near the unit drain voltage

* OUTPUTS
* 10 uA cascoded PMOS sources into the blocks' own NMOS diodes
XMO0 c0 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO0C o0 vbpc c0 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO1 c1 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO1C o1 vbpc c1 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO2 c2 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO2C o2 vbpc c2 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO3 c3 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO3C o3 vbpc c3 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO4 c4 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO4C o4 vbpc c4 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO5 c5 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO5C o5 vbpc c5 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO6 c6 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO6C o6 vbpc c6 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u
XMO7 c7 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u $ switch_gate
XMO7C o7 vbpc c7 vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.7p ad=1.5p ps=11.4u pd=5.5u

* START-UP OF THE CORE'S LINE
* o1 feeds pga_core's ibias pin, whose 2 pF of k hand-over capacitors and the
* sink gates take 10 uA about 700 ns to charge at ss, -40 C, so the output
* common mode was still moving when READY rose. While hold_clear is high (the
* first eight clocks after the bias is enabled) a half unit adds 5 uA, which
* brought the common mode at READY within 13 mV at every corner (wake bench).
* A full unit was not tried: by estimate it would drive the line past its
* final voltage at the fast corners, to relax back with the line's 140 ns.
XKS1 ks1 clearb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, on while clear is high
XKB1 kc1 vbp ks1 vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half unit, 5 uA
XKB1C o1 vbpc kc1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode as the outputs'
* Both inner nodes go to VDD in power-down, where the half unit and its
* cascode are off: left to leakage, kc1 made one mismatch draw of the whole
* macro at typical find no operating point.
XKZ1 kc1 en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XKZ2 ks1 en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only

* START-UP OF THE REFERENCE
* The cascode gate vbnc is made from the PMOS line, which only conducts once
* the NMOS cascode does, so the loop also rests at zero current after
* power-down. A weak source kicks vbnc while enabled.
XMSU vbnc enb vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 2 uA

* POWER-DOWN
* NMOS lines and IREF to VSS, PMOS lines to VDD
XMS0 iref enb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS1 vbnc enb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS2 vbp en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS3 vbpc en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
* n2 sits under the vbpc diode, which holds vbpc at VDD in power-down, so n2 is
* taken to VDD as well and the diode carries no current.
XMS4 n2 en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XCW0 vbp vdd cparasitic c=40f
XCW1 vbpc vdd cparasitic c=40f
XCW2 iref vss cparasitic c=20f
.ends
