* Horvik delay bench, clock buffer, comparator and SR latch

* ------------------------------------------------------------------------------
* delay.sp : clock to DOUT delay at 1 mV overdrive, or another
* ------------------------------------------------------------------------------

* CLK rises at 2 us and 10 us. The input moves from vpre to vtest between the
* two edges, and the second decision is the one that is timed.
.param vcm   = 0.6
.param vref  = 0.582
.param vpre  = -0.02
.param vtest = 0.0
.param overdrive = 1m
.csparam overdrive = {overdrive}

* supply, the comparator through its own ammeter
Vsup  VDD  0    {vdd}
Vcomp VDD  VDDC 0

* clock
Vclk  CLKS 0    pulse(0 {vdd} 2u 5n 5n 4u 8u)
Rclk  CLKS CLK  1k

* inputs and references
Vinp  INPS 0    pwl(0 {vcm+vpre/2} 4u {vcm+vpre/2} 5u {vcm+vtest/2})
Vinn  INNS 0    pwl(0 {vcm-vpre/2} 4u {vcm-vpre/2} 5u {vcm-vtest/2})
Rinp  INPS CINP 100k
Rinn  INNS CINN 100k
Vrefp REFPS 0   {vref}
Vrefn REFNS 0   {vref}
Rrefp REFPS REFP 236k
Rrefn REFNS REFN 236k

* decoupling of the analog top
XDCP  CINP  0 cap_cmim w=26u l=26u
XDCN  CINN  0 cap_cmim w=26u l=26u
XDRP  REFP  0 cap_cmim w=26u l=26u
XDRN  REFN  0 cap_cmim w=26u l=26u

* blocks
Xclock CLK CLKI VDD 0 horvik_clock_buffer
Xcore  CLKI CINP CINN REFP REFN SB RB VDDC 0 horvik_comparator
Xlatch SB RB DOUT VDD 0 horvik_sr_latch
Cdout  DOUT 0 20f

.option noinit
.tran 0.1n 15u 0 5n

.control
set noaskquit
save v(CLK) v(DOUT) v(VDD) v(SB) v(RB) i(Vcomp)

* A failed meas keeps the value of an earlier run, so every measure starts at a
* mark of 1e30 in the plot of its own run and is checked against it.
let failures = 0

* bisection of the trip point over +/-40 mV, 0.04 mV resolution
let low  = -0.04
let high = 0.04
let step = 0
while step < 11
  let middle = (low + high) / 2
  alterparam vtest = $&middle
  alterparam vpre = $&low
  reset
  run
  let dtrial = 1e30
  let vnow = 1e30
  meas tran dtrial find v(DOUT) at=13u
  meas tran vnow find v(VDD) at=13u
  if dtrial > 1e29
    let failures = failures + 1
  end
  if vnow > 1e29
    let failures = failures + 1
  end
  if dtrial > vnow / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  destroy all
end
let trip = (low + high) / 2
let trip_mv = trip * 1000
if failures > 0
  echo "trip_mv = failed"
else
  echo "trip_mv = $&trip_mv"
end

* ------------------------------------------------------------------------------
* Rising DOUT, previous decision low
* ------------------------------------------------------------------------------

let before = trip - 0.02
let after = trip + overdrive
alterparam vpre = $&before
alterparam vtest = $&after
reset
run
let vhalf = 1e30
let tclk = 1e30
let tout = 1e30
let tloser = 1e30
let dbefore = 1e30
let qcycle = 1e30
meas tran vhalf find v(VDD) at=9u
let vmid = vhalf / 2
meas tran tclk when v(CLK)=vmid rise=2
meas tran tout when v(DOUT)=vmid rise=last
let vtrip = 0.3 * vhalf
meas tran tloser when v(SB)=vtrip fall=last
meas tran dbefore find v(DOUT) at=9.9u
meas tran qcycle integ i(Vcomp) from=5.9u to=13.9u
let rise_failed = 0
if vhalf > 1e29
  let rise_failed = 1
end
if tclk > 1e29
  let rise_failed = 1
end
if tout > 1e29
  let rise_failed = 1
end
if dbefore > 1e29
  let rise_failed = 1
end
let latch_rise_failed = rise_failed
if tloser > 1e29
  let latch_rise_failed = 1
end
let energy_rise_failed = 0
if qcycle > 1e29
  let energy_rise_failed = 1
end
let delay_rise_ns = (tout - tclk) * 1e9
let latch_rise_ns = (tout - tloser) * 1e9
let energy_rise = qcycle * vhalf * 1e12
if dbefore > vmid
  let delay_rise_ns = 1e3
end

* kept as strings, because the next run starts a new plot
set rise = $&delay_rise_ns
set latch_rise = $&latch_rise_ns
set energy_rise = $&energy_rise
set rise_failed = $&rise_failed
set latch_rise_failed = $&latch_rise_failed
set energy_rise_failed = $&energy_rise_failed

* ------------------------------------------------------------------------------
* Falling DOUT, previous decision high
* ------------------------------------------------------------------------------

let before = trip + 0.02
let after = trip - overdrive
alterparam vpre = $&before
alterparam vtest = $&after
reset
run
let vhalf = 1e30
let tclk = 1e30
let tout = 1e30
let tloser = 1e30
let dbefore = 1e30
let qcycle = 1e30
meas tran vhalf find v(VDD) at=9u
let vmid = vhalf / 2
meas tran tclk when v(CLK)=vmid rise=2
meas tran tout when v(DOUT)=vmid fall=last
let vtrip = 0.3 * vhalf
meas tran tloser when v(RB)=vtrip fall=last
meas tran dbefore find v(DOUT) at=9.9u
meas tran qcycle integ i(Vcomp) from=5.9u to=13.9u
let fall_failed = 0
if vhalf > 1e29
  let fall_failed = 1
end
if tclk > 1e29
  let fall_failed = 1
end
if tout > 1e29
  let fall_failed = 1
end
if dbefore > 1e29
  let fall_failed = 1
end
let latch_fall_failed = fall_failed
if tloser > 1e29
  let latch_fall_failed = 1
end
let energy_fall_failed = 0
if qcycle > 1e29
  let energy_fall_failed = 1
end
let delay_fall_ns = (tout - tclk) * 1e9
let latch_ns = (tout - tloser) * 1e9
let energy_fall = qcycle * vhalf * 1e12
if dbefore < vmid
  let delay_fall_ns = 1e3
end

* ------------------------------------------------------------------------------
* Figures, the worse of the two directions
* ------------------------------------------------------------------------------

let delay_rise_ns = $rise
let latch_rise_ns = $latch_rise
let rise_failed = $rise_failed
let latch_rise_failed = $latch_rise_failed
let energy_rise_failed = $energy_rise_failed
if latch_rise_ns > latch_ns
  let latch_ns = latch_rise_ns
end
let energy_pj = $energy_rise
if energy_fall > energy_pj
  let energy_pj = energy_fall
end
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_ns
  let delay_ns = delay_fall_ns
end
let current_na = energy_pj / vhalf / 10e-6 * 1e-3

let any_failed = failures + rise_failed + fall_failed
let latch_failed = any_failed + latch_rise_failed + latch_fall_failed
let energy_failed = any_failed + energy_rise_failed + energy_fall_failed
if failures + rise_failed > 0
  echo "delay_rise_ns = failed"
else
  echo "delay_rise_ns = $&delay_rise_ns"
end
if failures + fall_failed > 0
  echo "delay_fall_ns = failed"
else
  echo "delay_fall_ns = $&delay_fall_ns"
end
if any_failed > 0
  echo "delay_ns = failed"
else
  echo "delay_ns = $&delay_ns"
end
if latch_failed > 0
  echo "latch_ns = failed"
else
  echo "latch_ns = $&latch_ns"
end
if energy_failed > 0
  echo "energy_pj = failed"
  echo "current_na = failed"
else
  echo "energy_pj = $&energy_pj"
  echo "current_na = $&current_na"
end
.endc

.end
