// Hand-written trim decoder in kit cells

module refbuf_trimdec (trim_sign,
    trim,
    trim_mag);
 output trim_sign;
 input [5:0] trim;
 output [4:0] trim_mag;

 wire low2;
 wire low3;
 wire low4;
 wire low5_n;
 wire flip1;
 wire flip2;
 wire flip3;
 wire flip4;
 wire negated1;
 wire negated2;
 wire negated3;
 wire negated4;
 wire minus32;

 // physical cells as a flow may list them
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_2 ();

 // a bit flips when the code is negative and a lower bit is set
 sky130_fd_sc_hd__or2_1 or_low2 (.A(trim[0]), .B(trim[1]), .X(low2));
 sky130_fd_sc_hd__or2_1 or_low3 (.A(low2), .B(trim[2]), .X(low3));
 sky130_fd_sc_hd__or2_1 or_low4 (.A(low3), .B(trim[3]), .X(low4));
 sky130_fd_sc_hd__and2_1 and_flip1 (.A(trim[5]), .B(trim[0]), .X(flip1));
 sky130_fd_sc_hd__and2_1 and_flip2 (.A(trim[5]), .B(low2), .X(flip2));
 sky130_fd_sc_hd__and2_1 and_flip3 (.A(trim[5]), .B(low3), .X(flip3));
 sky130_fd_sc_hd__and2_1 and_flip4 (.A(trim[5]), .B(low4), .X(flip4));
 sky130_fd_sc_hd__xor2_1 xor_bit1 (.A(trim[1]), .B(flip1), .X(negated1));
 sky130_fd_sc_hd__xor2_1 xor_bit2 (.A(trim[2]), .B(flip2), .X(negated2));
 sky130_fd_sc_hd__xor2_1 xor_bit3 (.A(trim[3]), .B(flip3), .X(negated3));
 sky130_fd_sc_hd__xor2_1 xor_bit4 (.A(trim[4]), .B(flip4), .X(negated4));

 // -32 sets every magnitude bit
 sky130_fd_sc_hd__nor2_1 nor_low5 (.A(low4), .B(trim[4]), .Y(low5_n));
 sky130_fd_sc_hd__and2_1 and_minus32 (.A(trim[5]), .B(low5_n), .X(minus32));
 sky130_fd_sc_hd__or2_1 or_mag0 (.A(trim[0]), .B(minus32), .X(trim_mag[0]));
 sky130_fd_sc_hd__or2_1 or_mag1 (.A(negated1), .B(minus32), .X(trim_mag[1]));
 sky130_fd_sc_hd__or2_1 or_mag2 (.A(negated2), .B(minus32), .X(trim_mag[2]));
 sky130_fd_sc_hd__or2_1 or_mag3 (.A(negated3), .B(minus32), .X(trim_mag[3]));
 sky130_fd_sc_hd__or2_1 or_mag4 (.A(negated4), .B(minus32), .X(trim_mag[4]));
 sky130_fd_sc_hd__buf_1 buf_sign (.A(trim[5]), .X(trim_sign));
endmodule
