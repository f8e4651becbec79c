* rampbuf second stage

.subckt rampbuf_stage2 vdd vss out1 vout nbias ncas pdb

* common source, refbuf's M6 at 120 uA
* A wider M6 would add most of out1's capacitance and barely move p2 at 15 pF, so the larger Cc
* sets the margin instead. L = 1.5 for the DC gain, W = 210 to put its VSG on the mirror's.
XM6 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=210 L=1.5 ad=60.9 as=60.9 pd=420.58 ps=420.58

* cascoded sink, 120 uA at the nbias density, which slews 10 pF and Cc at 6 V/us
XM7C vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XM7 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=240 L=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* nbias decoupling, about 10 pF of lvt gate
* M7 copies nbias twelve times into vout, where the loop no longer suppresses it above the
* crossing. With twelve Cc plates and no decoupling the output noise was 109 uV rms at ff and fs,
* 85 C, and 79 uV with it.
XMCA vss nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCB vss nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCC vss nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down clamp, out1 to vdd
XMS4 out1 pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated until the block is drawn
Cw_x7 x7 vss 15f
Cw_vout vout vss 60f
Cw_out1 out1 vss 20f
Cw_nbias nbias vss 30f
.ends rampbuf_stage2
