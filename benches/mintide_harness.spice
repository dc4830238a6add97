* Sources, loads and the macro, shared by the whole-circuit benches.
* Each deck sets t_release (power-down release) and drives node amp with the
* differential source EMF in Vpp.
.include ../spice/mintide.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vref vref_src 0 1.2
Rref vref_src vref 100
* IREF has a supply of its own, so the macro's supply currents exclude it
Vbench vbench 0 {vdd}
Iref vbench iref 20u

* CLOCK AND CONTROL
Vclk clk 0 pulse(0 {vddd} 0 1n 1n 14.625n 31.25n)
* PD is the release ramp plus node pd_again, which a deck drives to power down again
Vpd pd pd_again pwl(0 {vddd} {t_release} {vddd} {t_release+1n} 0)
Vfreeze freeze 0 0

* TRIM 1000, UNTRIMMED
Vtrim3 trim3 0 {vddd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* INPUT, 500 OHM PER SIDE
Bsrcp srcp 0 V={vdd/2 + v(amp)/4*sin(2*pi*71e6*time)}
Bsrcn srcn 0 V={vdd/2 - v(amp)/4*sin(2*pi*71e6*time)}
Rsp srcp inp 500
Rsn srcn inn 500

* MACRO AND LOADS
Xdut vdd vddd 0 inp inn outp outn iref vref clk pd freeze ready gain3 gain2 gain1 gain0 trim3 trim2 trim1 trim0 mintide
Cop outp 0 150f
Con outn 0 150f
Crdy ready 0 50f
Cg3 gain3 0 50f
Cg2 gain2 0 50f
Cg1 gain1 0 50f
Cg0 gain0 0 50f
