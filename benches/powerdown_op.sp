whole macro, operating point in power-down
.include mintide_harness.spice
.param t_release=1u
Vpd2 pd_again 0 0
Vamp amp 0 0

.control
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"
print v(xdut.xbias.n2) v(xdut.xpga.xcore.tail) v(xdut.xpga.xcore.oa) v(xdut.xdetector.pc) v(xdut.xdetector.xrp.o) v(xdut.xc0.mirror2)
.endc
.end
