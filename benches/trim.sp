Horvik trim range and step, analog top at fixed codes
* ------------------------------------------------------------------------------
* trim.sp : trim range by transient bisection, step by DC code sweep
* ------------------------------------------------------------------------------

.include ../spice/horvik_dac.spice
.include ../spice/horvik_analog.spice

.param vcm=0.6 vin=0
.csparam vcm_level = {vcm}
.csparam vdd_level = {vdd}
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0

* supplies and controls, CAL and HALF low
VSUPPLY VDD   0 {vdd}
VCAL    CAL   0 0
VHALF   HALF  0 0
VCODE5  CODE5 0 {vdd*c5}
VCODE4  CODE4 0 {vdd*c4}
VCODE3  CODE3 0 {vdd*c3}
VCODE2  CODE2 0 {vdd*c2}
VCODE1  CODE1 0 {vdd*c1}
VCODE0  CODE0 0 {vdd*c0}

* clock, 5 ns edges through 1 kOhm, one rising edge a decision at 2.5 us
VCLK CLKS 0 PULSE(0 {vdd} 2.5u 5n 5n 4.995u 10u)
RCLK CLKS CLK 1k

* detector, common mode through 20 kOhm and inputs through 100 kOhm
VVCM VCMS 0 {vcm}
RVCM VCMS VCM 20k
VINP INPS 0 {vcm + vin/2}
VINN INNS 0 {vcm - vin/2}
RINP INPS INP 100k
RINN INNS INN 100k

XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 0 0 0 0 0 0 DOUT VDD 0 horvik_analog
CDOUT DOUT 0 20f

* The clock edge is taken in steps of at most 0.25 ns from 0.5 ns to 10 ns after
* its start and of 0.5 ns on to 40 ns, through the slower decisions near the
* trip point, because a step that fails its Newton iteration across a decision
* is never recovered with the kit's compiled Verilog-A models. This source only
* sets the breakpoints.
VSTEP STEP 0 PWL(0 0 2500n 0
+ 2500.50n 0 2500.75n 0 2501.00n 0 2501.25n 0 2501.50n 0 2501.75n 0 2502.00n 0
+ 2502.25n 0 2502.50n 0 2502.75n 0 2503.00n 0 2503.25n 0 2503.50n 0 2503.75n 0
+ 2504.00n 0 2504.25n 0 2504.50n 0 2504.75n 0 2505.00n 0 2505.25n 0 2505.50n 0
+ 2505.75n 0 2506.00n 0 2506.25n 0 2506.50n 0 2506.75n 0 2507.00n 0 2507.25n 0
+ 2507.50n 0 2507.75n 0 2508.00n 0 2508.25n 0 2508.50n 0 2508.75n 0 2509.00n 0
+ 2509.25n 0 2509.50n 0 2509.75n 0 2510.00n 0 2510.50n 0 2511.00n 0 2511.50n 0
+ 2512.00n 0 2512.50n 0 2513.00n 0 2513.50n 0 2514.00n 0 2514.50n 0 2515.00n 0
+ 2515.50n 0 2516.00n 0 2516.50n 0 2517.00n 0 2517.50n 0 2518.00n 0 2518.50n 0
+ 2519.00n 0 2519.50n 0 2520.00n 0 2520.50n 0 2521.00n 0 2521.50n 0 2522.00n 0
+ 2522.50n 0 2523.00n 0 2523.50n 0 2524.00n 0 2524.50n 0 2525.00n 0 2525.50n 0
+ 2526.00n 0 2526.50n 0 2527.00n 0 2527.50n 0 2528.00n 0 2528.50n 0 2529.00n 0
+ 2529.50n 0 2530.00n 0 2530.50n 0 2531.00n 0 2531.50n 0 2532.00n 0 2532.50n 0
+ 2533.00n 0 2533.50n 0 2534.00n 0 2534.50n 0 2535.00n 0 2535.50n 0 2536.00n 0
+ 2536.50n 0 2537.00n 0 2537.50n 0 2538.00n 0 2538.50n 0 2539.00n 0 2539.50n 0
+ 2540.00n 0
+ 2600n 0)
RSTEP STEP 0 1g

* DOUT is read 100 ns after the edge, ten times the slow corner's delay.
.tran 20n 2.6u
.save v(dout) v(vdd) v(xdut.refp) v(xdut.refn)

.control

* ------------------------------------------------------------------------------
* Trip points at codes 000000, 100000 and 111111
* ------------------------------------------------------------------------------

* Vectors that outlive a run are made here, in the constant plot. The sources
* are altered in place, because a reset re-reads the whole netlist and took
* 1.7 s of each 1.8 s decision.
let trips = vector(3) * 0
let crossed = vector(3) * 0
let dv = vector(64) * 0 + 1e30
let index = 0
let code = 0
let bits = 0
let bit5 = 0
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let below = 0
let above = 0
let ups = 0
let trial = 0
let last = 0
let stopped = 0
let level = 0

* twelve decisions over +/-100 mV leave 0.05 mV
foreach code 0 32 63
  let bits = $code
  let bit5 = floor(bits / 32)
  let bit4 = floor(bits / 16) - 2 * floor(bits / 32)
  let bit3 = floor(bits / 8) - 2 * floor(bits / 16)
  let bit2 = floor(bits / 4) - 2 * floor(bits / 8)
  let bit1 = floor(bits / 2) - 2 * floor(bits / 4)
  let bit0 = bits - 2 * floor(bits / 2)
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
  let below = -0.1
  let above = 0.1
  let ups = 0
  repeat 12
    let trial = (below + above) / 2
    let level = vcm_level + trial / 2
    alter vinp dc = $&level
    let level = vcm_level - trial / 2
    alter vinn dc = $&level
    run
    let last = length(time) - 1
    if time[last] < 2.59e-6
      let stopped = stopped + 1
    end
    if v(dout)[last] > v(vdd)[last] / 2
      let above = trial
      let ups = ups + 1
    else
      let below = trial
    end
  end
  let trips[index] = (below + above) / 2
  if ups > 0
    if ups < 12
      let crossed[index] = 1
    end
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* REFP - REFN over the 64 codes
* ------------------------------------------------------------------------------

* operating points see the clock at its initial 0 V, so the comparator is precharged
* The transient plots go first, so a failed operating point finds no stale REFP.
destroy all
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
  let dv[code] = v(xdut.refp) - v(xdut.refn)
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
* Figures
* ------------------------------------------------------------------------------

let gain = (trips[2] - trips[0]) / (dv[63] - dv[0])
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

let valid = crossed[0] * crossed[1] * crossed[2]
if stopped + unsolved > 0
  let valid = 0
end
if valid > 0
  let range_neg_mv = (trips[1] - trips[0]) * 1000
  let range_pos_mv = (trips[2] - trips[1]) * 1000
  let lsb_mv = largest * gain * 1000
  let step_min_mv = smallest * gain * 1000
  let step_mid_mv = (dv[32] - dv[31]) * gain * 1000
  let trip_mid_mv = trips[1] * 1000
  echo "range_neg_mv = $&range_neg_mv"
  echo "range_pos_mv = $&range_pos_mv"
  echo "lsb_mv = $&lsb_mv"
  echo "gain = $&gain"
  echo "step_min_mv = $&step_min_mv"
  echo "step_mid_mv = $&step_mid_mv"
  echo "trip_mid_mv = $&trip_mid_mv"

  * trip of every code from the sweep, for the datasheet's plot
  let code = 0
  while code < 64
    let trip_code = (trips[1] + gain * (dv[code] - dv[32])) * 1000
    echo "trip at code $&code is $&trip_code mV"
    let code = code + 1
  end
else
  echo "range_neg_mv = failed"
  echo "range_pos_mv = failed"
  echo "lsb_mv = failed"
  echo "gain = failed"
  echo "step_min_mv = failed"
  echo "step_mid_mv = failed"
  echo "trip_mid_mv = failed"
end
.endc

.end
