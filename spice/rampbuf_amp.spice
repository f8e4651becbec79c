* rampbuf analog macro

.subckt rampbuf_amp vdd vss ibias vramp vsense vout pd trim_sign trim_mag4 trim_mag3 trim_mag2
+ trim_mag1 trim_mag0
xbias vdd vss ibias pd pdb nbias ncas refbuf_bias
xstage1 vdd vss vsense vramp mir out1 nbias refbuf_stage1
xcomp vdd vss out1 nz nbias pdb refbuf_comp
xstage2 vdd vss out1 vout nz nbias ncas pdb rampbuf_stage2
xtrim vdd vss nbias trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 mir out1
+ refbuf_trimdac
.ends rampbuf_amp
