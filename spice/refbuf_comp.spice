* refbuf nulling device and replica

.subckt refbuf_comp vdd vss out1 nz nbias pdb

* Matched devices are written as the fingers that the layout draws, one instance each.

* nulling device in deep triode, own n-well on out1, two fingers of 13.25 um
* 26.5 um against the 20 um replica units sets k = Rz gm6 near 2
XMZ_1 nz vrg out1 out1 sky130_fd_pr__pfet_01v8_lvt W=13.25 L=0.35 ad=3.8425 as=3.8425 pd=27.08 ps=27.08
XMZ_2 nz vrg out1 out1 sky130_fd_pr__pfet_01v8_lvt W=13.25 L=0.35 ad=3.8425 as=3.8425 pd=27.08 ps=27.08

* replica of M6 at its current per square and its length, so r1 copies out1 (17.5/1.5 at 10 uA)
* MR1 and MR3 are drawn as one common-centroid quad. Their match sets the replica current and
* so k, and at 10/1 they spread k to 2.59 over 40 samples (sf, -20 C).
XMR1A r1 r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=1.5 ad=2.5375 as=2.5375 pd=18.08 ps=18.08
XMR1B r1 r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=1.5 ad=2.5375 as=2.5375 pd=18.08 ps=18.08

* replica of Mz, five units in series of two 10 um fingers each, own n-well on r1
* A single saturated copy sits at a large Vds, where drain-induced barrier lowering gives it
* tens of mV less threshold than Mz at zero Vds. In the stack only the lowest unit sees the
* large Vds, so the stack carries the threshold that Mz has.
XMR2A_1 s1 vrg r1 r1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2A_2 s1 vrg r1 r1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2B_1 s2 vrg s1 r1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2B_2 s2 vrg s1 r1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2C_1 s3 vrg s2 r1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2C_2 s3 vrg s2 r1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2D_1 s4 vrg s3 r1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2D_2 s4 vrg s3 r1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2E_1 vss vrg s4 r1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2E_2 vss vrg s4 r1 sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replica servo
* MR3 copies the stack current and holds it against a 10 uA sink at e. A sink at vrg itself
* would sit in triode at about 30 mV (sf, -20 C), so e drives vrg through a follower and
* stays 0.35 V or more above it.
* MR3 matched to MR1, so it copies the stack current one to one where its Vds is MR1's. The
* follower's VGS leaves it at the edge of saturation at fs, 1.62 V, 85 C (ratio 0.90), and far
* past it at sf, -20 C (1.04).
XMR3A e r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=1.5 ad=2.5375 as=2.5375 pd=18.08 ps=18.08
XMR3B e r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=1.5 ad=2.5375 as=2.5375 pd=18.08 ps=18.08
* 10 uA sink, two series pairs of 20 um nbias units for less drain-voltage dependence than one
XMRS1A_1 e nbias sk1 vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS1A_2 e nbias sk1 vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS1B_1 sk1 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS1B_2 sk1 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS2A_1 e nbias sk2 vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS2A_2 e nbias sk2 vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS2B_1 sk2 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRS2B_2 sk2 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* servo dominant pole, crossing near 10 MHz
XCE e vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* follower, four fingers of 10 um at 2 uA to keep its VGS low at 85 C with the body effect
XMF_1 vdd e vrg vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF_2 vdd e vrg vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF_3 vdd e vrg vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF_4 vdd e vrg vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFS vrg nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps, vrg and e to vdd
* Off in normal mode on the replica's nodes, so standard-threshold and 0.5 um long. An lvt
* clamp leaks into e and vrg at 85 C and moves the replica current, and so k.
XMS5 vrg pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 e pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends refbuf_comp
