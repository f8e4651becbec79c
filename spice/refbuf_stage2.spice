* refbuf second stage

.subckt refbuf_stage2 vdd vss out1 vout nbias ncas pdb

* common source, 120 uA
* L = 1.5 lifts ro6, which sets the second stage's gain, so the DC gain reaches 70 dB at fs,
* 1.62 V, 85 C (67.7 dB at L = 1; L = 2 gives 74 dB but leaves 55 deg at ff, -20 C)
* W = 210 puts its VSG on the mirror's at 120 uA, so out1 sits at mir and the copy error stays
* under 0.1 mV at tt (0.34 mV at W = 180, the L = 1 device's current per square)
* gm6 near 1.1 mS keeps p2 above 3 UGB with Cc on the 2 pF line
XM6 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=210 L=1.5 ad=60.9 as=60.9 pd=420.58 ps=420.58

* cascoded sink, 120 uA at the nbias density
XM7C vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XM7 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=240 L=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* power-down clamp, out1 to vdd
XMS4 out1 pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends refbuf_stage2
