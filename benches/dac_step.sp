Horvik DAC steps over the 64 trim codes and the 64 threshold codes, bias and DAC alone
* ------------------------------------------------------------------------------
* dac_step.sp : trim and threshold transfers, REFP - REFN
* ------------------------------------------------------------------------------

.include ../spice/horvik_dac.spice

.csparam vdd_level = {vdd}

* The threshold range is input referred with G = 0.89, below the lowest
* reference-to-input gain that the trim bench measured with both arrays in place
* (0.912, 0.891 and 0.915 at tt, slow and fast). The steps take G as 1, which
* lies above it at every corner.
.param gain=0.89
.csparam gain_low = {gain}

* supply and controls, HALF and CAL low
VSUPPLY VDD   0 {vdd}
VHALF   HALF  0 0
VCAL    CAL   0 0

* Each code is the binary value of a swept source, so that a DC sweep takes
* every code from the solution of the one before. An operating point of its own
* for each code took about 1.2 s with gmin stepping every time. SCODE runs the
* trim code 0 to 63 and STHR the threshold, THR = STHR - 32.
VSCODE SCODE 0 32
VSTHR  STHR  0 32
BCODE5 CODE5 0 V = {vdd} * (floor(v(scode) / 32 + 1m) - 2 * floor(v(scode) / 64 + 1m))
BCODE4 CODE4 0 V = {vdd} * (floor(v(scode) / 16 + 1m) - 2 * floor(v(scode) / 32 + 1m))
BCODE3 CODE3 0 V = {vdd} * (floor(v(scode) / 8 + 1m) - 2 * floor(v(scode) / 16 + 1m))
BCODE2 CODE2 0 V = {vdd} * (floor(v(scode) / 4 + 1m) - 2 * floor(v(scode) / 8 + 1m))
BCODE1 CODE1 0 V = {vdd} * (floor(v(scode) / 2 + 1m) - 2 * floor(v(scode) / 4 + 1m))
BCODE0 CODE0 0 V = {vdd} * (floor(v(scode) + 1m) - 2 * floor(v(scode) / 2 + 1m))

* two's complement of STHR - 32 is the offset binary of STHR with the sign inverted
BTHR5  THR5  0 V = {vdd} * (1 - floor(v(sthr) / 32 + 1m) + 2 * floor(v(sthr) / 64 + 1m))
BTHR4  THR4  0 V = {vdd} * (floor(v(sthr) / 16 + 1m) - 2 * floor(v(sthr) / 32 + 1m))
BTHR3  THR3  0 V = {vdd} * (floor(v(sthr) / 8 + 1m) - 2 * floor(v(sthr) / 16 + 1m))
BTHR2  THR2  0 V = {vdd} * (floor(v(sthr) / 4 + 1m) - 2 * floor(v(sthr) / 8 + 1m))
BTHR1  THR1  0 V = {vdd} * (floor(v(sthr) / 2 + 1m) - 2 * floor(v(sthr) / 4 + 1m))
BTHR0  THR0  0 V = {vdd} * (floor(v(sthr) + 1m) - 2 * floor(v(sthr) / 2 + 1m))

* detector common mode through 20 kOhm
VVCM VCMS 0 0.6
RVCM VCMS VCM 20k

XBIAS VBN VDD 0 horvik_bias
XDAC  CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF THR5 THR4 THR3 THR2 THR1 THR0 CAL
+ VBN VCM REFP REFN VDD 0 horvik_dac

.save v(refp) v(refn)

.control

* ------------------------------------------------------------------------------
* REFP - REFN over the 64 trim codes with THR 0, then over the 64 thresholds
* ------------------------------------------------------------------------------

* A sweep that stops short leaves its entries at the mark.
let dv = vector(64) * 0 + 1e30
let dt = vector(64) * 0 + 1e30

dc vscode 0 63 1
let points = length(v(refp))
if points = 64
  let dv = v(refp) - v(refn)
end
destroy

dc vsthr 0 63 1
let points = length(v(refp))
if points = 64
  let dt = v(refp) - v(refn)
end
destroy

* CAL high with THR at +31 and at -32, where the array must sit at mid scale
let forced = vector(2) * 0 + 1e30
alter vcal dc = $&vdd_level
dc vsthr 0 63 63
let points = length(v(refp))
if points = 2
  let forced = v(refp) - v(refn)
end
destroy

let unsolved = 0
let index = 0
while index < 64
  if dv[index] > 1e29
    let unsolved = unsolved + 1
  end
  if dt[index] > 1e29
    let unsolved = unsolved + 1
  end
  let index = index + 1
end
if forced[0] > 1e29
  let unsolved = unsolved + 1
end
if forced[1] > 1e29
  let unsolved = unsolved + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* steps with G = 1
let largest = 0
let smallest = 1
let thr_largest = 0
let thr_smallest = 1
let index = 0
while index < 63
  let step = dv[index + 1] - dv[index]
  if step > largest
    let largest = step
  end
  if step < smallest
    let smallest = step
  end
  let step = dt[index + 1] - dt[index]
  if step > thr_largest
    let thr_largest = step
  end
  if step < thr_smallest
    let thr_smallest = step
  end
  let index = index + 1
end

* end-point line of the threshold transfer, INL and DNL in its own steps
let thr_mean = (dt[63] - dt[0]) / 63
let inl = 0
let index = 0
while index < 64
  let error = abs(dt[index] - dt[0] - index * thr_mean) / thr_mean
  if error > inl
    let inl = error
  end
  let index = index + 1
end

let dac_lsb_mv = largest * 1000
let dac_step_min_mv = smallest * 1000
let dac_step_mean_mv = (dv[63] - dv[0]) / 63 * 1000
let dac_step_mid_mv = (dv[32] - dv[31]) * 1000
let thr_lsb_mv = thr_largest * 1000
let thr_step_min_mv = thr_smallest * 1000
let thr_step_mean_mv = thr_mean * 1000
let thr_inl_lsb = inl
let thr_dnl_lsb = max(thr_largest / thr_mean - 1, 1 - thr_smallest / thr_mean)
let thr_range_neg_mv = gain_low * (dt[32] - dt[0]) * 1000
let thr_range_pos_mv = gain_low * (dt[63] - dt[32]) * 1000
let thr_forced_mv = max(abs(forced[0] - dt[32]), abs(forced[1] - dt[32])) * 1000

if unsolved > 0
  echo "dac_step: $&unsolved operating points failed"
  echo "dac_lsb_mv = failed"
  echo "thr_lsb_mv = failed"
  echo "thr_range_neg_mv = failed"
  echo "thr_range_pos_mv = failed"
else
  echo "dac_lsb_mv = $&dac_lsb_mv"
  echo "dac_step_min_mv = $&dac_step_min_mv"
  echo "dac_step_mean_mv = $&dac_step_mean_mv"
  echo "dac_step_mid_mv = $&dac_step_mid_mv"
  echo "thr_lsb_mv = $&thr_lsb_mv"
  echo "thr_step_min_mv = $&thr_step_min_mv"
  echo "thr_step_mean_mv = $&thr_step_mean_mv"
  echo "thr_inl_lsb = $&thr_inl_lsb"
  echo "thr_dnl_lsb = $&thr_dnl_lsb"
  echo "thr_range_neg_mv = $&thr_range_neg_mv"
  echo "thr_range_pos_mv = $&thr_range_pos_mv"
  echo "thr_forced_mv = $&thr_forced_mv"
  let index = 0
  while index < 64
    let thr = index - 32
    let refdiff_mv = dt[index] * 1000
    echo "reference difference at THR $&thr is $&refdiff_mv mV"
    let index = index + 1
  end
end
.endc

.end
