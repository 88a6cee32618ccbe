Horvik comparator alone, decisions at 1 mV each way
* ------------------------------------------------------------------------------
* comparator.sp : decision and delay at +1 mV and -1 mV
* ------------------------------------------------------------------------------

.param vcm  = 0.6
.param vref = 0.582
.param vin  = 0.001

* supply
Vsup  VDD   0    {vdd}

* clock, 0.5 ns edges as from the clock buffer; CLKI rises at 2 us and 6 us
Vclk  CLKS  0    pulse(0 {vdd} 2u 0.5n 0.5n 2u 4u)
Rclk  CLKS  CLKI 100

* inputs through 100 kOhm, +vin for the first decision and -vin for the second
Vinp  INPS  0    pwl(0 {vcm+vin/2} 4.5u {vcm+vin/2} 5u {vcm-vin/2})
Vinn  INNS  0    pwl(0 {vcm-vin/2} 4.5u {vcm-vin/2} 5u {vcm+vin/2})
Rinp  INPS  CINP 100k
Rinn  INNS  CINN 100k

* references at mid code through the DAC loads
Vrefp REFPS 0    {vref}
Vrefn REFNS 0    {vref}
Rrefp REFPS REFP 236k
Rrefn REFNS REFN 236k

Xcore CLKI CINP CINN REFP REFN SB RB VDD 0 horvik_comparator

* first inverters of the SR latch
Csb   SB    0    15f
Crb   RB    0    15f

.option noinit
.tran 0.1n 8u 0 5n

.control
set noaskquit
save v(CLKI) v(SB) v(RB) v(VDD)
run

meas tran vsupply find v(VDD) at=1u
let vmid  = vsupply / 2
let vtrip = 0.3 * vsupply

* +1 mV: SB must fall
meas tran sb_first find v(SB) at=3.9u
meas tran rb_first find v(RB) at=3.9u
meas tran tclk_first when v(CLKI)=vmid rise=1
meas tran tsb when v(SB)=vtrip fall=1 td=2u
let wrong = 0
if sb_first > vmid
  let wrong = wrong + 1
end
if rb_first < vmid
  let wrong = wrong + 1
end
let delay_first = (tsb - tclk_first) * 1e9

* -1 mV: RB must fall
meas tran sb_second find v(SB) at=7.9u
meas tran rb_second find v(RB) at=7.9u
meas tran tclk_second when v(CLKI)=vmid rise=1 td=5u
meas tran trb when v(RB)=vtrip fall=1 td=6u
if rb_second > vmid
  let wrong = wrong + 1
end
if sb_second < vmid
  let wrong = wrong + 1
end
let delay_second = (trb - tclk_second) * 1e9

* A late or missing crossing of the winner reads as no decision.
if tsb > 4u
  let delay_first = 1e3
end
if trb > 8u
  let delay_second = 1e3
end
let delay_ns = delay_first
if delay_second > delay_ns
  let delay_ns = delay_second
end
echo "wrong_decisions = $&wrong"
echo "delay_plus_ns = $&delay_first"
echo "delay_minus_ns = $&delay_second"
echo "delay_ns = $&delay_ns"
.endc

.end
