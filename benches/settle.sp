refbuf closed-loop settling
.include spice/refbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* reference steps 0.8 V to 1.0 V and back, 2 ns edges
Vref vsrc 0 pwl(0 0.8 1u 0.8 1.002u 1.0 3u 1.0 3.002u 0.8)
Rref vsrc vref 5k

.include benches/fixture/code.spice

* unity gain, sensed at the line
Xamp vdd 0 ibias vref vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ refbuf_amp
Cline vout 0 2p

* tight tolerances because the band is 0.2 mV
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
save v(vout)
tran 0.5n 5u 0 0.5n

* settle each step to 0.1% of its 0.2 V size, about its own final value
meas tran high_v find v(vout) at=2.95u
meas tran low_v find v(vout) at=4.95u
let rise_error = abs(v(vout) - high_v)
let fall_error = abs(v(vout) - low_v)
meas tran rise_last when rise_error=0.2m cross=last from=1u to=2.95u
meas tran fall_last when fall_error=0.2m cross=last from=3u to=4.95u
let rise_ns = (rise_last - 1u)*1e9
let fall_ns = (fall_last - 3u)*1e9
print rise_ns fall_ns

* keep the waveform for the datasheet
wrdata settle_curve.txt v(vout)
.endc
.end
