* rampbuf nulling device and replica

.subckt rampbuf_comp vdd vss out1 vout nbias pdb

* Miller capacitor, ten 21 x 21 MIM plates (about 9 pF), bottom plate on vout
* 2.5 times refbuf's Cc holds 58 deg or more at 15 pF and 90 deg or less at 10 pF over 40
* samples, with the UGB near 6 MHz into 10 pF. Eight plates leave 57.2 deg at 15 pF (ff, -20 C).
XCC1 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC2 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC3 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC4 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC5 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC6 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC7 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC8 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC9 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21
XCC10 nz vout sky130_fd_pr__cap_mim_m3_1 W=21 L=21

* nulling device in deep triode, own n-well on out1
* refbuf's Mz and replica, since M6 is refbuf's: k = Rz gm6 near 2 with C2/Cc near 1.1
XMZ nz vrg out1 out1 sky130_fd_pr__pfet_01v8_lvt W=26.5 L=0.35 ad=7.685 as=7.685 pd=53.58 ps=53.58

* replica of M6 at its current per square and its length, so r1 copies out1 (17.5/1.5 at 10 uA)
* MR1 and MR3 are drawn as one common-centroid quad. Their match sets the replica current and
* so k, and at 10/1 they spread k to 2.59 over 40 samples (sf, -20 C).
XMR1A r1 r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=1.5 ad=2.5375 as=2.5375 pd=18.08 ps=18.08
XMR1B r1 r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=1.5 ad=2.5375 as=2.5375 pd=18.08 ps=18.08

* replica of Mz, five units in series, own n-well on r1
* A single saturated copy sits at a large Vds, where drain-induced barrier lowering gives it
* tens of mV less threshold than Mz at zero Vds. In the stack only the lowest unit sees the
* large Vds, so the stack carries the threshold that Mz has.
XMR2A s1 vrg r1 r1 sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR2B s2 vrg s1 r1 sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR2C s3 vrg s2 r1 sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR2D s4 vrg s3 r1 sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR2E vss vrg s4 r1 sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica servo
* MR3 copies the stack current and holds it against a 10 uA sink at e. A sink at vrg itself
* would sit in triode at about 30 mV (sf, -20 C), so e drives vrg through a follower and
* stays 0.35 V or more above it.
* MR3 matched to MR1, so it copies the stack current one to one
XMR3A e r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=1.5 ad=2.5375 as=2.5375 pd=18.08 ps=18.08
XMR3B e r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.75 L=1.5 ad=2.5375 as=2.5375 pd=18.08 ps=18.08
* 10 uA sink, two series pairs of nbias units for less drain-voltage dependence than one
XMRS1A e nbias sk1 vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRS1B sk1 nbias vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRS2A e nbias sk2 vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRS2B sk2 nbias vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* servo dominant pole, crossing near 10 MHz
XCE e vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* follower, wide and at 2 uA to keep its VGS low at 85 C with the body effect
XMF vdd e vrg vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFS vrg nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps, vrg and e to vdd
XMS5 vrg pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 e pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire loads, estimated until the block is drawn
* The plate array's fringe gives 170 fF from nz to vout for four plates in refbuf_comp.
Cw_nz nz vout 420f
Cw_vout vout vss 100f
Cw_out1 out1 vss 30f
Cw_vrg vrg vss 20f
.ends rampbuf_comp
