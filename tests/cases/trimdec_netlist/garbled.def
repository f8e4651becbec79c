# good.def cut off inside its nets
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN refbuf_trimdec ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
COMPONENTS 35 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 5520 5440 ) N ;
    - FILLER_0_31 sky130_fd_sc_hd__fill_4 + SOURCE DIST + PLACED ( 19780 5440 ) N ;
    - FILLER_0_58 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 32200 5440 ) N ;
    - FILLER_10_33 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 20700 32640 ) N ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 19320 5440 ) N ;
    - TAP_TAPCELL_ROW_0_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 33120 5440 ) N ;
    - _13_ sky130_fd_sc_hd__nor3_1 + PLACED ( 21160 19040 ) FS ;
    - _15_ sky130_fd_sc_hd__nand2_1 + PLACED ( 18400 19040 ) FS ;
    - _16_ sky130_fd_sc_hd__a21boi_0 + PLACED ( 19780 16320 ) N ;
    - _17_ sky130_fd_sc_hd__o22a_1 + PLACED ( 16100 16320 ) N ;
    - _18_ sky130_fd_sc_hd__or2_4 + PLACED ( 20240 27200 ) N ;
    - _19_ sky130_fd_sc_hd__nor2_1 + PLACED ( 22540 16320 ) N ;
    - _20_ sky130_fd_sc_hd__o21ai_0 + PLACED ( 23920 16320 ) N ;
    - _21_ sky130_fd_sc_hd__o21ai_0 + PLACED ( 23000 19040 ) FS ;
    - _22_ sky130_fd_sc_hd__nand2_1 + PLACED ( 24840 19040 ) FS ;
    - _23_ sky130_fd_sc_hd__o21ai_0 + PLACED ( 26220 19040 ) FS ;
    - _24_ sky130_fd_sc_hd__nor3_1 + PLACED ( 20700 13600 ) FS ;
    - _25_ sky130_fd_sc_hd__nand3_1 + PLACED ( 19780 24480 ) FS ;
    - _26_ sky130_fd_sc_hd__o221a_2 + PLACED ( 21620 24480 ) FS ;
    - _27_ sky130_fd_sc_hd__inv_1 + PLACED ( 19780 19040 ) FS ;
    - _28_ sky130_fd_sc_hd__a31o_2 + PLACED ( 19780 21760 ) N ;
    - _29_ sky130_fd_sc_hd__o311ai_2 + PLACED ( 19780 10880 ) N ;
    - _30_ sky130_fd_sc_hd__o21a_1 + PLACED ( 21160 8160 ) FS ;
    - input1 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 20240 29920 ) FS ;
    - input2 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 21620 29920 ) FS ;
    - input3 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 28060 16320 ) N ;
    - input4 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 16560 5440 ) N ;
    - input5 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 17940 5440 ) N ;
    - input6 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 31740 21760 ) N ;
    - output10 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 9660 16320 ) N ;
    - output11 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 21620 5440 ) N ;
    - output12 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 31280 24480 ) FS ;
    - output7 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 5520 21760 ) N ;
    - output8 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 21160 32640 ) N ;
    - output9 sky130_fd_sc_hd__buf_1 + SOURCE TIMING + PLACED ( 30360 19040 ) FS ;
END COMPONENTS
PINS 14 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND ;
    - trim[0] + NET trim[0] + DIRECTION INPUT + USE SIGNAL ;
    - trim[1] + NET trim[1] + DIRECTION INPUT + USE SIGNAL ;
    - trim[2] + NET trim[2] + DIRECTION INPUT + USE SIGNAL ;
    - trim[3] + NET trim[3] + DIRECTION INPUT + USE SIGNAL ;
    - trim[4] + NET trim[4] + DIRECTION INPUT + USE SIGNAL ;
    - trim[5] + NET trim[5] + DIRECTION INPUT + USE SIGNAL ;
    - trim_mag[0] + NET trim_mag[0] + DIRECTION OUTPUT + USE SIGNAL ;
    - trim_mag[1] + NET trim_mag[1] + DIRECTION OUTPUT + USE SIGNAL ;
    - trim_mag[2] + NET trim_mag[2] + DIRECTION OUTPUT + USE SIGNAL ;
    - trim_mag[3] + NET trim_mag[3] + DIRECTION OUTPUT + USE SIGNAL ;
    - trim_mag[4] + NET trim_mag[4] + DIRECTION OUTPUT + USE SIGNAL ;
    - trim_sign + NET trim_sign + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VPB ) ( * VPWR ) + USE POWER ;
    - VSS ( PIN VSS ) ( * VNB ) ( * VGND ) + USE GROUND ;
END SPECIALNETS
NETS 35 ;
    - _00_ ( _17_ A1 ) ( _16_ A2 ) ( _13_ Y ) + USE SIGNAL ;
    - _02_ ( _17_ A2 ) ( _15_ Y ) + USE SIGNAL ;
    - _03_ ( _17_ B1 ) ( _16_ Y ) + USE SIGNAL ;
    - _04_ ( _29_ A3 ) ( _26_ B1 ) ( _20_ A1 ) ( _18_ X ) + USE SIGNAL ;
    - _05_ ( _20_ A2 ) ( _19_ Y ) + USE SIGNAL ;
    - _06_ ( _23_ A2 ) ( _20_ Y ) + USE SIGNAL ;
    - _07_ ( _22_ B ) ( _21_ Y ) + USE SIGNAL ;
    - _08_ ( _23_ B1 ) ( _22_ Y ) + USE SIGNAL ;
    - _09_ ( _28_ A3 ) ( _26_ B2 ) ( _24_ Y ) + USE SIGNAL ;
    - _10_ ( _26_ C1 ) ( _25_ Y ) + USE SIGNAL ;
    - _11_ ( _28_ A2 ) ( _27_ Y ) + USE SIGNAL ;
    - _12_ ( _30_ B1 ) ( _29_ Y ) + USE SIGNAL ;
    - net1 ( input1 X ) ( _28_ B1 ) ( _25_ B ) ( _21_ A1 ) ( _18_ A ) ( _13_ B ) + USE SIGNAL ;
    - net10 ( output10 A ) ( _17_ X ) + USE SIGNAL ;
    - net11 ( output11 A ) ( _30_ X ) + USE SIGNAL ;
    - net2 ( input2 X ) ( _27_ A ) ( _26_ A2 ) ( _25_ C ) ( _21_ A2 ) ( _18_ B ) ( _13_ C ) + USE SIGNAL ;
    - net3 ( input3 X ) ( _29_ A2 ) ( _24_ B ) ( _23_ A1 ) ( _22_ A ) ( _13_ A ) + USE SIGNAL ;
    - net4 ( input4 X ) ( _29_ A1 ) ( _24_ A ) ( _19_ A ) ( _17_ B2 ) ( _15_ A ) + USE SIGNAL ;
    - net5 ( input5 X ) ( _30_ A2 ) ( _29_ B1 ) ( _24_ C ) ( _19_ B ) ( _16_ A1 ) + USE SIGNAL ;
    - net6 ( output12 A ) ( input6 X ) ( _15_ B ) ( _16_ B1_N ) ( _20_ B1 ) ( _21_ B1 ) ( _25_ A ) ( _26_ A1 ) ( _28_ A1 ) ( _29_ C1 ) ( _30_ A1 ) + USE SIGNAL ;
    - net7 ( output7 A ) ( _28_ X ) + USE SIGNAL ;
