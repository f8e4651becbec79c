rampbuf ramp tracking and reset
.include spice/rampbuf_amp.spice
.include spice/rampbuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* ramp 1.0 V to 0.8 V over ramp_us from 1 us, 2 ns reset edge, held 1.5 us
Vramp vsrc 0 pwl(0 1.0 1u 1.0 {1u + ramp_us*1u} 0.8 {1.002u + ramp_us*1u} 1.0 {2.502u + ramp_us*1u} 1.0)
Rramp vsrc vramp 5k

* code 0 and pd low through kit inverters
Vhigh high 0 {vdd}
Xpd high 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xtrim5 high 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1
Xtrim4 high 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
Xtrim3 high 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
Xtrim2 high 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
Xtrim1 high 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
Xtrim0 high 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1

* unity gain, sensed at the line
Xmacro vdd 0 ibias vramp vout vout pd trim5 trim4 trim3 trim2 trim1 trim0 rampbuf
Cline vout 0 10p

* ramp length for the measures
.csparam ramp_time = {ramp_us*1u}

* tolerances and step for a figure of tens of microvolts
* At tt a tenfold tighter reltol, or a quarter of the step, moves the tracking figure by less than
* 0.01 uV and the settling time by less than 0.05 ns.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
save v(vout) v(vsrc)
let ramp_start = 1u
let ramp_end = ramp_start + ramp_time
let hold_end = ramp_end + 1.5u
let stop = hold_end + 10n
tran 1n $&stop 0 1n

* error against the source, from 200 ns into the ramp to its end
let track_from = ramp_start + 200n
let track_error = v(vout) - v(vsrc)
meas tran error_max max track_error from=$&track_from to=$&ramp_end
meas tran error_min min track_error from=$&track_from to=$&ramp_end
meas tran error_mean avg track_error from=$&track_from to=$&ramp_end
let track_error_uv = (error_max - error_min)*1e6
let lag_mv = error_mean*1e3
print track_error_uv lag_mv

* settle from the reset edge into 0.2 mV of the line held at 1.0 V before the ramp
* The last crossing counts only if the line is inside the band at the end of the hold, so a line
* that never returns prints no figure.
meas tran held_line avg v(vout) from=0.5u to=$&ramp_start
let reset_error = abs(v(vout) - held_line)
meas tran reset_last when reset_error=0.2m cross=last from=$&ramp_end to=$&hold_end
meas tran reset_final find reset_error at=$&hold_end
let reset_settle_ns = (reset_last - ramp_end)*1e9
if reset_final < 0.2m
  print reset_settle_ns
else
  echo ramp_track: ERROR line outside 0.2 mV of its held level at the end of the hold
end
.endc
.end
