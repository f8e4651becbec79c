// refbuf_amp real-number model

`timescale 1s / 1fs

module refbuf_model #(
    // first stage
    parameter real GM1   = 0.41e-3,   // pair transconductance (S)
    parameter real GO1   = 0.10e-6,   // conductance at out1 (S)
    parameter real C1    = 0.75e-12,  // capacitance at out1 (F)
    parameter real FM    = 250e6,     // mirror pole; its zero sits at 2 FM (Hz)
    parameter real FP    = 200e6,     // excess pole of the pair, which lags more than the doublet alone (Hz)
    parameter real ITAIL = 40e-6,     // tail current, the largest out1 current (A)

    // second stage
    parameter real GM6   = 1.0e-3,    // M6 transconductance (S)
    parameter real GO2   = 20e-6,     // conductance at vout (S)
    parameter real C2    = 2.1e-12,   // capacitance at vout, line included (F)
    parameter real ISINK = 150e-6,    // M7 current, the largest pull-down (A)

    // Miller branch
    parameter real CC    = 3.6e-12,   // Miller capacitor (F)
    parameter real RZ    = 1.8e3,     // triode nulling resistance (ohm)

    // operating point and swing
    parameter real V1Q   = 1.16,      // out1 where vout sits at VOQ (V)
    parameter real VOQ   = 0.9,       // vout at zero input (V)
    parameter real VDD   = 1.8,
    parameter real VOUT_MIN = 0.15,
    parameter real VOUT_MAX = 1.55,

    // offset against code, read at the input, vout - vref
    parameter real VOS        = 0.0,      // untrimmed offset (V)
    parameter real TRIM_RAISE = 0.68e-3,  // one unit at a positive code (V)
    parameter real TRIM_LOWER = 0.68e-3,  // one unit at a negative code (V)
    parameter real WEIGHT0 = 1.0,         // bit weights in units
    parameter real WEIGHT1 = 2.0,
    parameter real WEIGHT2 = 4.0,
    parameter real WEIGHT3 = 8.0,
    parameter real WEIGHT4 = 16.0,

    // power-down
    parameter real TAU_WAKE = 60e-9,  // bias rise after pd falls (s)
    parameter real VSTART   = 0.9,    // line at time zero (V)

    parameter real STEP = 5e-12       // fixed time step (s)
) (
    input  real        vref,
    input  real        vsense,
    output real        vout,
    input  logic       pd,
    input  logic       trim_sign,
    input  logic [4:0] trim_mag
);

    localparam real PI = 3.141592653589793;

    real v1;       // out1 less V1Q
    real v2;       // vout less VOQ
    real vc;       // voltage across CC
    real vp;       // input seen through the pair's excess pole
    real im;       // mirrored half of the pair current
    real bias;     // bias level, 0 in power-down and 1 when awake
    real units;
    real offset;
    real vd;
    real i1;
    real i6;
    real ic;
    real dv1;
    real dv2;
    logic unknown;

    initial begin
        v1   = VDD - V1Q;
        v2   = VSTART - VOQ;
        vc   = v1 - v2;
        vp   = 0.0;
        im   = 0.0;
        bias = 0.0;
        vout = VSTART;
    end

    // offset against code: sign chooses the unit, magnitude counts weighted units
    // Continuous assignments read pins held from time 0, which an always @* never saw change.
    // Icarus 13 reads $isunknown as true on some known vectors (5'd16), so test the reduction
    assign unknown = (^{pd, trim_sign, trim_mag} === 1'bx);
    assign units = WEIGHT0 * trim_mag[0] + WEIGHT1 * trim_mag[1] + WEIGHT2 * trim_mag[2]
                 + WEIGHT3 * trim_mag[3] + WEIGHT4 * trim_mag[4];
    assign offset = VOS + (trim_sign ? -TRIM_LOWER * units : TRIM_RAISE * units);

    // one Euler step of the node equations
    task automatic step_states;
        // bias rises with TAU_WAKE after pd falls
        if (pd) begin
            bias = 0.0;
            v1   = VDD - V1Q;
            im   = 0.0;
        end else begin
            bias = bias + (1.0 - bias) * STEP / TAU_WAKE;
        end

        // first stage: input through the excess pole, then the direct half now and the
        // mirrored half through the mirror pole
        vp = vp + (vd - vp) * 2.0 * PI * FP * STEP;
        im = im + (bias * GM1 / 2.0 * vp - im) * 2.0 * PI * FM * STEP;
        i1 = bias * GM1 / 2.0 * vp + im;
        if (i1 > bias * ITAIL) i1 = bias * ITAIL;
        if (i1 < -bias * ITAIL) i1 = -bias * ITAIL;

        // second stage pulls down at most the sink current
        i6 = -bias * GM6 * v1;
        if (i6 < -bias * ISINK) i6 = -bias * ISINK;

        // Miller branch from out1 to vout, cut in power-down because Mz's gate is at vdd
        ic = pd ? 0.0 : (v1 - v2 - vc) / RZ;

        // node equations, out1 then vout; in power-down the model holds the line,
        // which the transistors do not
        dv1 = (-i1 - GO1 * v1 - ic) / C1 * STEP;
        dv2 = (i6 - bias * GO2 * v2 + ic) / C2 * STEP;
        vc  = vc + ic / CC * STEP;
        v1  = v1 + dv1;
        v2  = v2 + dv2;

        // out1 and vout stay within their swing
        if (v1 > VDD - V1Q) v1 = VDD - V1Q;
        if (v1 < -V1Q) v1 = -V1Q;
        if (v2 > VOUT_MAX - VOQ) v2 = VOUT_MAX - VOQ;
        if (v2 < VOUT_MIN - VOQ) v2 = VOUT_MIN - VOQ;
    endtask

    always begin
        #(STEP);

        if (unknown) begin
            // hold every state and show the unknown input on vout
            vout = $bitstoreal(64'h7FF8_0000_0000_0000);
        end else begin
            vd = vref - vsense + offset;

            // A step whose input is not a number updates no state, so a unity-gain
            // loop recovers one step after its own unknown output.
            if (vd == vd) begin
                step_states();
            end
            vout = VOQ + v2;
        end
    end

endmodule
