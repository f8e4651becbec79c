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

* out1 held 0.64 V below vdd (1.16 V at tt), where the closed buffer puts it
Xstage1 vdd 0 vsense vref mir out1 ibias refbuf_stage1
Vout1 out1 0 {vdd - 0.64}

.options reltol=1e-6 abstol=1e-15

.control
save i(vout1) v(mir)
dc vdiff -2m 2m 2m

* a rise of vref pulls current out of out1, so the source current falls
let gm1_ms = -(i(vout1)[2] - i(vout1)[0]) / 4m * 1e3
let mir_v = v(mir)[1]
print gm1_ms mir_v
.endc
.end
