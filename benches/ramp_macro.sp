rampbuf whole macro
.include spice/rampbuf_amp.spice
.include spice/rampbuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* ramp at its reset level 1.0 V, then 0.9 and 0.8 V, through its source impedance
Vramp vsrc 0 pwl(0 1.0 5u 1.0 5.002u 0.9 7u 0.9 7.002u 0.8)
Rramp vsrc vramp 5k

* pd released at 1 us, then codes +31 (011111) at 9 us and -31 (100001) at 11 us, 1 ns edges
Vpd pd_n 0 pwl(0 0 1u 0 1.001u {vdd})
Vmsb msb_n 0 pwl(0 {vdd} 11u {vdd} 11.001u 0)
Vmid mid_n 0 pwl(0 {vdd} 9u {vdd} 9.001u 0 11u 0 11.001u {vdd})
Vlsb lsb_n 0 pwl(0 {vdd} 9u {vdd} 9.001u 0)
Xpd pd_n 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xtrim5 msb_n 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1
Xtrim4 mid_n 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
Xtrim3 mid_n 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
Xtrim2 mid_n 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
Xtrim1 mid_n 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
Xtrim0 lsb_n 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1

* unity gain, sensed at the line
Xmacro vdd 0 ibias vramp vout vout pd trim5 trim4 trim3 trim2 trim1 trim0 rampbuf
Cline vout 0 10p

* line discharged while powered down
.ic v(vout)=0

.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
save v(vout) v(vsrc)
tran 1n 13u 0 2n

* wake from pd release to within 0.1% of the settled line
* Hold the first level 4 us, so that a wake of twice the 2 us allowed is still read.
meas tran wake_final find v(vout) at=4.95u
let wake_error = abs(v(vout) - wake_final)
meas tran wake_last when wake_error=1m cross=last from=1u to=4.95u
let wake_ns = (wake_last - 1u)*1e9

* copy error at code 0, worst magnitude of three
meas tran copy_10 find v(vout) at=4.95u
meas tran copy_09 find v(vout) at=6.95u
meas tran copy_08 find v(vout) at=8.95u
let error_10 = abs(copy_10 - 1.0)*1e3
let error_09 = abs(copy_09 - 0.9)*1e3
let error_08 = abs(copy_08 - 0.8)*1e3
let worst_1009 = (error_10 + error_09 + abs(error_10 - error_09))/2
let copy_error_mv = (worst_1009 + error_08 + abs(worst_1009 - error_08))/2

* codes +31 and -31 must move the line in opposite directions
meas tran line_p31 find v(vout) at=10.95u
meas tran line_m31 find v(vout) at=12.95u
let move_p31_mv = (line_p31 - copy_08)*1e3
let move_m31_mv = (line_m31 - copy_08)*1e3
print wake_ns copy_error_mv move_p31_mv move_m31_mv
.endc
.end
