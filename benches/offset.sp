refbuf input offset at code 0
.include spice/refbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 0.2p

* reference through its source impedance
Vref vsrc 0 0.9
Rref vsrc vref 5k

* pins held at code 0 and pd low
Vlow low 0 {vdd}
Xpd low 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xsign low 0 0 vdd vdd trim_sign sky130_fd_sc_hd__inv_1
Xmag4 low 0 0 vdd vdd trim_mag4 sky130_fd_sc_hd__inv_1
Xmag3 low 0 0 vdd vdd trim_mag3 sky130_fd_sc_hd__inv_1
Xmag2 low 0 0 vdd vdd trim_mag2 sky130_fd_sc_hd__inv_1
Xmag1 low 0 0 vdd vdd trim_mag1 sky130_fd_sc_hd__inv_1
Xmag0 low 0 0 vdd vdd trim_mag0 sky130_fd_sc_hd__inv_1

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
