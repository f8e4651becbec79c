refbuf second-stage transconductance
.include benches/fixture/supply.spice

* sink bias from one diode at the nbias density, so that the row holds the drawn stage alone
XMB ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gate from the bias block's W/L 1/4 diode on its own 10 uA
Incas bench ncas 10u
XMNC ncas ncas 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* out1 held where the closed buffer puts it at vref 0.9 V, stepped by vstep
* vout held at mid reference with the Miller plates shorted, clamp off
Xstage2 vdd 0 out1 vout vout ibias ncas vdd refbuf_stage2
Vout1 out1_hold 0 {vdd - out1_drop}
Vstep out1 out1_hold 0
Vvout vout 0 0.9

.options reltol=1e-6 abstol=1e-15

.control
save i(vvout) v(ncas) v(xstage2.x7)
dc vstep -2m 2m 2m

* a rise of out1 takes current from M6, so less flows into the vout source
let gm6_ms = -(i(vvout)[2] - i(vvout)[0]) / 4m * 1e3
let ncas_v = v(ncas)[1]
let x7_v = v(xstage2.x7)[1]
print gm6_ms ncas_v x7_v
.endc
.end
