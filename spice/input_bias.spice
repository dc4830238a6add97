* Input coupling and the FVF replica that sets the gate bias vcmi

.subckt input_bias vdd vss inp inn gp gn ibias en hr

* POWER-DOWN
XPI enb en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI enb en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ0 ibias enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZ1 vbq en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ2 wr enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ3 vcmi enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ4 vr enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COUPLING
* At 4 pF the divider that Cc forms with M1's gate capacitance moved the 21 dB
* code by 0.3 dB between the cap_cmim corners, so Cc is 8 pF.
XCCP gp inp cap_cmim w=73u l=73u $ 8 pF
XCCN gn inn cap_cmim w=73u l=73u
XRGP gp vcmi vss rppd w=1u l=76.8u b=0 $ 20 kOhm
XRGN gn vcmi vss rppd w=1u l=76.8u b=0

* BIAS
XMB0 ibias ibias vss vss sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 10 uA reference
XMB1 vbq ibias vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPB0 vbq vbq vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5 uA
XPB1 dr vbq vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XPB2 wr vbq vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 hr ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3 vcmi ibias vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* REPLICA
* M2R sits at M2's current density, so dr follows the gate voltage of M2, and
* hr at 0.58 of it is the middle of X's window. The tap is above half because
* M2 runs at a higher Vdsat than M1 and M2R sits 40 mV below Y. M1R at M1's
* density lifts hr by M1's Vgs with the same body bias, and a matched follower
* drives vcmi, which lets the coupling capacitors charge quickly at wake-up.
* The 2.5 uA that M1R puts into hr is taken out again by XMB2. Their mismatch
* times the 73 kOhm at hr offsets X, so the mirrors are 4 um long.
XM2R dr dr vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRH1 dr hr vss rppd w=0.5u l=240.2u b=0
XRH2 hr vss vss rppd w=0.5u l=336.4u b=0
XM1R vr vr hr vss sg13_hv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMFR wr wr vr vss sg13_hv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMF vdd wr vcmi vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* WIRE LOADS
XCW1 gp vss cparasitic c=20f
XCW2 gn vss cparasitic c=20f
XCW3 vcmi vss cparasitic c=20f

.ends input_bias
