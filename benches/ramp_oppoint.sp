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

.control
op

* Device probes reach rampbuf_comp and rampbuf_stage2 while they are simulated from their
* schematics; once they are drawn this bench needs --schematic, as refbuf's oppoint does.
let vrg_v = v(xamp.xcomp.vrg)
let mz_vov_v = abs(@m.xamp.xcomp.xmz.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xamp.xcomp.xmz.msky130_fd_pr__pfet_01v8_lvt[vth])
let rz_kohm = 1e-3/@m.xamp.xcomp.xmz.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm6_ms = @m.xamp.xstage2.xm6.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let k_ratio = gm6_ms*rz_kohm
print vrg_v mz_vov_v rz_kohm gm6_ms k_ratio
.endc
.end
