rampbuf replica operating point
.include spice/refbuf_bias.spice
.include spice/refbuf_stage1.spice
.include spice/refbuf_comp.spice
.include spice/rampbuf_stage2.spice
.include spice/refbuf_trimdac.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* ramp held through its source impedance
Vramp vsrc 0 {vramp}
Rramp vsrc vramp 5k

.include benches/fixture/code.spice

* rampbuf_amp's leaves in unity gain, with ammeters in nz and in stage 2's supply
* refbuf_comp is simulated from its extraction, where device probes do not reach, so k is read
* from terminal currents.
xbias vdd 0 ibias pd pdb nbias ncas refbuf_bias
xstage1 vdd 0 vout vramp mir out1 nbias refbuf_stage1
xcomp vdd 0 out1 nz_comp nbias pdb refbuf_comp
xstage2 vdd_stage2 0 out1 vout nz nbias ncas pdb rampbuf_stage2
xtrim vdd 0 nbias trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 mir out1
+ refbuf_trimdac
Vnz nz_comp nz 0
Vstage2 vdd vdd_stage2 0
Cline vout 0 10p

* small-signal current into the line
Iline 0 vout dc 0 ac 1u

.control
save v(out1) v(nz_comp) v(xcomp.vrg) i(vnz) i(vstage2)
op
let vrg_v = v(xcomp.vrg)

* gm6 at 1 kHz, where the loop holds the line and out1 moves to carry the injected current.
* A rise of out1 takes current from M6.
* M6's current is the stage's supply current, and its part from the line's own move (gds6
* times a few microvolts) is under 0.1%.
ac lin 1 1k 1k
let gm6_ms = -real(i(vstage2) / v(out1)) * 1e3

* Rz at 1 MHz from the current that Mz passes into nz
ac lin 1 1meg 1meg
let rz_kohm = real((v(out1) - v(nz_comp)) / i(vnz)) / 1e3

* each reading is kept in the plot of its own analysis
let vrg_v = op1.vrg_v
let gm6_ms = ac1.gm6_ms
let k_ratio = gm6_ms*rz_kohm
print vrg_v rz_kohm gm6_ms k_ratio
.endc
.end
