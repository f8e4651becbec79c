refbuf trim DAC full scale and major carry
.include benches/fixture/supply.spice

* unit bias from one diode at the nbias density, so that the rows hold the drawn DAC alone
XMB ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* One copy of the DAC for each code, with its inputs held at the rails and its outputs held at
* 1.0 V, near where the closed buffer puts out1 and mir. Port order is vdd vss nbias trim_sign
* trim_mag4 to trim_mag0 mir out1.
Xp31 vdd 0 ibias 0   vdd vdd vdd vdd vdd mir_p31 out1_p31 refbuf_trimdac
Xm31 vdd 0 ibias vdd vdd vdd vdd vdd vdd mir_m31 out1_m31 refbuf_trimdac
Xp16 vdd 0 ibias 0   vdd 0   0   0   0   mir_p16 out1_p16 refbuf_trimdac
Xp15 vdd 0 ibias 0   0   vdd vdd vdd vdd mir_p15 out1_p15 refbuf_trimdac
Xp1  vdd 0 ibias 0   0   0   0   0   vdd mir_p1  out1_p1  refbuf_trimdac

Vout1_p31 out1_p31 0 1.0
Vmir_p31 mir_p31 0 1.0
Vout1_m31 out1_m31 0 1.0
Vmir_m31 mir_m31 0 1.0
Vout1_p16 out1_p16 0 1.0
Vmir_p16 mir_p16 0 1.0
Vout1_p15 out1_p15 0 1.0
Vmir_p15 mir_p15 0 1.0
Vout1_p1 out1_p1 0 1.0
Vmir_p1 mir_p1 0 1.0

.options reltol=1e-6 abstol=1e-15

.control
op

* the DAC sinks current, so each holding source delivers it
let p31_ua = -i(vout1_p31) * 1e6
let m31_ua = -i(vmir_m31) * 1e6
let p16_ua = -i(vout1_p16) * 1e6
let p15_ua = -i(vout1_p15) * 1e6
let p1_ua = -i(vout1_p1) * 1e6
print p31_ua m31_ua p16_ua p15_ua p1_ua

* print the full scale once for each sign, so that the row judges both
let full_scale_ua = p31_ua
print full_scale_ua
let full_scale_ua = m31_ua
print full_scale_ua

* bit 4 against bits 3 to 0 and one more unit
let carry_ratio = p16_ua / (p15_ua + p1_ua)
print carry_ratio
.endc
.end
