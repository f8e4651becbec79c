refbuf nulling resistance
.include benches/fixture/supply.spice

* replica sink bias from one diode at the nbias density, so that the row holds the drawn block alone
XMB ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* out1 held where the closed buffer puts it (0.65 V below vdd at tt), and driven for AC
* vout held at mid reference
Xcomp vdd 0 out1 vout ibias vdd refbuf_comp
Vout1 out1 0 dc {vdd - out1_drop} ac 1
Vvout vout 0 0.9

.control
save i(vout1) v(xcomp.vrg)
op
let vrg_v = v(xcomp.vrg)
print vrg_v

* Read Rz at 100 MHz, where Cc's reactance is about a quarter of Rz. The real part is Rz at any
* frequency, but higher up the capacitance at out1 (Mz's gate and well) pulls it down.
ac lin 1 100meg 100meg
let rz_kohm = real(1 / (-i(vout1))) / 1e3
let cc_x_kohm = -imag(1 / (-i(vout1))) / 1e3
print rz_kohm cc_x_kohm
.endc
.end
