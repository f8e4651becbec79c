rampbuf open-loop gain and phase
.include spice/rampbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* ramp held through its source impedance
Vramp vsrc 0 {vramp}
Rramp vsrc vramp 5k

.include benches/fixture/code.spice

Xamp vdd 0 ibias vramp vsense vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ rampbuf_amp
Cline vout 0 {cload}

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

* keep the curve for the datasheet
wrdata openloop_curve.txt loop_db loop_deg
.endc
.end
