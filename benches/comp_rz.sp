refbuf nulling resistance
.include benches/fixture/supply.spice

* replica sink bias from one diode at the nbias density, so that the row holds the drawn block alone
XMB ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* out1 held where the closed buffer puts it (0.64 V below vdd at tt), and driven for AC
* nz held at the same level, as the Miller plates hold it with no DC current through Mz
Xcomp vdd 0 out1 nz ibias vdd refbuf_comp
Vout1 out1 hold 0 ac 1
Vhold hold 0 {vdd - out1_drop}
Vnz nz hold 0

.control
save i(vnz) v(xcomp.vrg)
op
let vrg_v = v(xcomp.vrg)
print vrg_v

* Read Rz from the current that Mz passes into nz. At 1 MHz its junction and overlap
* capacitances carry well under 0.1% of that current.
ac lin 1 1meg 1meg
let rz_kohm = real(1 / i(vnz)) / 1e3
print rz_kohm
.endc
.end
