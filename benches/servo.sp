refbuf replica servo step response
.include spice/refbuf_comp.spice

* nbias from one diode at the nbias density, the bench current stepped by 10%
Vdd vdd 0 {vdd}
Ibias vdd nbias pwl(0 10u 2u 10u 2.001u 11u)
Rbias nbias 0 10meg
XMB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* out1 held at its tt operating point, pd low
* The servo loop does not pass through out1, which only sets Mz's source, and nz follows out1
* through Mz.
Vout1 out1 0 {vdd - 0.65}
Xcomp vdd 0 out1 nz nbias vdd refbuf_comp

.options reltol=1e-5 vntol=1e-8

.control
save v(xcomp.vrg)
tran 0.2n 4u 0 0.2n

* a current step lowers vrg, so overshoot is an excursion below its final value
meas tran vrg_before find v(xcomp.vrg) at=1.99u
meas tran vrg_after find v(xcomp.vrg) at=3.99u
meas tran vrg_low min v(xcomp.vrg) from=2u to=3.99u
let step_mv = (vrg_before - vrg_after)*1e3
let overshoot_pct = (vrg_after - vrg_low)/(vrg_before - vrg_after)*100
print step_mv overshoot_pct
.endc
.end
