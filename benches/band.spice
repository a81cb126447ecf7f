* aac_osc band bench, the bank's capacitance and Q at every code

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* tank ends about the core's common mode, driven differentially
VCM cm 0 1.2
VP t1 cm DC 0 AC 0.5
VN cm t2 DC 0 AC 0.5
CW_T1 t1 0 1f
CW_T2 t2 0 1f

* code bits, bias bypass open as in regulation
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
VHOLD hold 0 0
Xband t1 t2 b0 b1 b2 b3 b4 hold vdd 0 aac_band

* admittance between the ends at 200 and 550 MHz for every code
.control
set num_threads=1
op
let supply = v(vdd)
set supply_v = "$&supply"
destroy all
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  echo band_code = $code
  let c = $code
  let level0 = $supply_v * (c - 2 * floor(c / 2))
  let level1 = $supply_v * (floor(c / 2) - 2 * floor(c / 4))
  let level2 = $supply_v * (floor(c / 4) - 2 * floor(c / 8))
  let level3 = $supply_v * (floor(c / 8) - 2 * floor(c / 16))
  let level4 = $supply_v * floor(c / 16)
  alter VB0 dc = $&level0
  alter VB1 dc = $&level1
  alter VB2 dc = $&level2
  alter VB3 dc = $&level3
  alter VB4 dc = $&level4
  ac lin 8 200meg 550meg
  let y = -i(vp)
  let c_ff = 1e15 * imag(y) / (2 * pi * frequency)
  let q = imag(y) / real(y)
  let band_c_low_ff = real(c_ff[0])
  let band_q_low = real(q[0])
  let band_c_high_ff = real(c_ff[7])
  let band_q_high = real(q[7])
  let band_low_hz = real(frequency[0])
  let band_high_hz = real(frequency[7])
  print band_c_low_ff band_q_low band_c_high_ff band_q_high band_low_hz band_high_hz
  destroy all
end
quit
.endc

.end
