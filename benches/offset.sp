Horvik offset before trim, analog top at mid code
* ------------------------------------------------------------------------------
* offset.sp : input offset at CODE 100000 by transient bisection
* ------------------------------------------------------------------------------

.include ../spice/horvik_analog.spice

.param vcm=0.6 vin=0

* supplies and controls
VSUPPLY VDD   0 {vdd}
VCAL    CAL   0 0
VHALF   HALF  0 0
VCODE5  CODE5 0 {vdd}
VCODE4  CODE4 0 0
VCODE3  CODE3 0 0
VCODE2  CODE2 0 0
VCODE1  CODE1 0 0
VCODE0  CODE0 0 0

* clock, 5 ns edges through 1 kOhm, one rising edge a decision
VCLK CLKS 0 PULSE(0 {vdd} 2.5u 5n 5n 4.995u 10u)
RCLK CLKS CLK 1k

* detector, common mode through 20 kOhm and inputs through 100 kOhm
VVCM VCMS 0 {vcm}
RVCM VCMS VCM 20k
VINP INPS 0 {vcm + vin/2}
VINN INNS 0 {vcm - vin/2}
RINP INPS INP 100k
RINN INNS INN 100k

XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DOUT VDD 0 horvik_analog
CDOUT DOUT 0 20f

* A 10 ns step cap keeps the step short into each clock edge.
.tran 20n 5u 0 10n

* ------------------------------------------------------------------------------
* Bisection, eleven decisions from +/-64 mV down to 0.06 mV
* ------------------------------------------------------------------------------

.control
let below = -0.064
let above = 0.064
let trial = 0
let step = 0.032
let decisions = 0
let crossed = 0
let ups = 0
let stopped = 0
repeat 11
  alterparam vin = $&trial
  reset
  run
  let last = length(time) - 1
  if time[last] < 4.99e-6
    let stopped = stopped + 1
  end
  if v(dout)[last] > v(vdd)[last] / 2
    let above = trial
    let trial = trial - step
    let ups = ups + 1
  else
    let below = trial
    let trial = trial + step
  end
  let step = step / 2
  let decisions = decisions + 1
end
if ups > 0
  if ups < decisions
    let crossed = 1
  end
end
if stopped > 0
  let crossed = 0
end
if crossed > 0
  let offset = (below + above) / 2 * 1000
  let offset_abs = abs(offset)
  echo "offset_mv = $&offset"
  echo "offset_abs_mv = $&offset_abs"
else
  echo "offset_mv = failed"
  echo "offset_abs_mv = failed"
end
.endc
