.subckt level_up vdd vddd vss in out outb

* INPUT INVERTER ON VDDD
* thick-oxide devices at 1.08 V still switch, with Vth near 0.6 V
XMP1 inb in vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMN1 inb in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* LATCH ON VDD
* pull-downs see only VDDD of gate drive, so they are sized to beat the long PMOS loads
XMN2 outb in vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.5p ad=2.7p ps=5.5u pd=11.4u
XMN3 out inb vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.5p ad=2.7p ps=5.5u pd=11.4u
XMP2 outb out vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XMP3 out outb vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u

XCW0 out vss cparasitic c=5f
XCW1 outb vss cparasitic c=5f
.ends
