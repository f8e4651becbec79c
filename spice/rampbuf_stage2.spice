* rampbuf second stage

.subckt rampbuf_stage2 vdd vss out1 vout nbias ncas pdb

* common source, 120 uA
* L = 1.5 lifts ro6, which sets the second stage's gain, so the DC gain reaches 70 dB at fs,
* 1.62 V, 85 C (67.7 dB at L = 1; L = 2 gives 74 dB but leaves 55 deg at ff, -20 C)
* W = 210 puts its VSG on the mirror's at 120 uA, so out1 sits at mir and the copy error stays
* under 0.1 mV at tt (0.34 mV at W = 180, the L = 1 device's current per square)
* refbuf's M6 and sink, because a wider M6 adds most of out1's capacitance and barely moves
* p2 at 15 pF, and the larger Cc sets the margin instead
XM6 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=210 L=1.5 ad=60.9 as=60.9 pd=420.58 ps=420.58

* cascoded sink, 120 uA at the nbias density
XM7C vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XM7 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=240 L=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* power-down clamp, out1 to vdd
XMS4 out1 pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire loads, estimated until the block is drawn
Cw_x7 x7 vss 15f
Cw_vout vout vss 60f
Cw_out1 out1 vss 20f
* nbias decoupling, about 10 pF of lvt gate, which filters the bias line's noise before M7
* multiplies it twelve times into vout (109 uV rms at fs, 85 C without it, 81 uV with it)
XMCA vss nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCB vss nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCC vss nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends rampbuf_stage2
