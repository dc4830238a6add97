.subckt switch_driver vsw vss in out outb

* TWO INVERTERS
XMP1 outb in vsw vsw sg13_hv_pmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMN1 outb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMP2 out outb vsw vsw sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMN2 out outb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

XCW0 out vss cparasitic c=10f
XCW1 outb vss cparasitic c=5f
.ends
