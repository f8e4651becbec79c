refbuf bias copy into an nbias sink
.include benches/fixture/supply.spice

* pd held low
Vpd pd 0 0
Xbias vdd 0 ibias pd pdb nbias ncas refbuf_bias

* test sink at the nbias density, its drain held where M7's sits
XMT sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vsink drain 0 0.5
Vmeter drain sink 0

.options reltol=1e-6 abstol=1e-15

.control
save i(vmeter) v(nbias) v(ncas) v(ibias)
op
let copy_ua = i(vmeter) * 1e6
let nbias_v = v(nbias)
let ncas_v = v(ncas)
print copy_ua nbias_v ncas_v
.endc
.end
