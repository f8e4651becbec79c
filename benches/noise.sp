refbuf output noise
.include spice/refbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* reference through its source impedance, whose own noise is left out below
Vref vsrc 0 {vref}
Rref vsrc vref 5k noisy=0

.include benches/fixture/code.spice

* unity gain, sensed at the line
Xamp vdd 0 ibias vref vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ refbuf_amp
Cline vout 0 2p

* KLU gives wrong noise, so use the sparse solver
.options sparse

.control
noise v(vout) Vref dec 20 10 1g
setplot noise1
let density = onoise_spectrum
meas noise noise_1k_nv find density at=1k
meas noise noise_100k_nv find density at=100k
let noise_1k_nv = noise_1k_nv*1e9
let noise_100k_nv = noise_100k_nv*1e9
wrdata noise_curve.txt onoise_spectrum
setplot noise2
let noise_total_uv = onoise_total*1e6
print noise_1k_nv noise_100k_nv noise_total_uv
.endc
.end
