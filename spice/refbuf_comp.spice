* refbuf nulling device and replica

.subckt refbuf_comp vdd vss out1 vout nbias pdb

* Miller capacitor, four 21 x 21 MIM plates, bottom plate on vout
XCC1 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC2 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC3 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC4 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
* bottom plate to substrate, estimated for 1760 um2 of metal 3
Cbp vout vss 60f

* nulling device in deep triode, own n-well on out1
* n = Wz/Wr2 sets k = Rz gm6 near 2.5
XMZ nz vrg out1 out1 sky130_fd_pr__pfet_01v8_lvt W=44 L=0.35 ad=12.76 as=12.76 pd=88.58 ps=88.58

* replica of M6 at its density, so r1 copies out1
XMR1 r1 r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica of Mz, saturated at 10 uA, own n-well on r1
* 8 um keeps its VSG low enough for vrg near 0.23 V at ss, -20 C, and Mz just above threshold
XMR2 vrg vrg r1 r1 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica sink, 10 uA at the nbias density
XMRS vrg nbias vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down clamp, vrg to vdd
XMS5 vrg pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_nz nz vss 10f
Cw_vrg vrg vss 20f
Cw_r1 r1 vss 5f
.ends refbuf_comp
