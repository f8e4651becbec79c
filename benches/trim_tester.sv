// Tester reading of the model

`timescale 1s / 1fs

module trim_tester;

    // wake over about 15 bias time constants, then settle per code to well under the meter's 10 uV
    localparam real WAKE = 3e-6;
    localparam real SETTLE = 500e-9;
    localparam real VREF = 0.9;

    real         vref;
    real         vout;
    logic        pd;
    logic        trim_sign;
    logic  [4:0] trim_mag;
    integer      code;
    integer      count;
    reg [8*80:1] text;

    // unity gain, sensed at the line
    refbuf_model amp (
        .vref      (vref),
        .vsense    (vout),
        .vout      (vout),
        .pd        (pd),
        .trim_sign (trim_sign),
        .trim_mag  (trim_mag)
    );

    // parameters of this part, written by the yield script
    `include "trim_tester_params.svh"

    initial begin
        vref = VREF;
        pd = 1'b0;
        trim_sign = 1'b0;
        trim_mag = 5'd0;
        #(WAKE);

        // read one code a line from stdin until it closes
        forever begin
            count = $fgets(text, 32'h8000_0000);
            if (count == 0) $finish;
            if ($sscanf(text, "%d", code) != 1 || code < -31 || code > 31) begin
                $display("error: bad code line %0s", text);
                $finish;
            end
            trim_sign = code < 0;
            trim_mag = (code < 0) ? -code : code;
            #(SETTLE);

            // print as the meter does, to 10 uV
            $display("meter code=%0d vdiff=%.5f", code, vout - vref);
            $fflush();
        end
    end

endmodule
