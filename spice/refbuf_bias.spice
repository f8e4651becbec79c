* refbuf bias distribution

.subckt refbuf_bias vdd vss ibias pd pdb nbias ncas

* input mirror, low-voltage cascode, 0.5 uA/um like every nbias sink
* MB1 and its copy MB2 are two 10 um units a side in ABBA, MB1C two fingers of 10 um.
XMB1A xb1 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB1B xb1 nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB1C_1 ibias ncas xb1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB1C_2 ibias ncas xb1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* metal strap, so the diode node can be both the ibias pin and the nbias line
Rnb ibias nbias sky130_fd_pr__res_generic_m1 w=0.5 l=2

* 10 uA copy into the pmos mirror
XMB2A pg nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2B pg nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pmos mirror, two 5 um units a side in ABBA
XMP1A pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1B pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2A ncas pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2B ncas pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate diode
* W/L of 1/80 of MB1C sets ncas near 1.2 V, which holds MB1 and M7 at the same Vds (about
* 0.5 V) and leaves M7C 0.3 V at a 0.8 V line
XMNC ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* They are off in normal mode on the bias lines, so each is standard-threshold and 0.5 um long
* to keep its leak at 85 C out of the currents that it clamps.
XMS1A ibias pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1B ibias pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 ncas pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pd inverter
XMI1 pdb pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standard-threshold PMOS, because an lvt device here leaks 1.2 uA in power-down at fs, 85 C
XMI2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends refbuf_bias
