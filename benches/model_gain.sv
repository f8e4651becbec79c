// refbuf_model open-loop gain

`timescale 1s / 1fs

module model_gain_bench;
    localparam real PI = 3.141592653589793;
    localparam real AMPLITUDE = 1e-3;  // sine in series with vsense (V)

    `include "model_pins.svh"

    int period;
    int periods;
    real settle;
    int start;
    int window;
    int half;
    int step;
    int index;
    real sine[];
    real cosine[];
    real out_re[2];
    real out_im[2];
    real sense_re[2];
    real sense_im[2];
    real gain;
    real phase_deg;

    initial begin
        // Read the sine period in model steps, the periods in each half window and the settling time
        if (!$value$plusargs("period=%d", period) || !$value$plusargs("periods=%d", periods)
                || !$value$plusargs("settle=%f", settle) || !$value$plusargs("vref=%f", vref)
                || period < 4 || periods < 1) begin
            $display("error: give +period=STEPS +periods=N +settle=SECONDS +vref=VOLTS");
            $finish;
        end
        $display("model_gain: %.6f MHz, %0d steps a period, settling for %.3g s",
                 1e-6 / (period * model.STEP), period, settle);

        pd = 1'b0;
        trim_sign = 1'b0;
        trim_mag = 5'd0;
        vsense = vref;
        for (half = 0; half < 2; half++) begin
            out_re[half] = 0.0;
            out_im[half] = 0.0;
            sense_re[half] = 0.0;
            sense_im[half] = 0.0;
        end

        // Tabulate one period of the sine
        sine = new[period];
        cosine = new[period];
        for (step = 0; step < period; step++) begin
            sine[step] = $sin(2.0 * PI * step / period);
            cosine[step] = $cos(2.0 * PI * step / period);
        end

        // Start the window on a whole period, and keep both halves whole
        start = ($rtoi(settle / model.STEP) / period + 1) * period;
        window = periods * period;

        // Sample halfway between model steps, so that no read meets the write of the same step
        #(model.STEP / 2);

        // The ratio of the two node voltages is the open-loop gain whatever closes the loop,
        // so the loop is closed in full with the sine in series, which settles far sooner
        // than a loop closed only at DC.
        for (step = 0; step < start + 2 * window; step++) begin
            index = step % period;
            if (step >= start) begin
                half = (step - start) / window;
                out_re[half] += vout * cosine[index];
                out_im[half] -= vout * sine[index];
                sense_re[half] += vsense * cosine[index];
                sense_im[half] -= vsense * sine[index];
            end
            vsense = vout + AMPLITUDE * sine[index];
            #(model.STEP);
        end

        // Report the loop gain, -vout/vsense, over each half
        for (half = 0; half < 2; half++) begin
            gain = $sqrt((out_re[half] ** 2 + out_im[half] ** 2)
                         / (sense_re[half] ** 2 + sense_im[half] ** 2));
            phase_deg = ($atan2(out_im[half], out_re[half])
                         - $atan2(sense_im[half], sense_re[half])) * 180.0 / PI + 180.0;
            phase_deg -= 360.0 * $floor((phase_deg + 180.0) / 360.0);
            $display("window %0d frequency_hz %.9e gain %.9e phase_deg %.6f", half + 1,
                     1.0 / (period * model.STEP), gain, phase_deg);
        end
        $finish;
    end
endmodule
