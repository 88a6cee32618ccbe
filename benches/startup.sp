Horvik bias start-up from a 10 us supply ramp
* ------------------------------------------------------------------------------
* startup.sp : bias and trim DAC start-up from a supply ramp
* ------------------------------------------------------------------------------

* supply ramp from 0 V
VSUPPLY VDD 0 PWL(0 0 10u {vdd})

* controls at CODE 100000 and HALF 0, through 1 kOhm
RCODE5 VDD   CODE5 1k
RCODE4 CODE4 0     1k
RCODE3 CODE3 0     1k
RCODE2 CODE2 0     1k
RCODE1 CODE1 0     1k
RCODE0 CODE0 0     1k
RHALF  HALF  0     1k

* detector common mode through 20 kOhm
VVCM VCMS 0 0.6
RVCM VCMS VCM 20k

XBIAS VBN VDD 0 horvik_bias
XDAC  CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VBN VCM REFP REFN VDD 0 horvik_trim_dac

* comparator reference gates and wire
CREFP REFP 0 10f
CREFN REFN 0 10f

.tran 0.1u 400u 0 1u
.save i(vsupply) i(vvcm) v(vbn) v(vdd)

* ------------------------------------------------------------------------------
* Settling of the VCM current
* ------------------------------------------------------------------------------

* iref_na is the VCM current scaled by the mirror ratio, 20 units in the bias
* diode against 63.5 units in the DAC
.control
run

* final values are averaged over the last 50 us, because the supply current
* alternates by about 10 % between time points at this step size
meas tran ivcm_final avg i(vvcm) from=350u to=400u
meas tran idd_final avg i(vsupply) from=350u to=400u
meas tran ivcm_early avg i(vvcm) from=250u to=300u
let ivcm = -i(vvcm)
let ifinal = -ivcm_final

* last time point more than 10 % away from the final value
let outside = abs(ivcm - ifinal) gt 0.1 * ifinal
let settle = vecmax(time * outside) * 1e6

* the last 100 us must already be flat, or the final value is not final
let drift_pct = abs(ivcm_early - ivcm_final) / ifinal * 100

let ivcm_na = ifinal * 1e9
let iref_na = ifinal * 1e9 * 20 / 63.5
let idd_na = -idd_final * 1e9
echo "settle_us = $&settle"
echo "ivcm_na = $&ivcm_na"
echo "iref_na = $&iref_na"
echo "idd_na = $&idd_na"
echo "drift_pct = $&drift_pct"
.endc

.end
