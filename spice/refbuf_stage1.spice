* refbuf first stage

.subckt refbuf_stage1 vdd vss vsense vref mir out1 nbias

* tail, 40 uA at the nbias density
* L = 1 keeps its Vdsat near 0.1 V, so the pair sources can sit at 0.2 V (ss, -20 C, vref 0.8 V)
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* input pair, ABBA halves, weak inversion
* 60/1 per side sets the pair's share of offset sigma near 1 mV and gm1 near 0.4 mS
XM1A mir vsense tail vss sky130_fd_pr__nfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2A out1 vref tail vss sky130_fd_pr__nfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2B out1 vref tail vss sky130_fd_pr__nfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM1B mir vsense tail vss sky130_fd_pr__nfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* mirror load, ABBA halves
* 1 uA/um like M6, so out1 copies mir with no systematic offset
* 20/1 per side trades the mirror pole (about 6 UGB) against its 1.6 mV share of offset
XM3A mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4A out1 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4B out1 mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3B mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* row-end dummies
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XD3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends refbuf_stage1
