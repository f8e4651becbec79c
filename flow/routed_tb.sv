// Routed decoder against its RTL

`timescale 1ns / 1ps

module routed_tb;

    logic [5:0] trim;
    logic [5:0] rtl_out;
    logic [5:0] routed_out;

    integer mismatches;
    integer codes;
    integer wrong;

    refbuf_trimdec rtl (
        .trim      (trim),
        .trim_sign (rtl_out[5]),
        .trim_mag  (rtl_out[4:0])
    );

    refbuf_trimdec_routed routed (
        .trim      (trim),
        .trim_sign (routed_out[5]),
        .trim_mag  (routed_out[4:0])
    );

    // compare every output bit at every code, an unknown routed bit counted as wrong
    initial begin
        mismatches = 0;
        codes = 0;
        for (int code = -32; code < 32; code++) begin
            trim = code[5:0];
            #1;
            wrong = 0;
            for (int bit_index = 0; bit_index < 6; bit_index++) begin
                if (routed_out[bit_index] !== rtl_out[bit_index]) wrong++;
            end
            if (wrong > 0) begin
                $display("code %0d: routed sign %b magnitude %b, RTL sign %b magnitude %b",
                         code, routed_out[5], routed_out[4:0], rtl_out[5], rtl_out[4:0]);
            end
            mismatches += wrong;
            codes++;
        end
        $display("codes compared: %0d", codes);
        $display("routed_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
