refbuf operating point listing
.include spice/refbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* reference through its source impedance
Vref vsrc 0 {vref}
Rref vsrc vref 5k

.include benches/fixture/code.spice

* unity gain, sensed at the line
Xamp vdd 0 ibias vref vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ refbuf_amp
Cline vout 0 2p

.control
op

* nulling device and its replica
* Mz's two fingers and M6's 21 are summed
let mz = @m.xamp.xcomp.xmz_1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xamp.xcomp.xmz_2.msky130_fd_pr__pfet_01v8_lvt[gds]
let vrg_v = v(xamp.xcomp.vrg)
let e_v = v(xamp.xcomp.e)
let mz_vov_v = abs(@m.xamp.xcomp.xmz_1.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xamp.xcomp.xmz_1.msky130_fd_pr__pfet_01v8_lvt[vth])
let mz_vds_mv = abs(@m.xamp.xcomp.xmz_1.msky130_fd_pr__pfet_01v8_lvt[vds])*1e3
let rz_kohm = 1e-3/mz
let gm6 = @m.xamp.xstage2.xm6_01.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_02.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_03.msky130_fd_pr__pfet_01v8_lvt[gm] +
+ @m.xamp.xstage2.xm6_04.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_05.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_06.msky130_fd_pr__pfet_01v8_lvt[gm] +
+ @m.xamp.xstage2.xm6_07.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_08.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_09.msky130_fd_pr__pfet_01v8_lvt[gm] +
+ @m.xamp.xstage2.xm6_10.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_11.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_12.msky130_fd_pr__pfet_01v8_lvt[gm] +
+ @m.xamp.xstage2.xm6_13.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_14.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_15.msky130_fd_pr__pfet_01v8_lvt[gm] +
+ @m.xamp.xstage2.xm6_16.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_17.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_18.msky130_fd_pr__pfet_01v8_lvt[gm] +
+ @m.xamp.xstage2.xm6_19.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_20.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xamp.xstage2.xm6_21.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm6_ms = gm6*1e3
let k_ratio = gm6_ms/mz/1e3

* current Mz can pass while Cc slews, square law
let mz_isat_ua = mz_vov_v/(2*rz_kohm)*1e3

* replica current and the servo's copy device
let replica_ua = (abs(@m.xamp.xcomp.xmr1a.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xamp.xcomp.xmr1b.msky130_fd_pr__pfet_01v8_lvt[id]))*1e6
let mr3_ua = (abs(@m.xamp.xcomp.xmr3a.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xamp.xcomp.xmr3b.msky130_fd_pr__pfet_01v8_lvt[id]))*1e6
let mr3_ratio = mr3_ua/replica_ua
let mr3_margin_v = abs(@m.xamp.xcomp.xmr3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xcomp.xmr3a.msky130_fd_pr__pfet_01v8_lvt[vdsat])

* headroom of the pair and the tail
let m1_margin_v = @m.xamp.xstage1.xm1a_1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xstage1.xm1a_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2_margin_v = @m.xamp.xstage1.xm2a_1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xstage1.xm2a_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m5_margin_v = @m.xamp.xstage1.xm5_1.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xstage1.xm5_1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_v = v(xamp.xstage1.tail)
let out1_v = v(xamp.out1)
print vrg_v e_v replica_ua mr3_ratio mr3_margin_v mz_vov_v mz_vds_mv rz_kohm gm6_ms k_ratio mz_isat_ua m1_margin_v m2_margin_v m5_margin_v tail_v out1_v
.endc
.end
