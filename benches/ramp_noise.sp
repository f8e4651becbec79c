rampbuf output noise
.include spice/rampbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* ramp held at mid range through its source impedance, whose own noise is left out below
Vramp vsrc 0 dc 0.9 ac 1
Rramp vsrc vramp 5k noisy=0

.include benches/fixture/code.spice

* unity gain, sensed at the line
Xamp vdd 0 ibias vramp vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ rampbuf_amp
Cline vout 0 {cload}

* KLU gives wrong noise, so use the sparse solver
.options sparse

.control
* total from 10 Hz to 100 MHz
noise v(vout) Vramp dec 20 10 100meg
let noise_total_uv = onoise_total*1e6
set total = "$&noise_total_uv"

* spot density at 100 kHz, in a run of its own because meas does not read noise plots
noise v(vout) Vramp lin 1 100k 100k
let noise_100k_nv = onoise_spectrum*1e9
let noise_total_uv = $total
print noise_100k_nv noise_total_uv
.endc
.end
