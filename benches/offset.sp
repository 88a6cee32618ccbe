Horvik offset before trim, analog top at mid code
* ------------------------------------------------------------------------------
* offset.sp : input offset at CODE 100000 by transient bisection
* ------------------------------------------------------------------------------

.include ../spice/horvik_dac.spice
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

XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 0 0 0 0 0 0 DOUT VDD 0 horvik_analog
CDOUT DOUT 0 20f

* The clock edge is taken in steps of at most 0.25 ns from 0.5 ns to 10 ns after
* its start and of 0.5 ns on to 40 ns, through the slower decisions near the
* trip point, because a step that fails its Newton iteration across a decision
* is never recovered with the kit's compiled Verilog-A models. This source only
* sets the breakpoints.
VSTEP EDGES 0 PWL(0 0 2500n 0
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
+ 5000n 0)
RSTEP EDGES 0 1g

.tran 20n 5u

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
