.subckt ladder vref vss en t0 t1 t2 t3 t4 t5 t6

* POWER-DOWN SWITCH
* The switch is placed at the top so that its drop scales every tap alike, and the
* bottom of the string shares the ground of the hold capacitor.
XMSW vref en top vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ about 60 ohm, a tenth of a unit

* STRING
* 227 equal units of about 526 ohm. The unit counts per section are the integer
* set that keeps every tap within 0.03 dB of the 3 dB series from 90 mV.

* GROUND TO T0, 17 UNITS
XR1 n1 vss vss rppd w=2u l=3.8u b=0
XR2 n2 n1 vss rppd w=2u l=3.8u b=0
XR3 n3 n2 vss rppd w=2u l=3.8u b=0
XR4 n4 n3 vss rppd w=2u l=3.8u b=0
XR5 n5 n4 vss rppd w=2u l=3.8u b=0
XR6 n6 n5 vss rppd w=2u l=3.8u b=0
XR7 n7 n6 vss rppd w=2u l=3.8u b=0
XR8 n8 n7 vss rppd w=2u l=3.8u b=0
XR9 n9 n8 vss rppd w=2u l=3.8u b=0
XR10 n10 n9 vss rppd w=2u l=3.8u b=0
XR11 n11 n10 vss rppd w=2u l=3.8u b=0
XR12 n12 n11 vss rppd w=2u l=3.8u b=0
XR13 n13 n12 vss rppd w=2u l=3.8u b=0
XR14 n14 n13 vss rppd w=2u l=3.8u b=0
XR15 n15 n14 vss rppd w=2u l=3.8u b=0
XR16 n16 n15 vss rppd w=2u l=3.8u b=0
XR17 t0 n16 vss rppd w=2u l=3.8u b=0

* T0 TO T1, 7 UNITS
XR18 n18 t0 vss rppd w=2u l=3.8u b=0
XR19 n19 n18 vss rppd w=2u l=3.8u b=0
XR20 n20 n19 vss rppd w=2u l=3.8u b=0
XR21 n21 n20 vss rppd w=2u l=3.8u b=0
XR22 n22 n21 vss rppd w=2u l=3.8u b=0
XR23 n23 n22 vss rppd w=2u l=3.8u b=0
XR24 t1 n23 vss rppd w=2u l=3.8u b=0

* T1 TO T2, 10 UNITS
XR25 n25 t1 vss rppd w=2u l=3.8u b=0
XR26 n26 n25 vss rppd w=2u l=3.8u b=0
XR27 n27 n26 vss rppd w=2u l=3.8u b=0
XR28 n28 n27 vss rppd w=2u l=3.8u b=0
XR29 n29 n28 vss rppd w=2u l=3.8u b=0
XR30 n30 n29 vss rppd w=2u l=3.8u b=0
XR31 n31 n30 vss rppd w=2u l=3.8u b=0
XR32 n32 n31 vss rppd w=2u l=3.8u b=0
XR33 n33 n32 vss rppd w=2u l=3.8u b=0
XR34 t2 n33 vss rppd w=2u l=3.8u b=0

* T2 TO T3, 14 UNITS
XR35 n35 t2 vss rppd w=2u l=3.8u b=0
XR36 n36 n35 vss rppd w=2u l=3.8u b=0
XR37 n37 n36 vss rppd w=2u l=3.8u b=0
XR38 n38 n37 vss rppd w=2u l=3.8u b=0
XR39 n39 n38 vss rppd w=2u l=3.8u b=0
XR40 n40 n39 vss rppd w=2u l=3.8u b=0
XR41 n41 n40 vss rppd w=2u l=3.8u b=0
XR42 n42 n41 vss rppd w=2u l=3.8u b=0
XR43 n43 n42 vss rppd w=2u l=3.8u b=0
XR44 n44 n43 vss rppd w=2u l=3.8u b=0
XR45 n45 n44 vss rppd w=2u l=3.8u b=0
XR46 n46 n45 vss rppd w=2u l=3.8u b=0
XR47 n47 n46 vss rppd w=2u l=3.8u b=0
XR48 t3 n47 vss rppd w=2u l=3.8u b=0

* T3 TO T4, 20 UNITS
XR49 n49 t3 vss rppd w=2u l=3.8u b=0
XR50 n50 n49 vss rppd w=2u l=3.8u b=0
XR51 n51 n50 vss rppd w=2u l=3.8u b=0
XR52 n52 n51 vss rppd w=2u l=3.8u b=0
XR53 n53 n52 vss rppd w=2u l=3.8u b=0
XR54 n54 n53 vss rppd w=2u l=3.8u b=0
XR55 n55 n54 vss rppd w=2u l=3.8u b=0
XR56 n56 n55 vss rppd w=2u l=3.8u b=0
XR57 n57 n56 vss rppd w=2u l=3.8u b=0
XR58 n58 n57 vss rppd w=2u l=3.8u b=0
XR59 n59 n58 vss rppd w=2u l=3.8u b=0
XR60 n60 n59 vss rppd w=2u l=3.8u b=0
XR61 n61 n60 vss rppd w=2u l=3.8u b=0
XR62 n62 n61 vss rppd w=2u l=3.8u b=0
XR63 n63 n62 vss rppd w=2u l=3.8u b=0
XR64 n64 n63 vss rppd w=2u l=3.8u b=0
XR65 n65 n64 vss rppd w=2u l=3.8u b=0
XR66 n66 n65 vss rppd w=2u l=3.8u b=0
XR67 n67 n66 vss rppd w=2u l=3.8u b=0
XR68 t4 n67 vss rppd w=2u l=3.8u b=0

* T4 TO T5, 28 UNITS
XR69 n69 t4 vss rppd w=2u l=3.8u b=0
XR70 n70 n69 vss rppd w=2u l=3.8u b=0
XR71 n71 n70 vss rppd w=2u l=3.8u b=0
XR72 n72 n71 vss rppd w=2u l=3.8u b=0
XR73 n73 n72 vss rppd w=2u l=3.8u b=0
XR74 n74 n73 vss rppd w=2u l=3.8u b=0
XR75 n75 n74 vss rppd w=2u l=3.8u b=0
XR76 n76 n75 vss rppd w=2u l=3.8u b=0
XR77 n77 n76 vss rppd w=2u l=3.8u b=0
XR78 n78 n77 vss rppd w=2u l=3.8u b=0
XR79 n79 n78 vss rppd w=2u l=3.8u b=0
XR80 n80 n79 vss rppd w=2u l=3.8u b=0
XR81 n81 n80 vss rppd w=2u l=3.8u b=0
XR82 n82 n81 vss rppd w=2u l=3.8u b=0
XR83 n83 n82 vss rppd w=2u l=3.8u b=0
XR84 n84 n83 vss rppd w=2u l=3.8u b=0
XR85 n85 n84 vss rppd w=2u l=3.8u b=0
XR86 n86 n85 vss rppd w=2u l=3.8u b=0
XR87 n87 n86 vss rppd w=2u l=3.8u b=0
XR88 n88 n87 vss rppd w=2u l=3.8u b=0
XR89 n89 n88 vss rppd w=2u l=3.8u b=0
XR90 n90 n89 vss rppd w=2u l=3.8u b=0
XR91 n91 n90 vss rppd w=2u l=3.8u b=0
XR92 n92 n91 vss rppd w=2u l=3.8u b=0
XR93 n93 n92 vss rppd w=2u l=3.8u b=0
XR94 n94 n93 vss rppd w=2u l=3.8u b=0
XR95 n95 n94 vss rppd w=2u l=3.8u b=0
XR96 t5 n95 vss rppd w=2u l=3.8u b=0

* T5 TO T6, 39 UNITS
XR97 n97 t5 vss rppd w=2u l=3.8u b=0
XR98 n98 n97 vss rppd w=2u l=3.8u b=0
XR99 n99 n98 vss rppd w=2u l=3.8u b=0
XR100 n100 n99 vss rppd w=2u l=3.8u b=0
XR101 n101 n100 vss rppd w=2u l=3.8u b=0
XR102 n102 n101 vss rppd w=2u l=3.8u b=0
XR103 n103 n102 vss rppd w=2u l=3.8u b=0
XR104 n104 n103 vss rppd w=2u l=3.8u b=0
XR105 n105 n104 vss rppd w=2u l=3.8u b=0
XR106 n106 n105 vss rppd w=2u l=3.8u b=0
XR107 n107 n106 vss rppd w=2u l=3.8u b=0
XR108 n108 n107 vss rppd w=2u l=3.8u b=0
XR109 n109 n108 vss rppd w=2u l=3.8u b=0
XR110 n110 n109 vss rppd w=2u l=3.8u b=0
XR111 n111 n110 vss rppd w=2u l=3.8u b=0
XR112 n112 n111 vss rppd w=2u l=3.8u b=0
XR113 n113 n112 vss rppd w=2u l=3.8u b=0
XR114 n114 n113 vss rppd w=2u l=3.8u b=0
XR115 n115 n114 vss rppd w=2u l=3.8u b=0
XR116 n116 n115 vss rppd w=2u l=3.8u b=0
XR117 n117 n116 vss rppd w=2u l=3.8u b=0
XR118 n118 n117 vss rppd w=2u l=3.8u b=0
XR119 n119 n118 vss rppd w=2u l=3.8u b=0
XR120 n120 n119 vss rppd w=2u l=3.8u b=0
XR121 n121 n120 vss rppd w=2u l=3.8u b=0
XR122 n122 n121 vss rppd w=2u l=3.8u b=0
XR123 n123 n122 vss rppd w=2u l=3.8u b=0
XR124 n124 n123 vss rppd w=2u l=3.8u b=0
XR125 n125 n124 vss rppd w=2u l=3.8u b=0
XR126 n126 n125 vss rppd w=2u l=3.8u b=0
XR127 n127 n126 vss rppd w=2u l=3.8u b=0
XR128 n128 n127 vss rppd w=2u l=3.8u b=0
XR129 n129 n128 vss rppd w=2u l=3.8u b=0
XR130 n130 n129 vss rppd w=2u l=3.8u b=0
XR131 n131 n130 vss rppd w=2u l=3.8u b=0
XR132 n132 n131 vss rppd w=2u l=3.8u b=0
XR133 n133 n132 vss rppd w=2u l=3.8u b=0
XR134 n134 n133 vss rppd w=2u l=3.8u b=0
XR135 t6 n134 vss rppd w=2u l=3.8u b=0

* T6 TO SWITCH, 92 UNITS
XR136 n136 t6 vss rppd w=2u l=3.8u b=0
XR137 n137 n136 vss rppd w=2u l=3.8u b=0
XR138 n138 n137 vss rppd w=2u l=3.8u b=0
XR139 n139 n138 vss rppd w=2u l=3.8u b=0
XR140 n140 n139 vss rppd w=2u l=3.8u b=0
XR141 n141 n140 vss rppd w=2u l=3.8u b=0
XR142 n142 n141 vss rppd w=2u l=3.8u b=0
XR143 n143 n142 vss rppd w=2u l=3.8u b=0
XR144 n144 n143 vss rppd w=2u l=3.8u b=0
XR145 n145 n144 vss rppd w=2u l=3.8u b=0
XR146 n146 n145 vss rppd w=2u l=3.8u b=0
XR147 n147 n146 vss rppd w=2u l=3.8u b=0
XR148 n148 n147 vss rppd w=2u l=3.8u b=0
XR149 n149 n148 vss rppd w=2u l=3.8u b=0
XR150 n150 n149 vss rppd w=2u l=3.8u b=0
XR151 n151 n150 vss rppd w=2u l=3.8u b=0
XR152 n152 n151 vss rppd w=2u l=3.8u b=0
XR153 n153 n152 vss rppd w=2u l=3.8u b=0
XR154 n154 n153 vss rppd w=2u l=3.8u b=0
XR155 n155 n154 vss rppd w=2u l=3.8u b=0
XR156 n156 n155 vss rppd w=2u l=3.8u b=0
XR157 n157 n156 vss rppd w=2u l=3.8u b=0
XR158 n158 n157 vss rppd w=2u l=3.8u b=0
XR159 n159 n158 vss rppd w=2u l=3.8u b=0
XR160 n160 n159 vss rppd w=2u l=3.8u b=0
XR161 n161 n160 vss rppd w=2u l=3.8u b=0
XR162 n162 n161 vss rppd w=2u l=3.8u b=0
XR163 n163 n162 vss rppd w=2u l=3.8u b=0
XR164 n164 n163 vss rppd w=2u l=3.8u b=0
XR165 n165 n164 vss rppd w=2u l=3.8u b=0
XR166 n166 n165 vss rppd w=2u l=3.8u b=0
XR167 n167 n166 vss rppd w=2u l=3.8u b=0
XR168 n168 n167 vss rppd w=2u l=3.8u b=0
XR169 n169 n168 vss rppd w=2u l=3.8u b=0
XR170 n170 n169 vss rppd w=2u l=3.8u b=0
XR171 n171 n170 vss rppd w=2u l=3.8u b=0
XR172 n172 n171 vss rppd w=2u l=3.8u b=0
XR173 n173 n172 vss rppd w=2u l=3.8u b=0
XR174 n174 n173 vss rppd w=2u l=3.8u b=0
XR175 n175 n174 vss rppd w=2u l=3.8u b=0
XR176 n176 n175 vss rppd w=2u l=3.8u b=0
XR177 n177 n176 vss rppd w=2u l=3.8u b=0
XR178 n178 n177 vss rppd w=2u l=3.8u b=0
XR179 n179 n178 vss rppd w=2u l=3.8u b=0
XR180 n180 n179 vss rppd w=2u l=3.8u b=0
XR181 n181 n180 vss rppd w=2u l=3.8u b=0
XR182 n182 n181 vss rppd w=2u l=3.8u b=0
XR183 n183 n182 vss rppd w=2u l=3.8u b=0
XR184 n184 n183 vss rppd w=2u l=3.8u b=0
XR185 n185 n184 vss rppd w=2u l=3.8u b=0
XR186 n186 n185 vss rppd w=2u l=3.8u b=0
XR187 n187 n186 vss rppd w=2u l=3.8u b=0
XR188 n188 n187 vss rppd w=2u l=3.8u b=0
XR189 n189 n188 vss rppd w=2u l=3.8u b=0
XR190 n190 n189 vss rppd w=2u l=3.8u b=0
XR191 n191 n190 vss rppd w=2u l=3.8u b=0
XR192 n192 n191 vss rppd w=2u l=3.8u b=0
XR193 n193 n192 vss rppd w=2u l=3.8u b=0
XR194 n194 n193 vss rppd w=2u l=3.8u b=0
XR195 n195 n194 vss rppd w=2u l=3.8u b=0
XR196 n196 n195 vss rppd w=2u l=3.8u b=0
XR197 n197 n196 vss rppd w=2u l=3.8u b=0
XR198 n198 n197 vss rppd w=2u l=3.8u b=0
XR199 n199 n198 vss rppd w=2u l=3.8u b=0
XR200 n200 n199 vss rppd w=2u l=3.8u b=0
XR201 n201 n200 vss rppd w=2u l=3.8u b=0
XR202 n202 n201 vss rppd w=2u l=3.8u b=0
XR203 n203 n202 vss rppd w=2u l=3.8u b=0
XR204 n204 n203 vss rppd w=2u l=3.8u b=0
XR205 n205 n204 vss rppd w=2u l=3.8u b=0
XR206 n206 n205 vss rppd w=2u l=3.8u b=0
XR207 n207 n206 vss rppd w=2u l=3.8u b=0
XR208 n208 n207 vss rppd w=2u l=3.8u b=0
XR209 n209 n208 vss rppd w=2u l=3.8u b=0
XR210 n210 n209 vss rppd w=2u l=3.8u b=0
XR211 n211 n210 vss rppd w=2u l=3.8u b=0
XR212 n212 n211 vss rppd w=2u l=3.8u b=0
XR213 n213 n212 vss rppd w=2u l=3.8u b=0
XR214 n214 n213 vss rppd w=2u l=3.8u b=0
XR215 n215 n214 vss rppd w=2u l=3.8u b=0
XR216 n216 n215 vss rppd w=2u l=3.8u b=0
XR217 n217 n216 vss rppd w=2u l=3.8u b=0
XR218 n218 n217 vss rppd w=2u l=3.8u b=0
XR219 n219 n218 vss rppd w=2u l=3.8u b=0
XR220 n220 n219 vss rppd w=2u l=3.8u b=0
XR221 n221 n220 vss rppd w=2u l=3.8u b=0
XR222 n222 n221 vss rppd w=2u l=3.8u b=0
XR223 n223 n222 vss rppd w=2u l=3.8u b=0
XR224 n224 n223 vss rppd w=2u l=3.8u b=0
XR225 n225 n224 vss rppd w=2u l=3.8u b=0
XR226 n226 n225 vss rppd w=2u l=3.8u b=0
XR227 top n226 vss rppd w=2u l=3.8u b=0

* WIRE LOADS
XCW1 t0 vss cparasitic c=10f
XCW2 t1 vss cparasitic c=10f
XCW3 t2 vss cparasitic c=10f
XCW4 t3 vss cparasitic c=10f
XCW5 t4 vss cparasitic c=10f
XCW6 t5 vss cparasitic c=10f
XCW7 t6 vss cparasitic c=10f
XCW8 top vss cparasitic c=10f

.ends ladder
