* refbuf trim decoder
* good.spice with every instance renamed and listed in another order

.subckt refbuf_trimdec vdd vss trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
Xcell1 trim5 vss vss vdd vdd net6 sky130_fd_sc_hd__buf_1
Xcell2 trim4 vss vss vdd vdd net5 sky130_fd_sc_hd__buf_1
Xcell3 trim3 vss vss vdd vdd net4 sky130_fd_sc_hd__buf_1
Xcell4 trim2 vss vss vdd vdd net3 sky130_fd_sc_hd__buf_1
Xcell5 trim1 vss vss vdd vdd net2 sky130_fd_sc_hd__buf_1
Xcell6 trim0 vss vss vdd vdd net1 sky130_fd_sc_hd__buf_1
Xcell7 net9 vss vss vdd vdd trim_mag2 sky130_fd_sc_hd__buf_1
Xcell8 net8 vss vss vdd vdd trim_mag1 sky130_fd_sc_hd__buf_1
Xcell9 net7 vss vss vdd vdd trim_mag0 sky130_fd_sc_hd__buf_1
Xcell10 net6 vss vss vdd vdd trim_sign sky130_fd_sc_hd__buf_1
Xcell11 net6 net5 _12_ vss vss vdd vdd net11 sky130_fd_sc_hd__o21a_1
Xcell12 net6 net2 _04_ _09_ _10_ vss vss vdd vdd net8 sky130_fd_sc_hd__o221a_2
Xcell13 net6 net1 net2 vss vss vdd vdd _10_ sky130_fd_sc_hd__nand3_1
Xcell14 net6 _11_ _09_ net1 vss vss vdd vdd net7 sky130_fd_sc_hd__a31o_2
Xcell15 net5 _00_ net6 vss vss vdd vdd _03_ sky130_fd_sc_hd__a21boi_0
Xcell16 net4 net6 vss vss vdd vdd _02_ sky130_fd_sc_hd__nand2_1
Xcell17 net4 net5 vss vss vdd vdd _05_ sky130_fd_sc_hd__nor2_1
Xcell18 net4 net3 net5 vss vss vdd vdd _09_ sky130_fd_sc_hd__nor3_1
Xcell19 net4 net3 _04_ net5 net6 vss vss vdd vdd _12_ sky130_fd_sc_hd__o311ai_2
Xcell20 net3 net1 net2 vss vss vdd vdd _00_ sky130_fd_sc_hd__nor3_1
Xcell21 net3 _07_ vss vss vdd vdd _08_ sky130_fd_sc_hd__nand2_1
Xcell22 net3 _06_ _08_ vss vss vdd vdd net9 sky130_fd_sc_hd__o21ai_0
Xcell23 net2 vss vss vdd vdd _11_ sky130_fd_sc_hd__inv_1
Xcell24 net11 vss vss vdd vdd trim_mag4 sky130_fd_sc_hd__buf_1
Xcell25 net10 vss vss vdd vdd trim_mag3 sky130_fd_sc_hd__buf_1
Xcell26 net1 net2 vss vss vdd vdd _04_ sky130_fd_sc_hd__or2_4
Xcell27 net1 net2 net6 vss vss vdd vdd _07_ sky130_fd_sc_hd__o21ai_0
Xcell28 _04_ _05_ net6 vss vss vdd vdd _06_ sky130_fd_sc_hd__o21ai_0
Xcell29 _00_ _02_ _03_ net4 vss vss vdd vdd net10 sky130_fd_sc_hd__o22a_1
.ends refbuf_trimdec
