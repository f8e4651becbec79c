rampbuf trim range and polarity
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

.options reltol=1e-6 vntol=1e-9

* offset is vout - vramp, and a positive code must raise vout
.control
op
let zero = v(vout) - v(vsrc)
set zero = "$&zero"

alterparam mag4=1
reset
op
let plus16 = v(vout) - v(vsrc)
set plus16 = "$&plus16"

alterparam sign_bit=1
reset
op
let minus16 = v(vout) - v(vsrc)
set minus16 = "$&minus16"

alterparam mag3=1
alterparam mag2=1
alterparam mag1=1
alterparam mag0=1
reset
op
let minus31 = v(vout) - v(vsrc)
set minus31 = "$&minus31"

alterparam sign_bit=0
reset
op
let plus31 = v(vout) - v(vsrc)
set plus31 = "$&plus31"

* count each sign only in its own direction
* readings are carried in variables because each op starts a new plot
let shift_p16_mv = ($plus16 - $zero)*1e3
let shift_m16_mv = ($minus16 - $zero)*1e3
let shift_p31_mv = ($plus31 - $zero)*1e3
let shift_m31_mv = ($minus31 - $zero)*1e3
let range_mv = (shift_p31_mv - shift_m31_mv - abs(shift_p31_mv + shift_m31_mv))/2
print shift_p16_mv shift_m16_mv shift_p31_mv shift_m31_mv range_mv
.endc
.end
