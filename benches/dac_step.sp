Horvik trim DAC steps over the 64 codes, bias and DAC alone
* ------------------------------------------------------------------------------
* dac_step.sp : largest and smallest DAC step, REFP - REFN
* ------------------------------------------------------------------------------

.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0
.csparam vdd_level = {vdd}

* supply and controls, HALF low
VSUPPLY VDD   0 {vdd}
VHALF   HALF  0 0
VCODE5  CODE5 0 {vdd*c5}
VCODE4  CODE4 0 {vdd*c4}
VCODE3  CODE3 0 {vdd*c3}
VCODE2  CODE2 0 {vdd*c2}
VCODE1  CODE1 0 {vdd*c1}
VCODE0  CODE0 0 {vdd*c0}

* detector common mode through 20 kOhm
VVCM VCMS 0 0.6
RVCM VCMS VCM 20k

XBIAS VBN VDD 0 horvik_bias
XDAC  CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VBN VCM REFP REFN VDD 0 horvik_trim_dac

.save v(refp) v(refn)

.control

* ------------------------------------------------------------------------------
* REFP - REFN over the 64 codes
* ------------------------------------------------------------------------------

* The sources are altered in place, because a reset re-reads the whole netlist.
let dv = vector(64) * 0 + 1e30
let level = 0
let code = 0
while code < 64
  let bit5 = floor(code / 32)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  let level = bit5 * vdd_level
  alter vcode5 dc = $&level
  let level = bit4 * vdd_level
  alter vcode4 dc = $&level
  let level = bit3 * vdd_level
  alter vcode3 dc = $&level
  let level = bit2 * vdd_level
  alter vcode2 dc = $&level
  let level = bit1 * vdd_level
  alter vcode1 dc = $&level
  let level = bit0 * vdd_level
  alter vcode0 dc = $&level
  op
  let dv[code] = v(refp) - v(refn)
  destroy
  let code = code + 1
end

* an operating point that fails leaves its entry at the mark
let unsolved = 0
let code = 0
while code < 64
  if dv[code] > 1e29
    let unsolved = unsolved + 1
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Figures, with G = 1
* ------------------------------------------------------------------------------

let largest = 0
let smallest = 1
let code = 0
while code < 63
  let step = dv[code + 1] - dv[code]
  if step > largest
    let largest = step
  end
  if step < smallest
    let smallest = step
  end
  let code = code + 1
end
let dac_lsb_mv = largest * 1000
let dac_step_min_mv = smallest * 1000
let dac_step_mean_mv = (dv[63] - dv[0]) / 63 * 1000
let dac_step_mid_mv = (dv[32] - dv[31]) * 1000
if unsolved > 0
  echo "dac_lsb_mv = failed"
  echo "dac_step_min_mv = failed"
  echo "dac_step_mean_mv = failed"
  echo "dac_step_mid_mv = failed"
else
  echo "dac_lsb_mv = $&dac_lsb_mv"
  echo "dac_step_min_mv = $&dac_step_min_mv"
  echo "dac_step_mean_mv = $&dac_step_mean_mv"
  echo "dac_step_mid_mv = $&dac_step_mid_mv"
end
.endc

.end
