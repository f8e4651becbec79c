* refbuf second stage

.subckt refbuf_stage2 vdd vss out1 vout nz nbias ncas pdb

* common source, 120 uA, 21 fingers of 10 um
* L = 1.5 lifts ro6, which sets the second stage's gain, so the DC gain reaches 70 dB at fs,
* 1.62 V, 85 C (67.7 dB at L = 1; L = 2 gives 74 dB but leaves 55 deg at ff, -20 C)
* W = 210 puts its VSG on the mirror's at 120 uA, so out1 sits at mir and the copy error stays
* under 0.1 mV at tt (0.34 mV at W = 180, the L = 1 device's current per square)
* gm6 near 1.1 mS keeps p2 above 3 UGB with Cc on the 2 pF line
* Its fingers are written one instance each, as drawn, since M6 against MR1 sets k.
XM6_01 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_02 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_03 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_04 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_05 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_06 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_07 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_08 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_09 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_10 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_11 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_12 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_13 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_14 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_15 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_16 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_17 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_18 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_19 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_20 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6_21 vout out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded sink, 120 uA at the nbias density, 40 fingers of 6 um over 24 of 10 um
XM7C_01 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_02 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_03 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_04 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_05 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_06 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_07 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_08 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_09 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_10 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_11 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_12 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_13 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_14 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_15 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_16 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_17 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_18 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_19 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_20 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_21 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_22 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_23 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_24 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_25 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_26 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_27 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_28 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_29 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_30 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_31 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_32 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_33 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_34 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_35 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_36 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_37 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_38 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_39 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7C_40 vout ncas x7 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7_01 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_02 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_03 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_04 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_05 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_06 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_07 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_08 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_09 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_10 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_11 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_12 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_13 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_14 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_15 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_16 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_17 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_18 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_19 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_20 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_21 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_22 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_23 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7_24 x7 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller capacitor, four 21 x 21 MIM plates, bottom plate on vout
XCC1 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC2 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC3 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC4 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21

* power-down clamp, out1 to vdd
* Off in normal mode on out1, so standard-threshold and 0.5 um long. Its leak is an input
* offset of I/gm1, and an lvt 1/0.35 clamp leaked 323 nA, -0.88 mV, at fs, 1.62 V, 85 C.
XMS4 out1 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends refbuf_stage2
