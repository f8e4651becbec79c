* refbuf trim decoder
* written by spice/make_trimdec.tcl from rtl/refbuf_trimdec.sv, so edit those and run it again
* Yosys 0.69+post, sky130_fd_sc_hd at tt_025C_1v80, 16 cells

.subckt refbuf_trimdec vdd vss trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
X1 trim1 trim0 trim2 trim5 vss vss vdd vdd net1 sky130_fd_sc_hd__o31ai_1
X2 trim4 trim5 vss vss vdd vdd net2 sky130_fd_sc_hd__nor2b_1
X3 trim3 net2 net1 vss vss vdd vdd net3 sky130_fd_sc_hd__o21ai_0
X4 trim3 net1 net3 vss vss vdd vdd trim_mag3 sky130_fd_sc_hd__o21ai_0
X5 trim3 trim1 trim0 trim2 vss vss vdd vdd net4 sky130_fd_sc_hd__nor4_1
X6 net2 net4 vss vss vdd vdd net5 sky130_fd_sc_hd__nand2_1
X7 trim1 trim0 trim5 vss vss vdd vdd net6 sky130_fd_sc_hd__o21ai_0
X8 trim2 net6 vss vss vdd vdd net7 sky130_fd_sc_hd__xor2_1
X9 net5 net7 vss vss vdd vdd trim_mag2 sky130_fd_sc_hd__nand2_1
X10 trim0 trim5 vss vss vdd vdd net8 sky130_fd_sc_hd__nand2_1
X11 trim1 net8 vss vss vdd vdd net9 sky130_fd_sc_hd__xor2_1
X12 net5 net9 vss vss vdd vdd trim_mag1 sky130_fd_sc_hd__nand2_1
X13 trim0 net5 vss vss vdd vdd trim_mag0 sky130_fd_sc_hd__nand2b_1
X14 net4 trim5 vss vss vdd vdd net10 sky130_fd_sc_hd__nand2b_1
X15 trim4 net10 net2 vss vss vdd vdd trim_mag4 sky130_fd_sc_hd__a21o_1
X16 trim5 vss vss vdd vdd trim_sign sky130_fd_sc_hd__buf_1
.ends refbuf_trimdec
