rampbuf power-down current at three trim codes
.include spice/rampbuf_amp.spice
.include spice/rampbuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

Vramp vsrc 0 0.9
Rramp vsrc vramp 5k

* pins driven from their own supply, so that only the macro's current is read
* pd held high, codes 0, then +31 (011111) at 1 us and -31 (100001) at 2 us, 1 ns edges
Vdrive drive 0 {vdd}
Vpd pd_n 0 0
Vmsb msb_n 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vmid mid_n 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
Vlsb lsb_n 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Xpd pd_n 0 0 drive drive pd sky130_fd_sc_hd__inv_1
Xtrim5 msb_n 0 0 drive drive trim5 sky130_fd_sc_hd__inv_1
Xtrim4 mid_n 0 0 drive drive trim4 sky130_fd_sc_hd__inv_1
Xtrim3 mid_n 0 0 drive drive trim3 sky130_fd_sc_hd__inv_1
Xtrim2 mid_n 0 0 drive drive trim2 sky130_fd_sc_hd__inv_1
Xtrim1 mid_n 0 0 drive drive trim1 sky130_fd_sc_hd__inv_1
Xtrim0 lsb_n 0 0 drive drive trim0 sky130_fd_sc_hd__inv_1

Xmacro vdd 0 ibias vramp vout vout pd trim5 trim4 trim3 trim2 trim1 trim0 rampbuf
Cline vout 0 10p

.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
save i(vdd) i(vbench)
tran 1n 3u 0 2n

* supply current of the macro alone, averaged over the second half of each code
let macro_supply = -i(vdd) - i(vbench)
meas tran supply_0 avg macro_supply from=0.5u to=0.95u
meas tran supply_p31 avg macro_supply from=1.5u to=1.95u
meas tran supply_m31 avg macro_supply from=2.5u to=2.95u
let pd_code0_ua = supply_0*1e6
let pd_p31_ua = supply_p31*1e6
let pd_m31_ua = supply_m31*1e6

* worst of the three codes
let worst_0p = (pd_code0_ua + pd_p31_ua + abs(pd_code0_ua - pd_p31_ua))/2
let pd_current_ua = (worst_0p + pd_m31_ua + abs(worst_0p - pd_m31_ua))/2
print pd_code0_ua pd_p31_ua pd_m31_ua pd_current_ua
.endc
.end
