* Horvik delay bench, clock buffer, comparator and SR latch

* ------------------------------------------------------------------------------
* delay.sp : clock to DOUT delay at 1 mV overdrive
* ------------------------------------------------------------------------------

* CLK rises at 2 us and 10 us. The input moves from vpre to vtest between the
* two edges, and the second decision is the one that is timed.
.param vcm   = 0.6
.param vref  = 0.582
.param vpre  = -0.02
.param vtest = 0.0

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
  meas tran dtrial find v(DOUT) at=13u
  meas tran vnow find v(VDD) at=13u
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
echo "trip_mv = $&trip_mv"

* rising DOUT, previous decision low
let before = trip - 0.02
let after = trip + 0.001
alterparam vpre = $&before
alterparam vtest = $&after
reset
run
meas tran vhalf find v(VDD) at=9u
let vmid = vhalf / 2
meas tran tclk when v(CLK)=vmid rise=2
meas tran tout when v(DOUT)=vmid rise=last
let vtrip = 0.3 * vhalf
meas tran tloser when v(SB)=vtrip fall=last
meas tran dbefore find v(DOUT) at=9.9u
meas tran qcycle integ i(Vcomp) from=5.9u to=13.9u
let delay_rise_ns = (tout - tclk) * 1e9
let latch_rise_ns = (tout - tloser) * 1e9
let energy_rise = qcycle * vhalf * 1e12
if dbefore > vmid
  let delay_rise_ns = 1e3
end
set rise = $&delay_rise_ns
set latch_rise = $&latch_rise_ns
set energy_rise = $&energy_rise

* falling DOUT, previous decision high
let before = trip + 0.02
let after = trip - 0.001
alterparam vpre = $&before
alterparam vtest = $&after
reset
run
meas tran vhalf find v(VDD) at=9u
let vmid = vhalf / 2
meas tran tclk when v(CLK)=vmid rise=2
meas tran tout when v(DOUT)=vmid fall=last
let vtrip = 0.3 * vhalf
meas tran tloser when v(RB)=vtrip fall=last
meas tran dbefore find v(DOUT) at=9.9u
meas tran qcycle integ i(Vcomp) from=5.9u to=13.9u
let delay_fall_ns = (tout - tclk) * 1e9
let latch_ns = (tout - tloser) * 1e9
let energy_fall = qcycle * vhalf * 1e12
if dbefore < vmid
  let delay_fall_ns = 1e3
end

let delay_rise_ns = $rise
let latch_rise_ns = $latch_rise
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
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "latch_ns = $&latch_ns"
echo "energy_pj = $&energy_pj"
echo "current_na = $&current_na"
.endc

.end
