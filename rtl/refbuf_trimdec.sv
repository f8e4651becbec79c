// Trim code decoder

module refbuf_trimdec (
    input  logic [5:0] trim,
    output logic       trim_sign,
    output logic [4:0] trim_mag
);

    logic [5:0] negated;

    // Negate, and read -32 as -31 because the DAC has five magnitude bits
    assign negated   = -trim;
    assign trim_sign = trim[5];
    assign trim_mag  = !trim[5]            ? trim[4:0] :
                       trim == 6'b100000   ? 5'd31     :
                                             negated[4:0];

endmodule
