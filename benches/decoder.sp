refbuf trim decoder over every code
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {vdd}

* count trim[5:0] up from 000000 to 111111, one code each 5 ns
* Each source drives a kit inverter, so it is high while its bit is low.
.param dwell=5n edge=0.1n
Vbit0 bit0_n 0 pulse({vdd} 0 {dwell} {edge} {edge} {dwell-edge} {2*dwell})
Vbit1 bit1_n 0 pulse({vdd} 0 {2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
Vbit2 bit2_n 0 pulse({vdd} 0 {4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
Vbit3 bit3_n 0 pulse({vdd} 0 {8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
Vbit4 bit4_n 0 pulse({vdd} 0 {16*dwell} {edge} {edge} {16*dwell-edge} {32*dwell})
Vbit5 bit5_n 0 pulse({vdd} 0 {32*dwell} {edge} {edge} {32*dwell-edge} {64*dwell})
Xtrim0 bit0_n 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
Xtrim1 bit1_n 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
Xtrim2 bit2_n 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
Xtrim3 bit3_n 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
Xtrim4 bit4_n 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
Xtrim5 bit5_n 0 0 vdd vdd trim5 sky130_fd_sc_hd__inv_1

* load each output with the trim DAC's gates and wire, as in the SDC
Xdec vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1
+ trim_mag0 refbuf_trimdec
Csign trim_sign 0 20f
Cmag4 trim_mag4 0 20f
Cmag3 trim_mag3 0 20f
Cmag2 trim_mag2 0 20f
Cmag1 trim_mag1 0 20f
Cmag0 trim_mag0 0 20f

.control
save v(vdd) v(trim_sign) v(trim_mag4) v(trim_mag3) v(trim_mag2) v(trim_mag1) v(trim_mag0)
tran 0.05n 320n

* put the outputs on a 0.05 ns grid
* An index past the end of a vector only warns and returns the last value, so each reading's time
* is checked against its code before the reading is used.
linearize v(vdd) v(trim_sign) v(trim_mag4) v(trim_mag3) v(trim_mag2) v(trim_mag1) v(trim_mag0)

* read every code 4 ns after it is applied, the decoder's budget in the SDC
let code = 0
let mismatches = 0
let missing = 0
while code < 64
  let index = code*100 + 80
  let sign_bit = floor(code/32)
  let value = code - 64*sign_bit
  if abs(time[index] - (code + 0.8)*5n) > 1p
    echo decoder: code $&value not read
    let missing = missing + 1
  else
    let supply = v(vdd)[index]

    * work out the expected bits arithmetically, because a comparison in let is lost under $&
    let size = abs(value)
    let magnitude = (size + 31 - abs(size - 31))/2
    let want = vector(6)
    let want[0] = magnitude - 2*floor(magnitude/2)
    let want[1] = floor(magnitude/2) - 2*floor(magnitude/4)
    let want[2] = floor(magnitude/4) - 2*floor(magnitude/8)
    let want[3] = floor(magnitude/8) - 2*floor(magnitude/16)
    let want[4] = floor(magnitude/16)
    let want[5] = sign_bit

    * count every bit that is not within 10% of the supply from its expected rail
    let level = vector(6)
    let level[0] = v(trim_mag0)[index]/supply
    let level[1] = v(trim_mag1)[index]/supply
    let level[2] = v(trim_mag2)[index]/supply
    let level[3] = v(trim_mag3)[index]/supply
    let level[4] = v(trim_mag4)[index]/supply
    let level[5] = v(trim_sign)[index]/supply
    let wrong = 0
    let bit = 0
    while bit < 6
      if abs(level[bit] - want[bit]) > 0.1
        let wrong = wrong + 1
      end
      let bit = bit + 1
    end
    let mismatches = mismatches + wrong

    * list each failing code with what was read
    if wrong > 0
      let read_sign = floor(level[5] + 0.5)
      let read_magnitude = floor(level[0] + 0.5) + 2*floor(level[1] + 0.5) + 4*floor(level[2] + 0.5)
      let read_magnitude = read_magnitude + 8*floor(level[3] + 0.5) + 16*floor(level[4] + 0.5)
      echo decoder: code $&value read as sign $&read_sign magnitude $&read_magnitude against sign $&sign_bit magnitude $&magnitude
    end
  end
  let code = code + 1
end

* print the count only when every code was read
if missing > 0
  echo decoder: ERROR $&missing of 64 codes not read
else
  echo decoder: 64 codes read
  print mismatches
end
.endc
.end
