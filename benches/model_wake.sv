// refbuf_model wake from power-down

`timescale 1s / 1fs

module model_wake_bench;
    `include "model_pins.svh"

    // unity gain, sensed at the output
    always @(vout) vsense = vout;

    real release_time;
    real final_time;
    real band;
    real line[$];
    real final_value;
    real last_out;
    int  index;

    initial begin
        // Read the release time, the time of the final value, the band and the reference
        if (!$value$plusargs("release=%f", release_time) || !$value$plusargs("final=%f", final_time)
                || !$value$plusargs("band=%f", band) || !$value$plusargs("vref=%f", vref)
                || final_time <= release_time || band <= 0.0) begin
            $display("error: give +release=SECONDS +final=SECONDS +band=VOLTS +vref=VOLTS");
            $finish;
        end

        // Powered down with the line at the model's start voltage, then released
        vsense = vref;
        pd = 1'b1;
        trim_sign = 1'b0;
        trim_mag = 5'd0;
        #(release_time);
        pd = 1'b0;

        // Sample the line every nanosecond up to the final time
        while ($realtime < final_time) begin
            #1e-9;
            line.push_back(vout);
        end
        final_value = vout;

        // Take the last sample outside the band
        last_out = 0.0;
        for (index = 0; index < line.size(); index++) begin
            if (line[index] - final_value > band || final_value - line[index] > band) begin
                last_out = (index + 1) * 1e-9;
            end
        end
        $display("wake_ns %.3f final_v %.6f", last_out * 1e9, final_value);
        $finish;
    end
endmodule
