* refbuf first stage

.subckt refbuf_stage1 vdd vss vsense vref mir out1 nbias

* Every device is written as the fingers that the layout draws, one instance each, because the
* kit draws one mismatch value per instance.

* tail, 40 uA at the nbias density, eight fingers of 10
* L = 1 keeps its Vdsat near 0.1 V, so the pair sources can sit at 0.2 V (ss, -20 C, vref 0.8 V)
XM5_1 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_2 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_3 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_4 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_5 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_6 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_7 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5_8 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, ABBA halves of two 15 um fingers, weak inversion
* 60/1 per side sets the pair's share of offset sigma near 1 mV and gm1 near 0.4 mS
XM1A_1 mir vsense tail vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1A_2 mir vsense tail vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2A_1 out1 vref tail vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2A_2 out1 vref tail vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2B_1 out1 vref tail vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2B_2 out1 vref tail vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1B_1 mir vsense tail vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1B_2 mir vsense tail vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* mirror load, ABBA halves of two 5 um fingers
* 1 uA/um like M6, so out1 copies mir with no systematic offset
* 20/1 per side trades the mirror pole (about 6 UGB) against its 1.6 mV share of offset
XM3A_1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3A_2 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4A_1 out1 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4A_2 out1 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4B_1 out1 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4B_2 out1 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3B_1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3B_2 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* row-end dummies
XD1_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XD1_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XD2_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XD2_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XD3_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD3_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD4_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD4_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends refbuf_stage1
