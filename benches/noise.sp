refbuf output noise
.include spice/refbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* reference through its source impedance, whose own noise is left out below
Vref vsrc 0 dc {vref} ac 1
Rref vsrc vref 5k noisy=0

.include benches/fixture/code.spice

* unity gain, sensed at the line
Xamp vdd 0 ibias vref vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ refbuf_amp
Cline vout 0 2p

* KLU gives wrong noise, so use the sparse solver
.options sparse

.control
* spectrum and total from 10 Hz to 1 GHz, kept in plots noise1 and noise2
noise v(vout) Vref dec 20 10 1g
let noise_total_uv = onoise_total*1e6
set total = "$&noise_total_uv"
setplot noise1
wrdata noise_curve.txt onoise_spectrum

* spot densities, one frequency a run, because meas does not read noise plots
noise v(vout) Vref lin 1 1k 1k
let noise_1k_nv = onoise_spectrum*1e9
set spot_1k = "$&noise_1k_nv"
noise v(vout) Vref lin 1 100k 100k
let noise_100k_nv = onoise_spectrum*1e9
let noise_1k_nv = $spot_1k
let noise_total_uv = $total
print noise_1k_nv noise_100k_nv noise_total_uv
.endc
.end
