// Trim decoder and model testbench

`timescale 1s / 1fs

module logic_tb;

    // settle time per code, about three times the model's 0.1% settling
    localparam real SETTLE = 300e-9;
    localparam real VREF = 0.9;

    logic [5:0] trim;
    logic       pd;
    logic       trim_sign;
    logic [4:0] trim_mag;
    real        vref;
    real        vout;

    integer failures;
    integer unknown_outputs;
    integer code;
    integer expected;
    real    line[-32:31];
    real    shift;
    real    step;

    refbuf_trimdec decoder (
        .trim      (trim),
        .trim_sign (trim_sign),
        .trim_mag  (trim_mag)
    );

    // unity gain, sensed at the line
    refbuf_model #(.STEP(20e-12)) amp (
        .vref      (vref),
        .vsense    (vout),
        .vout      (vout),
        .pd        (pd),
        .trim_sign (trim_sign),
        .trim_mag  (trim_mag)
    );

    // count unknown or floating outputs after the inputs settle
    task automatic count_unknowns(input integer code);
        integer bits;
        bits = 0;
        for (int i = 0; i < 5; i++) begin
            if (trim_mag[i] !== 1'b0 && trim_mag[i] !== 1'b1) bits++;
        end
        if (trim_sign !== 1'b0 && trim_sign !== 1'b1) bits++;
        if (vout != vout) bits++;
        if (bits > 0) $display("code %0d: %0d unknown outputs", code, bits);
        unknown_outputs += bits;
    endtask

    // power up with unknown or floating inputs, then drive every code
    task automatic power_up(input logic start);
        trim = {6{start}};
        pd   = start;
        #(SETTLE);
        pd = 1'b0;
        for (code = -32; code < 32; code++) begin
            trim = code[5:0];
            #(SETTLE);
            count_unknowns(code);
        end
    endtask

    initial begin
        failures = 0;
        unknown_outputs = 0;
        vref = VREF;

        $display("power-up from unknown inputs");
        power_up(1'bx);
        $display("power-up from floating inputs");
        power_up(1'bz);

        // every code: decoder outputs, then the line
        $display("checking all 64 codes");
        for (code = -32; code < 32; code++) begin
            trim = code[5:0];
            #(SETTLE);
            expected = (code == -32) ? -31 : code;
            if (trim_sign !== (expected < 0)) begin
                $display("code %0d: trim_sign %b", code, trim_sign);
                failures++;
            end
            if (trim_mag !== ((expected < 0) ? -expected : expected)) begin
                $display("code %0d: trim_mag %0d, expected %0d", code, trim_mag,
                         (expected < 0) ? -expected : expected);
                failures++;
            end
            line[code] = vout;
        end

        // a positive code raises vout, by about its size in steps
        step = (line[31] - line[-31]) / 62.0;
        for (code = -32; code < 32; code++) begin
            expected = (code == -32) ? -31 : code;
            shift = line[code] - line[0];
            if (shift != shift) begin
                $display("code %0d: line is not a number", code);
                failures++;
            end
            if (expected != 0 && shift * expected <= 0.0) begin
                $display("code %0d: line moves %.3f mV, the wrong way", code, shift * 1e3);
                failures++;
            end
            if ((shift / step - expected) > 0.5 || (shift / step - expected) < -0.5) begin
                $display("code %0d: line moves %.2f steps, expected %0d", code, shift / step,
                         expected);
                failures++;
            end
        end
        if (step * 1e3 < 0.3 || step * 1e3 > 1.5) begin
            $display("step %.3f mV is outside 0.3 to 1.5 mV", step * 1e3);
            failures++;
        end

        $display("step_mv = %.4f", step * 1e3);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
