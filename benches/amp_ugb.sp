refbuf_amp open-loop unity-gain bandwidth
.include benches/fixture/supply.spice

* reference at mid range through its source impedance
Vref vsrc 0 0.9
Rref vsrc vref 5k

* power-down low and trim code 0, held by the bench
Vpd pd 0 0
Vsign trim_sign 0 0
Vmag4 trim_mag4 0 0
Vmag3 trim_mag3 0 0
Vmag2 trim_mag2 0 0
Vmag1 trim_mag1 0 0
Vmag0 trim_mag0 0 0

Xamp vdd 0 ibias vref vsense vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ refbuf_amp
Cline vout 0 2p

* break the loop at vsense for AC, closed for DC
Lbreak vout vsense 1g
Cinject vsense inject 1
Vinject inject 0 dc 0 ac 1

.control
ac dec 20 100k 1g
let loop = -v(vout)/v(vsense)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac ugb_hz when loop_db=0
meas ac phase_ugb find loop_deg when loop_db=0
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + phase_ugb
print ugb_mhz pm_deg
.endc
.end
