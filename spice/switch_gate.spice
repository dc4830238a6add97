.subckt switch_gate vdd vss hr ibias en enb trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b vsw

* SIZING
* K = 13.5 um*kOhm: each degeneration switch, L = 0.5 um, has W times its branch's rppd at typical equal to K

* BIAS
XMB0 ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA from the bias block's line o7
XMB1 vbp ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA into the PMOS line
XPB0 vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ PMOS line, unit 8u/2u per 10 uA
XPB1 top vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 40 uA into the bridge, about 0.43 V across the replica resistor
XPB2 ta vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 40 uA tail, slews o1 at start-up
XPB3 tfa vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA tail of each follower pair
XPB4 tfb vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ as XPB3
XMB2 vsw ibias vss vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 100 uA, puts XA9's pole above the crossover

* REPLICA BRIDGE
* The replica branch (XRR1, XRR2 and the stack) and the reference leg both run
* from top to bot. The loop moves vsw until m meets the selected tap n, which
* makes the stack's on-resistance n/(150 - n) of XRR1 + XRR2.
XRR1 top ra vss rppd w=2u l=51.95u b=0 $ 6.75 kOhm, with XRR2 K over the stack
XRR2 ra m vss rppd w=2u l=51.95u b=0 $ as XRR1
* Units under 4 um run up to 13% lower in on-resistance times width than 4 um
* and wider ones at slow_cold, so the stack is four 4 um units in series. That
* also quarters each unit's Vds.
XMR1 m vsw s1 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um units, 1 um as a stack
XMR2 s1 vsw s2 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMR1
XMR3 s2 vsw s3 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMR1
XMR4 s3 vsw bot vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMR1

* REFERENCE LEG
* Units of one length keep the tap ratios at every corner. One piece seven
* units long came out at 6.05 to 7.26 units over the corners.
XRU1 u1 bot vss rppd w=2u l=4.34u b=0 $ about 600 Ohm at typical
XRU2 u2 u1 vss rppd w=2u l=4.34u b=0
XRU3 u3 u2 vss rppd w=2u l=4.34u b=0
XRU4 u4 u3 vss rppd w=2u l=4.34u b=0
XRU5 u5 u4 vss rppd w=2u l=4.34u b=0
XRU6 u6 u5 vss rppd w=2u l=4.34u b=0
XRU7 u7 u6 vss rppd w=2u l=4.34u b=0
XRU8 u8 u7 vss rppd w=2u l=4.34u b=0
XRU9 u9 u8 vss rppd w=2u l=4.34u b=0
XRU10 u10 u9 vss rppd w=2u l=4.34u b=0
XRU11 u11 u10 vss rppd w=2u l=4.34u b=0
XRU12 u12 u11 vss rppd w=2u l=4.34u b=0
XRU13 u13 u12 vss rppd w=2u l=4.34u b=0
XRU14 u14 u13 vss rppd w=2u l=4.34u b=0
XRU15 u15 u14 vss rppd w=2u l=4.34u b=0
XRU16 u16 u15 vss rppd w=2u l=4.34u b=0
XRU17 u17 u16 vss rppd w=2u l=4.34u b=0
XRU18 u18 u17 vss rppd w=2u l=4.34u b=0
XRU19 u19 u18 vss rppd w=2u l=4.34u b=0
XRU20 u20 u19 vss rppd w=2u l=4.34u b=0
XRU21 u21 u20 vss rppd w=2u l=4.34u b=0
XRU22 u22 u21 vss rppd w=2u l=4.34u b=0
XRU23 u23 u22 vss rppd w=2u l=4.34u b=0
XRU24 u24 u23 vss rppd w=2u l=4.34u b=0
XRU25 u25 u24 vss rppd w=2u l=4.34u b=0
XRU26 u26 u25 vss rppd w=2u l=4.34u b=0
XRU27 u27 u26 vss rppd w=2u l=4.34u b=0
XRU28 u28 u27 vss rppd w=2u l=4.34u b=0
XRU29 u29 u28 vss rppd w=2u l=4.34u b=0
XRU30 u30 u29 vss rppd w=2u l=4.34u b=0
XRU31 u31 u30 vss rppd w=2u l=4.34u b=0
XRU32 u32 u31 vss rppd w=2u l=4.34u b=0
XRU33 u33 u32 vss rppd w=2u l=4.34u b=0
XRU34 u34 u33 vss rppd w=2u l=4.34u b=0
XRU35 u35 u34 vss rppd w=2u l=4.34u b=0
XRU36 u36 u35 vss rppd w=2u l=4.34u b=0
XRU37 u37 u36 vss rppd w=2u l=4.34u b=0
XRU38 u38 u37 vss rppd w=2u l=4.34u b=0
XRU39 u39 u38 vss rppd w=2u l=4.34u b=0
XRU40 u40 u39 vss rppd w=2u l=4.34u b=0
XRU41 u41 u40 vss rppd w=2u l=4.34u b=0
XRU42 u42 u41 vss rppd w=2u l=4.34u b=0
XRU43 u43 u42 vss rppd w=2u l=4.34u b=0
XRU44 u44 u43 vss rppd w=2u l=4.34u b=0
XRU45 u45 u44 vss rppd w=2u l=4.34u b=0
XRU46 u46 u45 vss rppd w=2u l=4.34u b=0
XRU47 u47 u46 vss rppd w=2u l=4.34u b=0
XRU48 u48 u47 vss rppd w=2u l=4.34u b=0
XRU49 u49 u48 vss rppd w=2u l=4.34u b=0
XRU50 u50 u49 vss rppd w=2u l=4.34u b=0
XRU51 u51 u50 vss rppd w=2u l=4.34u b=0
XRU52 u52 u51 vss rppd w=2u l=4.34u b=0
XRU53 u53 u52 vss rppd w=2u l=4.34u b=0
XRU54 u54 u53 vss rppd w=2u l=4.34u b=0
XRU55 u55 u54 vss rppd w=2u l=4.34u b=0
XRU56 u56 u55 vss rppd w=2u l=4.34u b=0
XRU57 u57 u56 vss rppd w=2u l=4.34u b=0
XRU58 u58 u57 vss rppd w=2u l=4.34u b=0
XRU59 u59 u58 vss rppd w=2u l=4.34u b=0
XRU60 u60 u59 vss rppd w=2u l=4.34u b=0
XRU61 u61 u60 vss rppd w=2u l=4.34u b=0
XRU62 u62 u61 vss rppd w=2u l=4.34u b=0
XRU63 u63 u62 vss rppd w=2u l=4.34u b=0
XRU64 u64 u63 vss rppd w=2u l=4.34u b=0
XRU65 u65 u64 vss rppd w=2u l=4.34u b=0
XRU66 u66 u65 vss rppd w=2u l=4.34u b=0
XRU67 u67 u66 vss rppd w=2u l=4.34u b=0
XRU68 u68 u67 vss rppd w=2u l=4.34u b=0
XRU69 u69 u68 vss rppd w=2u l=4.34u b=0
XRU70 u70 u69 vss rppd w=2u l=4.34u b=0
XRU71 u71 u70 vss rppd w=2u l=4.34u b=0
XRU72 u72 u71 vss rppd w=2u l=4.34u b=0
XRU73 u73 u72 vss rppd w=2u l=4.34u b=0
XRU74 u74 u73 vss rppd w=2u l=4.34u b=0
XRU75 u75 u74 vss rppd w=2u l=4.34u b=0
XRU76 u76 u75 vss rppd w=2u l=4.34u b=0
XRU77 u77 u76 vss rppd w=2u l=4.34u b=0
XRU78 u78 u77 vss rppd w=2u l=4.34u b=0
XRU79 u79 u78 vss rppd w=2u l=4.34u b=0
XRU80 u80 u79 vss rppd w=2u l=4.34u b=0
XRU81 u81 u80 vss rppd w=2u l=4.34u b=0
XRU82 u82 u81 vss rppd w=2u l=4.34u b=0
XRU83 u83 u82 vss rppd w=2u l=4.34u b=0
XRU84 u84 u83 vss rppd w=2u l=4.34u b=0
XRU85 u85 u84 vss rppd w=2u l=4.34u b=0
XRU86 u86 u85 vss rppd w=2u l=4.34u b=0
XRU87 u87 u86 vss rppd w=2u l=4.34u b=0
XRU88 u88 u87 vss rppd w=2u l=4.34u b=0
XRU89 u89 u88 vss rppd w=2u l=4.34u b=0
XRU90 u90 u89 vss rppd w=2u l=4.34u b=0
XRU91 u91 u90 vss rppd w=2u l=4.34u b=0
XRU92 u92 u91 vss rppd w=2u l=4.34u b=0
XRU93 u93 u92 vss rppd w=2u l=4.34u b=0
XRU94 u94 u93 vss rppd w=2u l=4.34u b=0
XRU95 u95 u94 vss rppd w=2u l=4.34u b=0
XRU96 u96 u95 vss rppd w=2u l=4.34u b=0
XRU97 u97 u96 vss rppd w=2u l=4.34u b=0
XRU98 u98 u97 vss rppd w=2u l=4.34u b=0
XRU99 u99 u98 vss rppd w=2u l=4.34u b=0
XRU100 u100 u99 vss rppd w=2u l=4.34u b=0
XRU101 u101 u100 vss rppd w=2u l=4.34u b=0
XRU102 u102 u101 vss rppd w=2u l=4.34u b=0
XRU103 u103 u102 vss rppd w=2u l=4.34u b=0
XRU104 u104 u103 vss rppd w=2u l=4.34u b=0
XRU105 u105 u104 vss rppd w=2u l=4.34u b=0
XRU106 u106 u105 vss rppd w=2u l=4.34u b=0
XRU107 u107 u106 vss rppd w=2u l=4.34u b=0
XRU108 u108 u107 vss rppd w=2u l=4.34u b=0
XRU109 u109 u108 vss rppd w=2u l=4.34u b=0
XRU110 u110 u109 vss rppd w=2u l=4.34u b=0
XRU111 u111 u110 vss rppd w=2u l=4.34u b=0
XRU112 u112 u111 vss rppd w=2u l=4.34u b=0
XRU113 u113 u112 vss rppd w=2u l=4.34u b=0
XRU114 u114 u113 vss rppd w=2u l=4.34u b=0
XRU115 u115 u114 vss rppd w=2u l=4.34u b=0
XRU116 u116 u115 vss rppd w=2u l=4.34u b=0
XRU117 u117 u116 vss rppd w=2u l=4.34u b=0
XRU118 u118 u117 vss rppd w=2u l=4.34u b=0
XRU119 u119 u118 vss rppd w=2u l=4.34u b=0
XRU120 u120 u119 vss rppd w=2u l=4.34u b=0
XRU121 u121 u120 vss rppd w=2u l=4.34u b=0
XRU122 u122 u121 vss rppd w=2u l=4.34u b=0
XRU123 u123 u122 vss rppd w=2u l=4.34u b=0
XRU124 u124 u123 vss rppd w=2u l=4.34u b=0
XRU125 u125 u124 vss rppd w=2u l=4.34u b=0
XRU126 u126 u125 vss rppd w=2u l=4.34u b=0
XRU127 u127 u126 vss rppd w=2u l=4.34u b=0
XRU128 u128 u127 vss rppd w=2u l=4.34u b=0
XRU129 u129 u128 vss rppd w=2u l=4.34u b=0
XRU130 u130 u129 vss rppd w=2u l=4.34u b=0
XRU131 u131 u130 vss rppd w=2u l=4.34u b=0
XRU132 u132 u131 vss rppd w=2u l=4.34u b=0
XRU133 u133 u132 vss rppd w=2u l=4.34u b=0
XRU134 u134 u133 vss rppd w=2u l=4.34u b=0
XRU135 u135 u134 vss rppd w=2u l=4.34u b=0
XRU136 u136 u135 vss rppd w=2u l=4.34u b=0
XRU137 u137 u136 vss rppd w=2u l=4.34u b=0
XRU138 u138 u137 vss rppd w=2u l=4.34u b=0
XRU139 u139 u138 vss rppd w=2u l=4.34u b=0
XRU140 u140 u139 vss rppd w=2u l=4.34u b=0
XRU141 u141 u140 vss rppd w=2u l=4.34u b=0
XRU142 u142 u141 vss rppd w=2u l=4.34u b=0
XRU143 u143 u142 vss rppd w=2u l=4.34u b=0
XRU144 u144 u143 vss rppd w=2u l=4.34u b=0
XRU145 u145 u144 vss rppd w=2u l=4.34u b=0
XRU146 u146 u145 vss rppd w=2u l=4.34u b=0
XRU147 u147 u146 vss rppd w=2u l=4.34u b=0
XRU148 u148 u147 vss rppd w=2u l=4.34u b=0
XRU149 u149 u148 vss rppd w=2u l=4.34u b=0
XRU150 top u149 vss rppd w=2u l=4.34u b=0

* TRIM SELECT
* TRIM picks tap 35 + code, so 1000 is tap 43 (f = 43/107 = 0.402), in steps
* of about 0.08 dB.
XMS0 a0 trim0b u35 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate loads only
XMS1 a0 trim0 u36 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 a1 trim0b u37 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 a1 trim0 u38 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 a2 trim0b u39 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 a2 trim0 u40 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 a3 trim0b u41 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 a3 trim0 u42 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8 a4 trim0b u43 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS9 a4 trim0 u44 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS10 a5 trim0b u45 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS11 a5 trim0 u46 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS12 a6 trim0b u47 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS13 a6 trim0 u48 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS14 a7 trim0b u49 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS15 a7 trim0 u50 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS16 b0 trim1b a0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS17 b0 trim1 a1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS18 b1 trim1b a2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS19 b1 trim1 a3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS20 b2 trim1b a4 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS21 b2 trim1 a5 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS22 b3 trim1b a6 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS23 b3 trim1 a7 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS24 c0 trim2b b0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS25 c0 trim2 b1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS26 c1 trim2b b2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS27 c1 trim2 b3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS28 tsel trim3b c0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS29 tsel trim3 c1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FOLLOWER
* Two pairs compare m and bot each with hr and share one load, so the stack's
* midpoint sits at hr as the gain stage's switches sit at X. One pair with m
* and bot in parallel sat 13 mV high by the square law. The hr devices are
* small because their tails leave VDD at enable and kick hr through the gates:
* at 10u/5u hr fell to -0.4 V and settled 300 ns later.
XF1 nf m tfa tfa sg13_hv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ m against hr
XF2 of hr tfa tfa sg13_hv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ small, to limit the kick on hr
XF3 nf bot tfb tfb sg13_hv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ bot against hr
XF4 of hr tfb tfb sg13_hv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XF2
XF5 nf nf vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ load of both pairs
XF6 of nf vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XF7 bot of vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ sinks the bridge current
XCF bot zf cap_cmim w=18.3u l=18.3u $ 0.5 pF
XRF zf of vss rppd w=1u l=7.6u b=0 $ 2 kOhm

* ERROR AMPLIFIER
* Current-mirror stage into a PMOS output, compensated at o1. The loop gain
* falls as the switch's overdrive rises, so the crossover runs from 0.4 MHz
* (slow_hot_bcs, code 0000) to 3.9 MHz (slow_cold, code 1111).
XA1 n1 m ta ta sg13_hv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 200 um2 a side for offset
XA2 n2 tsel ta ta sg13_hv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ as XA1
XA3 n1 n1 vss vss sg13_hv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ W/L of 2 for headroom at slow_cold
XA4 n2 n2 vss vss sg13_hv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ as XA3
XA5 n3 n1 vss vss sg13_hv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ as XA3
XA6 n3 n3 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ PMOS side of the mirror
XA7 o1 n3 vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as XA6
XA8 o1 n2 vss vss sg13_hv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ as XA3
XA9 vsw o1 vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ output device, sources the drivers' charge
XCC1 vsw zc cap_cmim w=22.4u l=22.4u $ 1.5 pF in two plates
XCC2 vsw zc cap_cmim w=22.4u l=22.4u
XRC zc o1 vss rppd w=1u l=7.6u b=0 $ 2 kOhm

* HOLD CAPACITOR
XCH1 vsw vss cap_cmim w=25.8u l=25.8u $ 5 pF in 1 pF plates
XCH2 vsw vss cap_cmim w=25.8u l=25.8u
XCH3 vsw vss cap_cmim w=25.8u l=25.8u
XCH4 vsw vss cap_cmim w=25.8u l=25.8u
XCH5 vsw vss cap_cmim w=25.8u l=25.8u

* POWER-DOWN
* vsw and every inner node go to a rail, the stack's midpoints included,
* which would otherwise float between off devices.
XZ0 ibias enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leakage only
XZ1 vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The tails go to VSS rather than VDD: the PMOS pairs' gates sit near VSS in
* power-down, and with their tails at VDD they passed 440 uA into the
* pulled-down loads at typical.
XZ2 ta enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ3 tfa enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ4 tfb enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ5 n1 enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ6 n2 enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ7 n3 en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ8 o1 en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ9 nf enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ10 of enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ11 bot enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ12 s1 enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ13 s2 enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ14 s3 enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZ15 vsw enb vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ vsw to VSS
* The bridge's top node goes to VSS as well. Left on the resistors alone, the
* macro's power-down operating point at typical found no solution, not even
* by ngspice's transient fallback.
XZ16 top enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XCW0 m vss cparasitic c=10f
XCW1 tsel vss cparasitic c=10f
XCW2 bot vss cparasitic c=10f
XCW3 top vss cparasitic c=10f
XCW4 o1 vss cparasitic c=10f
XCW5 of vss cparasitic c=10f
.ends
