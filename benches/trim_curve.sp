refbuf offset against trim code
.include spice/refbuf_amp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/fixture/supply.spice

* reference through its source impedance
Vref vsrc 0 0.9
Rref vsrc vref 5k

.include benches/fixture/code.spice

* unity gain, sensed at the line
Xamp vdd 0 ibias vref vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ refbuf_amp
Cline vout 0 2p

.options reltol=1e-6 vntol=1e-9

* every code from -31 to 31, one line each in the log
.control
let code = -31
let min_step_mv = 1e3
while code < 32
  let magnitude = abs(code)
  let negative = floor((magnitude - code)/(2*magnitude + 1) + 0.5)
  let bit4 = floor(magnitude/16)
  let bit3 = floor(magnitude/8) - 2*floor(magnitude/16)
  let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let bit0 = magnitude - 2*floor(magnitude/2)
  alterparam sign_bit=$&negative
  alterparam mag4=$&bit4
  alterparam mag3=$&bit3
  alterparam mag2=$&bit2
  alterparam mag1=$&bit1
  alterparam mag0=$&bit0
  reset
  op
  let offset = (v(vout) - v(vsrc))*1e3
  echo trim_point $&code $&offset
  set reading = "$&offset"
  setplot const

  * smallest step between neighbouring codes
  let now = $reading
  if code > -31
    let step = now - previous
    if step < min_step_mv
      let min_step_mv = step
    end
  else
    let first = now
  end
  let previous = now
  let code = code + 1
end
let lsb_mv = (previous - first)/62
print lsb_mv min_step_mv
.endc
.end
