refbuf supply rejection
.include spice/refbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* reference through its source impedance, held quiet
Vref vsrc 0 {vref}
Rref vsrc vref 5k

.include benches/fixture/code.spice

* unity gain, sensed at the line
Xamp vdd 0 ibias vref vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ refbuf_amp
Cline vout 0 2p

* Ripple goes on the shared supply, as the decoder and the code drivers share it in the macro.
* The bench current is an ideal source, so it stays quiet.
.control
alter @vdd[acmag] = 1
ac dec 20 100 100meg
let rejection_db = -db(v(vout))
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1meg_db find rejection_db at=1meg
print psrr_1k_db psrr_100k_db psrr_1meg_db
wrdata psrr_curve.txt rejection_db
.endc
.end
