// refbuf_model offset against trim code

`timescale 1s / 1fs

module model_trim_bench;
    `include "model_pins.svh"

    // unity gain, sensed at the output
    always @(vout) vsense = vout;

    int code;
    int quarters;
    real settle;
    real dwell;
    real tolerance_mv;
    real reference_step;
    real early;
    real drift_mv;

    initial begin
        // Read the start-up time, the least time at each code, the settling tolerance, the
        // reference and its step
        if (!$value$plusargs("settle=%f", settle) || !$value$plusargs("dwell=%f", dwell)
                || !$value$plusargs("tolerance_mv=%f", tolerance_mv)
                || !$value$plusargs("vref=%f", vref) || !$value$plusargs("step=%f", reference_step)
                || dwell <= 0.0 || reference_step == 0.0) begin
            $display("error: give +settle=SECONDS +dwell=SECONDS +tolerance_mv=MV +vref=VOLTS +step=VOLTS");
            $finish;
        end
        $display("model_trim: codes -31 to 31, %.3g s or more each", dwell);

        vsense = vref;
        pd = 1'b0;
        trim_sign = 1'b1;
        trim_mag = 5'd31;
        #(settle);

        // Step through every code
        for (code = -31; code <= 31; code++) begin
            trim_sign = code < 0;
            trim_mag = code < 0 ? -code : code;
            hold();
            $display("code %0d offset_mv %.9f drift_mv %.3e", code, (vout - vref) * 1e3, drift_mv);
        end

        // Step the reference at code 0, so that the offset's change gives the DC loop gain
        trim_sign = 1'b0;
        trim_mag = 5'd0;
        vref = vref + reference_step;
        hold();
        $display("step_v %.6f offset_mv %.9f drift_mv %.3e", reference_step, (vout - vref) * 1e3,
                 drift_mv);
        $finish;
    end

    // Hold the inputs until the output moves by less than the tolerance in a quarter of the
    // dwell. A large step between codes takes longer.
    task automatic hold;
        #(dwell * 0.75);
        quarters = 0;
        do begin
            early = vout - vref;
            #(dwell * 0.25);
            drift_mv = (vout - vref - early) * 1e3;
            quarters++;
        end while ((drift_mv > tolerance_mv || drift_mv < -tolerance_mv) && quarters < 40);
    endtask
endmodule
