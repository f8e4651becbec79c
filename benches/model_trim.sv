// refbuf_model offset against trim code

`timescale 1s / 1fs

// parameter overrides of the model, given as -DMODEL_PARAMS=.VOS(-0.15e-3),.TRIM_RAISE(0.68e-3)
`ifndef MODEL_PARAMS
`define MODEL_PARAMS .STEP(5e-12)
`endif

module model_trim_bench;
    real vref;
    real vsense;
    real vout;
    logic pd;
    logic trim_sign;
    logic [4:0] trim_mag;

    refbuf_model #(`MODEL_PARAMS) model (.vref, .vsense, .vout, .pd, .trim_sign, .trim_mag);

    // unity gain, sensed at the output
    always @(vout) vsense = vout;

    int code;
    real settle;
    real dwell;
    real early;

    initial begin
        // Read the start-up time, the time at each code and the reference
        if (!$value$plusargs("settle=%f", settle) || !$value$plusargs("dwell=%f", dwell)
                || !$value$plusargs("vref=%f", vref) || dwell <= 0.0) begin
            $display("error: give +settle=SECONDS +dwell=SECONDS +vref=VOLTS");
            $finish;
        end
        $display("model_trim: codes -31 to 31, %.3g s each", dwell);

        vsense = vref;
        pd = 1'b0;
        trim_sign = 1'b1;
        trim_mag = 5'd31;
        #(settle);

        // Step through every code, and read the offset late in the dwell and at its end
        for (code = -31; code <= 31; code++) begin
            trim_sign = code < 0;
            trim_mag = code < 0 ? -code : code;
            #(dwell * 0.75);
            early = vout - vref;
            #(dwell * 0.25);
            $display("code %0d offset_mv %.9f drift_mv %.3e", code, (vout - vref) * 1e3,
                     (vout - vref - early) * 1e3);
        end
        $finish;
    end
endmodule
