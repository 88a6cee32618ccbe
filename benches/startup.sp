Horvik bias start-up from a 10 us supply ramp
* ------------------------------------------------------------------------------
* startup.sp : bias and trim DAC start-up from a supply ramp
* ------------------------------------------------------------------------------

.include ../spice/horvik_dac.spice

* supply ramp from 0 V, and the final level for the reference operating point
VSUPPLY VDD 0 DC {vdd} PWL(0 0 10u {vdd})

* controls at CODE 100000, HALF 0 through 1 kOhm, CAL and THR at 0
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
XDAC  CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF 0 0 0 0 0 0 0 VBN VCM REFP REFN VDD 0 horvik_dac

* comparator reference gates and wire
CREFP REFP 0 10f
CREFN REFN 0 10f

* The reference operating point starts with both loops running and both
* start-ups released, so a loop that fails to start after the ramp shows a
* share near 0 instead of being compared with itself. The same values seed the
* point at time zero, where the supply is 0 V and every loop current is zero.
.nodeset v(xbias.pd)={vdd-0.45} v(xbias.ng)=0.3 v(xbias.ns)=0.06
.nodeset v(xbias.pc)={vdd-0.45} v(xbias.g1)=0.18 v(xbias.d1)=0.35
.nodeset v(xbias.x)={vdd} v(xbias.xc)={vdd}

* At VDD = 0, VBN and the DAC cascode level VC reach only gates and
* diode-connected weak-inversion devices, whose conductance at ss and 0 C lies
* far below the solver's tolerance. The shunt that the sign-off options put on
* every node sets them to 0 V, where the supply ramp starts.
.tran 0.1u 400u 0 1u
.save i(vsupply) i(vvcm) v(vbn) v(vdd) v(xbias.ns) v(xbias.g1)

.control

* ------------------------------------------------------------------------------
* Loop currents in the running state
* ------------------------------------------------------------------------------

* Each loop's current is the voltage across its own resistor, XRB for the core
* and XRC for the CTAT loop, so a ratio of voltages is a ratio of currents.
let reference = vector(2) * 0
op
let reference[0] = v(xbias.ns)
let reference[1] = v(xbias.g1)

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------

run
set wr_singlescale
set wr_vecnames
wrdata startup_waves.txt i(vvcm) i(vsupply) v(vdd)

* Every measure starts from an impossible value, because a failed meas keeps
* the old one.
let ivcm_final = 1
let idd_final = 1
let idd_low = 1
let idd_high = 1
let ivcm_early = 1
let ns_late = -1
let g1_late = -1
* final values over the last 50 us, and the settled check 100 us earlier
meas tran ivcm_final avg i(vvcm) from=350u to=400u
meas tran idd_final avg i(vsupply) from=350u to=400u
meas tran idd_low max i(vsupply) from=300u to=400u
meas tran idd_high min i(vsupply) from=300u to=400u
meas tran ivcm_early avg i(vvcm) from=250u to=300u
meas tran ns_late find v(xbias.ns) at=200u
meas tran g1_late find v(xbias.g1) at=200u

* ------------------------------------------------------------------------------
* Settling of the VCM current
* ------------------------------------------------------------------------------

* iref_na is the VCM current scaled by the mirror ratio, 37 units in the bias
* diode against 63.5 units in the DAC
if ivcm_final lt 0
  let ivcm = -i(vvcm)
  let ifinal = -ivcm_final

  * last time point more than 10 % away from the final value
  let outside = abs(ivcm - ifinal) gt 0.1 * ifinal
  let settle = vecmax(time * outside) * 1e6
  let ivcm_na = ifinal * 1e9
  let iref_na = ifinal * 1e9 * 37 / 63.5
  echo "settle_us = $&settle"
  echo "ivcm_na = $&ivcm_na"
  echo "iref_na = $&iref_na"
else
  echo "settle_us = failed"
  echo "ivcm_na = failed"
  echo "iref_na = failed"
end

* the last 100 us must already be flat, or the final value is not final
if ivcm_final lt 0
  if ivcm_early lt 0
    let drift_pct = abs(ivcm_early - ivcm_final) / abs(ivcm_final) * 100
    echo "drift_pct = $&drift_pct"
  else
    echo "drift_pct = failed"
  end
else
  echo "drift_pct = failed"
end

* spread of the supply current over the last 100 us, in percent of its mean
if idd_final lt 0
  let idd_na = -idd_final * 1e9
  echo "idd_na = $&idd_na"
  if idd_low lt 0
    if idd_high lt 0
      let idd_spread_pct = (idd_low - idd_high) / abs(idd_final) * 100
      echo "idd_spread_pct = $&idd_spread_pct"
    else
      echo "idd_spread_pct = failed"
    end
  else
    echo "idd_spread_pct = failed"
  end
else
  echo "idd_na = failed"
  echo "idd_spread_pct = failed"
end

* ------------------------------------------------------------------------------
* Each loop's share of its running current at 200 us
* ------------------------------------------------------------------------------

* a running loop holds tens of millivolts on its resistor at every corner
if reference[0] gt 0.01
  if ns_late gt -0.5
    let ptat_share = ns_late / reference[0]
    echo "ptat_share = $&ptat_share"
  else
    echo "ptat_share = failed"
  end
else
  echo "ptat_share = failed"
end
if reference[1] gt 0.01
  if g1_late gt -0.5
    let ctat_share = g1_late / reference[1]
    echo "ctat_share = $&ctat_share"
  else
    echo "ctat_share = failed"
  end
else
  echo "ctat_share = failed"
end
.endc

.end
