* refbuf trim dac
* written by spice/make_trimdac.tcl, so edit that script and run it again

.subckt refbuf_trimdac vdd vss nbias trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 mir out1

* Units are W=1.45 L=4 for 0.28 uA each (tail/144) on the 0.5 uA/um nbias line.
* The long channel is for matching and output resistance. Steer and dump switches
* are minimum size, as they pass at most 4.5 uA in triode. Those that are off sit on sum
* and the legs, which reach out1 or mir only through an on sign switch, and leak under
* 2 pA at 85 C, so they keep L = 0.15.

* bit 4, 16 units
XMU4_01 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_02 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_03 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_04 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_05 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_06 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_07 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_08 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_09 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_10 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_11 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_12 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_13 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_14 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_15 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU4_16 leg4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMS4 sum trim_mag4 leg4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 vdd trim_mag4_n leg4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, 8 units
XMU3_01 leg3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU3_02 leg3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU3_03 leg3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU3_04 leg3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU3_05 leg3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU3_06 leg3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU3_07 leg3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU3_08 leg3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMS3 sum trim_mag3 leg3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 vdd trim_mag3_n leg3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
XMU2_01 leg2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU2_02 leg2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU2_03 leg2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU2_04 leg2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMS2 sum trim_mag2 leg2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 vdd trim_mag2_n leg2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
XMU1_01 leg1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMU1_02 leg1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMS1 sum trim_mag1 leg1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 vdd trim_mag1_n leg1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0, 1 unit
XMU0_01 leg0 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.45 L=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMS0 sum trim_mag0 leg0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 vdd trim_mag0_n leg0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sign switches are W=1 L=0.5, so they sit near saturation and cascode the sum node
* while adding only a few fF to out1 and mir. Note that the cascode fades once vdd - out1
* nears 0.8 V, where the switches enter triode and Rout drops toward 10 Mohm.
XMPOS out1 trim_sign_n sum vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEG mir trim_sign sum vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input inverters, minimum NMOS
* Standard-threshold PMOS as in the pd inverter, because an lvt one leaks about 0.7 uA
* while its bit is high (fs, 1.62 V, 85 C), and a trimmed part would miss the pd current.
XMIN_SIGN trim_sign_n trim_sign vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP_SIGN trim_sign_n trim_sign vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_MAG4 trim_mag4_n trim_mag4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP_MAG4 trim_mag4_n trim_mag4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_MAG3 trim_mag3_n trim_mag3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP_MAG3 trim_mag3_n trim_mag3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_MAG2 trim_mag2_n trim_mag2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP_MAG2 trim_mag2_n trim_mag2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_MAG1 trim_mag1_n trim_mag1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP_MAG1 trim_mag1_n trim_mag1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN_MAG0 trim_mag0_n trim_mag0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP_MAG0 trim_mag0_n trim_mag0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends refbuf_trimdac
