.subckt detector_rectifier vdd vss in out vref vbp vbpc nbias en enb clearb

* POWER-DOWN
* The nodes between devices that power-down turns off are tied to a rail, so
* the operating point in power-down is defined and no follower conducts.
XZT tail enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZP gp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZN gn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZM mid enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZI in enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZO oc en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZD o en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZK gk enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZQ q enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STACK START-UP
* Alone, the 0.05 uA stack takes several microseconds to charge gn and XCS
* after release, and the rectifier reads near zero at 36 mVpp until it has.
* While hold_clear is high the stack runs at about 5 uA instead, so it starts
* above its final voltage and settles from there with both followers
* conducting.
XKA gk enb vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKB gn clearb gk vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ERROR AMPLIFIER
* The tail has to slew gp across the followers' dead band at every zero
* crossing. With 20 uA, 36 mVpp reads 0.7 dB high at slow_hot.
XPT tail vbp vdd vdd sg13_hv_pmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ 30 uA
XQ1 gp in tail tail sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XQ2 q vref tail tail sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XQ3 q q vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ4 gp q vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CLASS-AB STACK
* Dn and Dp copy the followers, so the stack sets their standing current to the
* stack current. It is kept near 0.05 uA because whatever flows in both
* followers at a zero crossing adds to the rectified mean (0.25 uA reads 0.47 dB
* high at 36 mVpp).
XPS gn vbp vdd vdd sg13_hv_pmos w=0.5u l=25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNS gp nbias vss vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDN gn gn mid vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDP gp gp mid mid sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCS gn gp cap_cmim w=11.5u l=11.5u

* FOLLOWERS
XMN o gn in vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP vss gp in in sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* OUTPUT MIRROR
* The mirror runs in weak inversion at 36 mVpp and near strong inversion at
* 400 mVpp, so its offset weighs differently at the two ends of the range. It
* is drawn at four times the area the current needs, which halves that spread.
XO1 o o vdd vdd sg13_hv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XO2 oc o vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ half of the follower current
XO2C out vbpc oc vdd sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* WIRE LOADS
XCW1 in vss cparasitic c=10f
XCW2 gp vss cparasitic c=10f
XCW3 o vss cparasitic c=10f

.ends detector_rectifier

.subckt detector vdd vss gp gn vhold clear ibias en

* POWER-DOWN
XPI enb en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI enb en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ0 ibias enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZ1 vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZ2 vbpc en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ3 zp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ4 zn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCB clearb clear vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNCB clearb clear vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ5 vref enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ6 xp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ7 cp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ8 cn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZ3 lp en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZ4 ln en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZ5 pc en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS
XMB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA reference
XMB1 vbp ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPB0 vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA a PMOS unit
XMB2 vbpc ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC1 pc pc vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPC2 vbpc vbpc pc pc sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ two Vsg below vdd

* RECTIFIER REFERENCE
XPR vref vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRR vref nr vss rppd w=0.5u l=87.4u b=0
XPD vss vss nr nr sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XCR vref vss cap_cmim w=25.8u l=25.8u

* FVF, PLUS SIDE
XIBP yp vbp vdd vdd sg13_hv_pmos w=92u l=2u ng=23 as=18.08p ad=18.08p ps=105u pd=105u $ Ib plus the level shift, 115 uA
XM1P yp gp xp vss sg13_hv_nmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ gain stage M1 density
XM2P xp zp vss vss sg13_hv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ room for the 190 uA peak
XRLP yp zp vss rppd w=1u l=309.2u b=0 $ 0.4 V shift, M1 room at fast_hot
XCLP yp zp cap_cmim w=25.8u l=25.8u
XMLP zp ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FVF, MINUS SIDE
XIBN yn vbp vdd vdd sg13_hv_pmos w=92u l=2u ng=23 as=18.08p ad=18.08p ps=105u pd=105u
XM1N yn gn xn vss sg13_hv_nmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
XM2N xn zn vss vss sg13_hv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRLN yn zn vss rppd w=1u l=309.2u b=0
XCLN yn zn cap_cmim w=25.8u l=25.8u
XMLN zn ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SIGNAL COPY, PLUS SIDE
* The load is cascoded to keep its 90 fF of drain junction off dp. The
* rectifier input looks inductive at 71 MHz, most of all at small inputs, and
* capacitance at dp resonates with it and lifts the small readings (100 fF more
* at dp reads 1.4 dB high at 36 mVpp).
XM3P cp zp vss vss sg13_hv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XMCP dp vref cp vss sg13_hv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XPLP lp vbp vdd vdd sg13_hv_pmos w=88u l=2u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u $ Ib, 110 uA
XPKP dp vbpc lp vdd sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XRDP dp vref vss rppd w=0.5u l=194.5u b=0
XCCP dp ap cap_cmim w=36.5u l=36.5u
XRP vdd vss ap hold vref vbp vbpc ibias en enb clearb detector_rectifier

* SIGNAL COPY, MINUS SIDE
XM3N cn zn vss vss sg13_hv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XMCN dn vref cn vss sg13_hv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XPLN ln vbp vdd vdd sg13_hv_pmos w=88u l=2u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u
XPKN dn vbpc ln vdd sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XRDN dn vref vss rppd w=0.5u l=194.5u b=0
XCCN dn an cap_cmim w=36.5u l=36.5u
XRN vdd vss an hold vref vbp vbpc ibias en enb clearb detector_rectifier

* DEGENERATION
XRGA xp xm vss rppd w=4u l=14.50u b=0
XRGB xm xn vss rppd w=4u l=14.50u b=0

* HOLD AND RIPPLE FILTER
* Rhold sets the scale. With pga_core extracted, 140.55u read +0.67 to -0.40 dB
* at 36 mVpp and +0.78 to -0.02 dB at 400 mVpp over the four corners, against
* 76.4 mV and 849 mV; 3.4 % shorter moves every reading 0.30 dB down, to centre
* the spread and close both sides of the threshold budget. The gain stage's
* input capacitance grows on the high-gain codes and the rectifier loses a
* little at small inputs, so 36 mVpp on code 1111 reads low against 400 mVpp.
* Most of the 80 ns is in the filter. Large filter resistors with a small Chold
* give the least ripple for a given time constant, and the filter capacitors
* count in the hold pole as well.
XRH hold vss vss rppd w=1u l=135.75u b=0
XCH hold vss cap_cmim w=16.3u l=16.3u
XMCL hold clear vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRF1 hold filt vss rppd w=1u l=116.1u b=0
XCF1 filt vss cap_cmim w=14.1u l=14.1u
XRF2 filt vhold vss rppd w=1u l=154.8u b=0
XCF2 vhold vss cap_cmim w=8.1u l=8.1u $ the comparators add 240 fF

* WIRE LOADS
XCW1 xp vss cparasitic c=20f
XCW2 xn vss cparasitic c=20f
XCW3 yp vss cparasitic c=20f
XCW4 yn vss cparasitic c=20f
XCW5 zp vss cparasitic c=20f
XCW6 zn vss cparasitic c=20f
XCW7 dp vss cparasitic c=20f
XCW8 dn vss cparasitic c=20f
XCW9 hold vss cparasitic c=20f
XCW10 vhold vss cparasitic c=20f
XCW11 filt vss cparasitic c=10f

.ends detector
