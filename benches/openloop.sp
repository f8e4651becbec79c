refbuf open-loop gain and phase
.include spice/refbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 0.2p

* reference through its source impedance
Vref vsrc 0 {vref}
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

Xamp vdd 0 ibias vref vsense vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ refbuf_amp
Cline vout 0 2p

* break the loop at vsense for AC, closed for DC
Lbreak vout vsense 1g
Cinject vsense inject 1
Vinject inject 0 dc 0 ac 1

.control
ac dec 20 0.01 1g
let loop = -v(vout)/v(vsense)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac gain_db find loop_db at=0.01
meas ac ugb_hz when loop_db=0
meas ac phase_ugb find loop_deg when loop_db=0
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + phase_ugb
print gain_db ugb_mhz pm_deg
.endc
.end
