.subckt degeneration_driver vsw vss d0 d1 d2 sd0 sd1 sd2

* The output devices are long, so that each gate reaches vsw with a soft
* tail and the channel charge leaves the midpoints more slowly. The lengths
* scale down with the switch width, to keep the three edges alike.

* BIT 0
XPA0 da0 d0 vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XNA0 da0 d0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPB0 sd0 da0 vsw vsw sg13_hv_pmos w=1.5u l=8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNB0 sd0 da0 vss vss sg13_hv_nmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 1
XPA1 da1 d1 vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XNA1 da1 d1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPB1 sd1 da1 vsw vsw sg13_hv_pmos w=1.5u l=6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNB1 sd1 da1 vss vss sg13_hv_nmos w=0.5u l=9u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 2
XPA2 da2 d2 vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XNA2 da2 d2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XPB2 sd2 da2 vsw vsw sg13_hv_pmos w=1.5u l=3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNB2 sd2 da2 vss vss sg13_hv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XCW0 sd0 vss cparasitic c=10f
XCW1 sd1 vss cparasitic c=10f
XCW2 sd2 vss cparasitic c=10f
XCW3 da0 vss cparasitic c=5f
XCW4 da1 vss cparasitic c=5f
XCW5 da2 vss cparasitic c=5f
.ends
