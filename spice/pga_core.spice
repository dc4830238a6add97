* Programmable gain stage: FVF pair, switched degeneration, output mirror, CMFB

.subckt pga_core vdd vss gp gn outp outn sd0 sd1 sd2 sk skb ibias en

* POWER-DOWN
XPI enb en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI enb en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ0 ibias enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZ1 vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPZ2 vcp en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ3 vcn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ4 yp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ5 yn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ6 xp enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ7 xn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS BIAS LINE
* Every NMOS mirror runs at 2.5 uA/um and carries 0.3 V across its rppd, whose
* width scales with current at a common length, so the ratios hold over corners.
XMB0 ibias ibias nb0 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA reference
XRB0 nb0 vss vss rppd w=0.5u l=57.5u b=0
XMB1 vbp ibias nb1 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRB1 nb1 vss vss rppd w=1u l=57.5u b=0
XMB2 tail ibias nb2 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRB2 nb2 vss vss rppd w=1u l=57.5u b=0

* PMOS BIAS LINE
XPB1 vbp vbp pb1 vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 20 uA
XRP1 vdd pb1 vss rppd w=0.5u l=76.8u b=0
XPB2 vcn vbp pb2 vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRP2 vdd pb2 vss rppd w=0.5u l=76.8u b=0

* CASCODE BIAS
* One cascode Vgs at the mirror's density over 0.48 V, so the mirror drains sit
* near X and match M2's Vds.
XMCB vcn vcn ncb vss sg13_hv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XRCB ncb vss vss rppd w=0.5u l=47.35u b=0

* FVF PAIR
XIBP yp vbp sip vdd sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ Ib 200 uA
XRIP vdd sip vss rppd w=5u l=76.8u b=0
XM1P yp gp xp vss sg13_hv_nmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XM2P xp yp vss vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ 5 mirror units
XIBN yn vbp sin vdd sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRIN vdd sin vss rppd w=5u l=76.8u b=0
XM1N yn gn xn vss sg13_hv_nmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XM2N xn yn vss vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* DEGENERATION ARRAY
* Each branch is two rppd halves around its switch, and the fixed R0 has an
* always-on copy of the smallest switch. Switch widths follow branch
* conductance. The halves are shorter than a binary series because r_s and the
* input divider take more gain on the high codes; values are set for 71 MHz
* from the source.
XRD0A xp d0a vss rppd w=2u l=11.82u b=0
XMD0 d0a vdd d0b vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRD0B d0b xn vss rppd w=2u l=11.82u b=0
XRD1A xp d1a vss rppd w=2u l=10.62u b=0
XMD1 d1a sd0 d1b vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRD1B d1b xn vss rppd w=2u l=10.62u b=0
XRD2A xp d2a vss rppd w=4u l=10.01u b=0
XMD2 d2a sd1 d2b vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRD2B d2b xn vss rppd w=4u l=10.01u b=0
XRD3A xp d3a vss rppd w=8u l=8.78u b=0
XMD3 d3a sd2 d3b vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRD3B d3b xn vss rppd w=8u l=8.78u b=0

* OUTPUT MIRROR
* Five fixed units and two switched at their cascode gates, with a two-unit
* complement on the bias line while k is low, so the output DC stays put.
XMW1 vcn sk vck vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMW2 vck skb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMW3 vcn skb vckb vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMW4 vckb sk vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XM3FP dfp yp vss vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMCFP outp vcn dfp vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XM3SP dsp yp vss vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMCSP outp vck dsp vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMKP dkp ibias rkp vss sg13_hv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRKP rkp vss vss rppd w=4u l=57.5u b=0
XMCKP outp vckb dkp vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

XM3FN dfn yn vss vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMCFN outn vcn dfn vss sg13_hv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XM3SN dsn yn vss vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMCSN outn vck dsn vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMKN dkn ibias rkn vss sg13_hv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRKN rkn vss vss rppd w=4u l=57.5u b=0
XMCKN outn vckb dkn vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* LOADS AND SINKS
XRLP vdd outp vss rppd w=2u l=19.1u b=0 $ RL 2.5 kOhm
XRLN vdd outn vss rppd w=2u l=19.1u b=0
XMSP outp ibias rsp vss sg13_hv_nmos w=68u l=1u ng=8 as=15.47p ad=12.92p ps=88.64u pd=71.04u $ 170 uA
XRSP rsp vss vss rppd w=8.5u l=57.5u b=0
XMSN outn ibias rsn vss sg13_hv_nmos w=68u l=1u ng=8 as=15.47p ad=12.92p ps=88.64u pd=71.04u
XRSN rsn vss vss rppd w=8.5u l=57.5u b=0

* COMMON-MODE FEEDBACK
XRMP outp cms vss rppd w=1u l=96u b=0 $ 25 kOhm sense
XRMN outn cms vss rppd w=1u l=96u b=0
XRR1 vdd cmref vss rppd w=0.5u l=144.1u b=0 $ 0.75 VDD from four equal units
XRR2 cmref rr1 vss rppd w=0.5u l=144.1u b=0
XRR3 rr1 rr2 vss rppd w=0.5u l=144.1u b=0
XRR4 rr2 rr3 vss rppd w=0.5u l=144.1u b=0
XMRS rr3 en vss vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ off in power-down; 0.1% of the divider
XCR cmref vss cap_cmim w=18.3u l=18.3u

XME1 oa cms tail vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XME2 vcp cmref tail vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XPE1 oa oa pe1 vdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRE1 vdd pe1 vss rppd w=0.5u l=30.6u b=0
XPE2 vcp oa pe2 vdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRE2 vdd pe2 vss rppd w=0.5u l=30.6u b=0
XCC vcp vdd cap_cmim w=25.8u l=25.8u $ 1 pF, dominant pole

* A balanced amplifier puts 160 uA in each source, 16 times its load.
XPCP outp vcp pcp vdd sg13_hv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XRCP vdd pcp vss rppd w=8u l=30.6u b=0
XPCN outn vcp pcn vdd sg13_hv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XRCN vdd pcn vss rppd w=8u l=30.6u b=0

.ends pga_core
