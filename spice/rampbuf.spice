* rampbuf macro

.subckt rampbuf vdd vss ibias vramp vsense vout pd trim5 trim4 trim3 trim2 trim1 trim0
xdec vdd vss trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_mag4 trim_mag3 trim_mag2
+ trim_mag1 trim_mag0 refbuf_trimdec
xamp vdd vss ibias vramp vsense vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1
+ trim_mag0 rampbuf_amp
.ends rampbuf
