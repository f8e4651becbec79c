refbuf first-stage transconductance
.include benches/fixture/supply.spice

* tail bias from one diode at the nbias density, so that the row holds the drawn stage alone
XMB ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* inputs at 0.9 V common mode, split by vdiff, each through 5 kohm
Vcm cm 0 0.9
Vdiff diff 0 0
Eref vref_src cm diff 0 0.5
Esense vsense_src cm diff 0 -0.5
Rref vref_src vref 5k
Rsense vsense_src vsense 5k

* out1 held at the mirror diode's voltage, where the closed loop puts it at every corner
Xstage1 vdd 0 vsense vref mir out1 ibias refbuf_stage1
Eout1 out1 0 mir 0 1

.options reltol=1e-6 abstol=1e-15

.control
save i(eout1) v(mir)
dc vdiff -2m 2m 2m

* a rise of vref pulls current out of out1, so the source current falls
let gm1_ms = -(i(eout1)[2] - i(eout1)[0]) / 4m * 1e3
let mir_v = v(mir)[1]
print gm1_ms mir_v
.endc
.end
