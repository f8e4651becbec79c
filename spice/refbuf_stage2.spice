* refbuf second stage

.subckt refbuf_stage2 vdd vss out1 vout nbias ncas pdb

* common source, 120 uA at the mirror density
* gm6 near 1.2 mS keeps p2 above 3 UGB with Cc on the 2 pF line
XM6 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* cascoded sink, 120 uA at the nbias density
XM7C vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XM7 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=240 L=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* power-down clamp, out1 to vdd
XMS4 out1 pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_x7 x7 vss 10f
Cw_vout vout vss 30f
.ends refbuf_stage2
