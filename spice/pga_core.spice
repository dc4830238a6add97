* Programmable gain stage: FVF pair, switched degeneration, output mirror, CMFB

.subckt pga_core vdd vss gp gn outp outn sd0 sd1 sd2 sk skb ibias en vsw

* POWER-DOWN
XPI enb en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ enb, gate loads only
XNI enb en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ enb, gate loads only
XMZ0 ibias enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 14 mV against 10 uA on the pin
XPZ1 vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XPZ2 vcp en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ3 vcn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ4 yp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ5 yn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ6 xp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ7 xn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XPZ8 tail en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XPZ9 oa en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ10 dfp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ11 dfn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ12 dsp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ13 dsn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ14 dkp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XMZ15 dkn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only

* NMOS BIAS LINE
* Every NMOS mirror runs at 2.5 uA/um and carries 0.3 V across its rppd, whose
* width scales with current at a common length, so the ratios hold over corners.
* The complement sources hang on this line, and their drains swing by 0.5 V at
* each k change. XCB0 and XCB1 hold the line so that the sinks do not follow.
XMB0 ibias ibias nb0 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA reference
XRB0 nb0 vss vss rppd w=0.5u l=57.5u b=0 $ 29.7 kOhm, 0.3 V
XCB0 ibias vss cap_cmim w=25.8u l=25.8u $ 1 pF, k hand-over
XCB1 ibias vss cap_cmim w=25.8u l=25.8u $ 1 pF, k hand-over
XMB1 vbp ibias nb1 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 20 uA to the PMOS line
XRB1 nb1 vss vss rppd w=1u l=57.5u b=0 $ 14.9 kOhm
XMB2 tail ibias nb2 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 20 uA CMFB tail
XRB2 nb2 vss vss rppd w=1u l=57.5u b=0 $ 14.9 kOhm

* PMOS BIAS LINE
XPB1 vbp vbp pb1 vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 20 uA
XRP1 vdd pb1 vss rppd w=0.5u l=76.8u b=0 $ 39.6 kOhm, 0.78 V
XCP1 vbp vdd cap_cmim w=25.8u l=25.8u $ 1 pF, k hand-over
XPB2 vcn vbp pb2 vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 20 uA cascode bias
XRP2 vdd pb2 vss rppd w=0.5u l=76.8u b=0 $ 39.6 kOhm

* CASCODE BIAS
* One cascode Vgs at the mirror's density above the common mode of X, which
* the R0 midpoints carry, so the mirror drains follow M2's Vds over corners.
* The 20 uA returns through M2, so M2 carries 10 uA more than M1.
XMCB vcn vcn ncb vss sg13_hv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 7.9 uA/um, near the cascodes' 8.2
XRCB ncb d0a vss rppd w=0.5u l=1u b=0 $ 654 Ohm, equal split to the midpoints
XRCB2 ncb d0b vss rppd w=0.5u l=1u b=0 $ 654 Ohm
XCCB vcn vss cap_cmim w=25.8u l=25.8u $ 1 pF, vcn holds while a cascode gate charges

* FVF PAIR
XIBP yp vbp sip vdd sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ Ib 195 uA
XRIP vdd sip vss rppd w=5u l=76.8u b=0 $ 4.0 kOhm, 0.78 V
XM1P yp gp xp vss sg13_hv_nmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ gm 3.2 mS, Vdsat 0.14 V
XM2P xp yp vss vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ 5 mirror units, 204 uA
XIBN yn vbp sin vdd sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ as XIBP
XRIN vdd sin vss rppd w=5u l=76.8u b=0 $ as XRIP
XM1N yn gn xn vss sg13_hv_nmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ as XM1P
XM2N xn yn vss vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ as XM2P

* DEGENERATION ARRAY
* Each branch is two rppd halves around its switch, and the fixed R0 has an
* always-on switch. Every gate is at vsw when on. switch_gate holds a replica
* switch at 0.4 of a replica rppd with the same width times resistance, and
* every switch here is 0.5 um long at 13.5 um*kOhm over its branch (both
* halves, typical), so each branch is R (1 + f) and tracks rppd over the
* corners. The halves centre each code's spread over the four corners on its
* nominal gain at 71 MHz from the source on the extracted layout.
XRD0A xp d0a vss rppd w=2u l=14.2u b=0 $ R0 half, 1.88 kOhm
XMD0 d0a vsw d0b vss sg13_hv_nmos w=3.6u l=0.5u ng=4 as=0.954p ad=0.684p ps=7.52u pd=5.12u $ 13.5 um*kOhm over R0, 3.75 kOhm
XRD0B d0b xn vss rppd w=2u l=14.2u b=0 $ R0 half
XRD1A xp d1a vss rppd w=2u l=10.36u b=0 $ 1.38 kOhm
XMD1 d1a sd0 d1b vss sg13_hv_nmos w=4.88u l=0.5u ng=4 as=1.293p ad=0.9272p ps=9.44u pd=6.4u $ 13.5 um*kOhm over the branch
XRD1B d1b xn vss rppd w=2u l=10.36u b=0 $ 1.38 kOhm
XRD2A xp d2a vss rppd w=4u l=10.17u b=0 $ 678 Ohm
XMD2 d2a sd1 d2b vss sg13_hv_nmos w=9.96u l=0.5u ng=4 as=2.639p ad=1.892p ps=17.06u pd=11.48u $ as XMD1
XRD2B d2b xn vss rppd w=4u l=10.17u b=0 $ 678 Ohm
XRD3A xp d3a vss rppd w=8u l=9.37u b=0 $ 313 Ohm
XMD3 d3a sd2 d3b vss sg13_hv_nmos w=21.6u l=0.5u ng=8 as=4.914p ad=4.104p ps=30.64u pd=24.64u $ as XMD1
XRD3B d3b xn vss rppd w=8u l=9.37u b=0 $ 313 Ohm

* OUTPUT MIRROR
* Five fixed units and 2.08 switched at their cascode gates, with a complement
* on the bias line while k is low, so the output DC stays put. The switched
* units are 4% above two units so that the k step is 3.0 dB.
XMW1 vcn sk vck vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.6 kOhm on
XMW2 vck skb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.8 kOhm to VSS
XMW3 vcn skb vckb vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMW1
XMW4 vckb sk vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMW2

XM3FP dfp yp vss vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ 5 units, 205 uA
XMCFP outp vcn dfp vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ cascode, 8.2 uA/um
XM3SP dsp yp vss vss sg13_hv_nmos w=10.4u l=0.5u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u $ 2.08 units, 85 uA
XMCSP outp vck dsp vss sg13_hv_nmos w=10.4u l=0.5u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u $ cascode, as XMCFP
XMKP dkp ibias rkp vss sg13_hv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ complement, 76 uA
XRKP rkp vss vss rppd w=4u l=57.5u b=0 $ 3.75 kOhm
XMCKP outp vckb dkp vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ complement cascode

XM3FN dfn yn vss vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ as XM3FP
XMCFN outn vcn dfn vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ as XMCFP
XM3SN dsn yn vss vss sg13_hv_nmos w=10.4u l=0.5u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u $ as XM3SP
XMCSN outn vck dsn vss sg13_hv_nmos w=10.4u l=0.5u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u $ as XMCSP
XMKN dkn ibias rkn vss sg13_hv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ as XMKP
XRKN rkn vss vss rppd w=4u l=57.5u b=0 $ as XRKP
XMCKN outn vckb dkn vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ as XMCKP

* LOADS AND SINKS
* RL is 3.25 kOhm rather than 2.5 kOhm, with the degeneration scaled alike, so
* r_s is a smaller part of R on the high codes. A factor of 1.5 in place of 1.3
* widened the spread of the gain over corners again.
XRLP vdd outp vss rppd w=2u l=24.83u b=0 $ RL 3.25 kOhm
XRLN vdd outn vss rppd w=2u l=24.83u b=0 $ RL 3.25 kOhm
XMSP outp ibias rsp vss sg13_hv_nmos w=68u l=1u ng=8 as=15.47p ad=12.92p ps=88.64u pd=71.04u $ 170 uA
XRSP rsp vss vss rppd w=8.5u l=57.5u b=0 $ 1.77 kOhm, 0.3 V
XMSN outn ibias rsn vss sg13_hv_nmos w=68u l=1u ng=8 as=15.47p ad=12.92p ps=88.64u pd=71.04u $ as XMSP
XRSN rsn vss vss rppd w=8.5u l=57.5u b=0 $ as XRSP

* COMMON-MODE FEEDBACK
XRMP outp cms vss rppd w=1u l=96u b=0 $ 25 kOhm sense
XRMN outn cms vss rppd w=1u l=96u b=0 $ 25 kOhm sense
XRR1 vdd cmref vss rppd w=0.5u l=144.1u b=0 $ 0.75 VDD from four equal units
XRR2 cmref rr1 vss rppd w=0.5u l=144.1u b=0 $ 74 kOhm
XRR3 rr1 rr2 vss rppd w=0.5u l=144.1u b=0 $ 74 kOhm
XRR4 rr2 rr3 vss rppd w=0.5u l=144.1u b=0 $ 74 kOhm
XMRS rr3 en vss vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ off in power-down; 0.1% of the divider
XCR cmref vss cap_cmim w=18.3u l=18.3u $ 0.5 pF

XME1 oa cms tail vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ CMFB pair, 10 uA
XME2 vcp cmref tail vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ CMFB pair, 10 uA
XPE1 oa oa pe1 vdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ diode load
XRE1 vdd pe1 vss rppd w=0.5u l=30.6u b=0 $ 15.9 kOhm, 0.16 V
XPE2 vcp oa pe2 vdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ mirror load
XRE2 vdd pe2 vss rppd w=0.5u l=30.6u b=0 $ 15.9 kOhm
XCC vcp vdd cap_cmim w=25.8u l=25.8u $ 1 pF, dominant pole

* A balanced amplifier puts 160 uA in each source, 16 times its load. With the
* larger RL the loop holds each source at 205 uA at typical.
XPCP outp vcp pcp vdd sg13_hv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ CM source
XRCP vdd pcp vss rppd w=8u l=30.6u b=0 $ 1.0 kOhm, 16 times below XRE2
XPCN outn vcp pcn vdd sg13_hv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ as XPCP
XRCN vdd pcn vss rppd w=8u l=30.6u b=0 $ as XRCP

.ends pga_core
