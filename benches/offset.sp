refbuf input offset at code 0
.include spice/refbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* reference through its source impedance
Vref vsrc 0 0.9
Rref vsrc vref 5k

.include benches/fixture/code.spice

* unity gain, sensed at the line
Xamp vdd 0 ibias vref vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ refbuf_amp
Cline vout 0 2p

.options reltol=1e-6 vntol=1e-9

.control
op
let offset_mv = (v(vout) - v(vsrc))*1e3
print offset_mv
.endc
.end
