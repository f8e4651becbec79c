refbuf trim code through the decoder in unity gain
.include benches/fixture/supply.spice

* reference at mid range through its source impedance
Vref vsrc 0 0.9
Rref vsrc vref 5k

* code on trim[5:0] and pd low, each through a kit inverter as from a register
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

* the macro in unity gain, sensed at the line
Xmacro vdd 0 ibias vref vout vout pd trim5 trim4 trim3 trim2 trim1 trim0 refbuf
Cline vout 0 2p

.options reltol=1e-6 vntol=1e-9

.control
* code 0
op
let zero = v(vout)
set zero = "$&zero"

* code +16 is 010000
alterparam bit4=1
reset
op
let plus16 = v(vout)
set plus16 = "$&plus16"

* code -16 is 110000
alterparam bit5=1
reset
op
let minus16 = v(vout)
set minus16 = "$&minus16"

* Each op starts a new plot, so the readings are carried in variables. The step is half the
* span from -16 to +16, so that a sign that is lost or reversed on either side reads low.
let move_p16_mv = ($plus16 - $zero)*1e3
let move_m16_mv = ($minus16 - $zero)*1e3
let step_mv = ($plus16 - $minus16)*1e3/2
print move_p16_mv move_m16_mv step_mv
.endc
.end
