rampbuf trim polarity through the decoder
.include spice/rampbuf_amp.spice
.include spice/rampbuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* ramp held through its source impedance
Vramp vsrc 0 0.9
Rramp vsrc vramp 5k

* code on trim[5:0] set by params, pd low
.param bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
Vlow low 0 {vdd}
Vbit5 bit5_n 0 {vdd*(1-bit5)}
Vbit4 bit4_n 0 {vdd*(1-bit4)}
Vbit3 bit3_n 0 {vdd*(1-bit3)}
Vbit2 bit2_n 0 {vdd*(1-bit2)}
Vbit1 bit1_n 0 {vdd*(1-bit1)}
Vbit0 bit0_n 0 {vdd*(1-bit0)}
Xpd low 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xtrim5 bit5_n 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1
Xtrim4 bit4_n 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
Xtrim3 bit3_n 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
Xtrim2 bit2_n 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
Xtrim1 bit1_n 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
Xtrim0 bit0_n 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1

* unity gain, sensed at the line
Xmacro vdd 0 ibias vramp vout vout pd trim5 trim4 trim3 trim2 trim1 trim0 rampbuf
Cline vout 0 10p

.options reltol=1e-6 vntol=1e-9

* offset is vout - vramp, and a positive code must raise vout
.control
op
let zero = v(vout) - v(vsrc)
set zero = "$&zero"

* code +16 is 010000
alterparam bit4=1
reset
op
let plus16 = v(vout) - v(vsrc)
set plus16 = "$&plus16"

* code -16 is 110000
alterparam bit5=1
reset
op
let minus16 = v(vout) - v(vsrc)
set minus16 = "$&minus16"

* readings are carried in variables because each op starts a new plot
let shift_p16_mv = ($plus16 - $zero)*1e3
let shift_m16_mv = ($minus16 - $zero)*1e3
print shift_p16_mv shift_m16_mv
.endc
.end
