.subckt degeneration_driver vsw vss d0 d1 d2 sd0 sd1 sd2

* Each gate is driven through an RC ladder, so that its channel charge leaves
* the branch midpoints over about 70 ns with a soft start, which the CMFB
* largely follows. A slower ladder misses the attack window at slow_hot. R
* scales down and C up with the switch width, so the three gates move together.

* BIT 0, 80 UM SWITCH
XPA0 da0 d0 vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XNA0 da0 d0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPB0 db0 da0 vsw vsw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XNB0 db0 da0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XR0A db0 dm0 vss rppd w=0.5u l=100u b=0 $ 52 kOhm
XC0 dm0 vss cap_cmim w=19.25u l=19.25u $ 0.56 pF
XR0B dm0 sd0 vss rppd w=0.5u l=226u b=0 $ 116 kOhm, gate reaches 1 V 75 ns after d0 falls

* BIT 1, 160 UM SWITCH
XPA1 da1 d1 vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XNA1 da1 d1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPB1 db1 da1 vsw vsw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XNB1 db1 da1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XR1A db1 dm1 vss rppd w=0.5u l=50u b=0 $ 26 kOhm
XC1 dm1 vss cap_cmim w=27.23u l=27.23u $ 1.11 pF
XR1B dm1 sd1 vss rppd w=0.5u l=113u b=0 $ 58 kOhm

* BIT 2, 320 UM SWITCH
XPA2 da2 d2 vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XNA2 da2 d2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPB2 db2 da2 vsw vsw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XNB2 db2 da2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XR2A db2 dm2 vss rppd w=0.5u l=25u b=0 $ 13 kOhm
XC2A dm2 vss cap_cmim w=27.23u l=27.23u $ 2.2 pF in two plates, each under the 30 um limit
XC2B dm2 vss cap_cmim w=27.23u l=27.23u
XR2B dm2 sd2 vss rppd w=0.5u l=56.5u b=0 $ 29 kOhm

* WIRE LOADS
XCW0 sd0 vss cparasitic c=10f
XCW1 sd1 vss cparasitic c=10f
XCW2 sd2 vss cparasitic c=10f
XCW3 db0 vss cparasitic c=5f
XCW4 db1 vss cparasitic c=5f
XCW5 db2 vss cparasitic c=5f
.ends
