// refbuf_model instance for the model benches

// parameter overrides of the model, given as -DMODEL_PARAMS=.GM1(4.1e-4),.TAU_WAKE(60e-9)
`ifndef MODEL_PARAMS
`define MODEL_PARAMS .STEP(5e-12)
`endif

    real vref;
    real vsense;
    real vout;
    logic pd;
    logic trim_sign;
    logic [4:0] trim_mag;

    refbuf_model #(`MODEL_PARAMS) model (.vref, .vsense, .vout, .pd, .trim_sign, .trim_mag);
