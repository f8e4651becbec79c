rampbuf replica operating point
.include spice/rampbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* ramp held through its source impedance
Vramp vsrc 0 {vramp}
Rramp vsrc vramp 5k

.include benches/fixture/code.spice

* unity gain, sensed at the line
Xamp vdd 0 ibias vramp vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ rampbuf_amp
Cline vout 0 10p

* Small-signal currents into the line and into the amplifier's node nz, one at a time. refbuf_comp
* is simulated from its extraction, where device probes do not reach, so k is read from node
* voltages.
Iline 0 vout dc 0 ac 1u
Inz 0 xamp.nz dc 0 ac 0

.control
save v(xamp.out1) v(xamp.nz) v(xamp.xcomp.vrg)
op
let vrg_v = v(xamp.xcomp.vrg)

* gm6 at 1 kHz, where the loop holds the line and out1 moves so that M6 carries the injected
* current. The line's own move, through gds6 and gds7, and Cc's current are under 0.01% of it.
ac lin 1 1k 1k
let gm6_ms = real(1u / v(xamp.out1)) * 1e3

* Rz at 1 Hz, where the Miller plates pass under 1e-7 of the current injected into nz, so all
* of it flows through Mz into out1
alter @iline[acmag] = 0
alter @inz[acmag] = 1u
ac lin 1 1 1
let rz_kohm = real(v(xamp.nz) - v(xamp.out1)) / 1u / 1e3

* each reading is kept in the plot of its own analysis
let vrg_v = op1.vrg_v
let gm6_ms = ac1.gm6_ms
let k_ratio = gm6_ms*rz_kohm
print vrg_v rz_kohm gm6_ms k_ratio
.endc
.end
