rampbuf quiescent power
.include spice/rampbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* ramp held through its source impedance
Vramp vsrc 0 0.9
Rramp vsrc vramp 5k

.include benches/fixture/code.spice

* unity gain, sensed at the line
Xamp vdd 0 ibias vramp vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ rampbuf_amp
Cline vout 0 10p

.control
save i(vdd) v(vdd)
tran 1n 2u

* average over the second microsecond, bench current included
meas tran supply_a avg i(vdd) from=1u to=2u
meas tran supply_v find v(vdd) at=2u
let power_mw = -supply_a*supply_v*1e3
print power_mw
.endc
.end
