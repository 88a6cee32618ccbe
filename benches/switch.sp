Horvik input switches alone, on resistance over the common-mode range
* ------------------------------------------------------------------------------
* switch.sp : series and shunt on resistance at 10 mV across each gate
* ------------------------------------------------------------------------------

.param vcm = 0.6
.param cal = 0

Vsup  VDD   0    {vdd}
Vcal  CALS  0    {cal*vdd}
Rcal  CALS  CAL  1k

* INP, INN and VCM at the common mode; CINP and CINN held 10 mV below
Vinp  INP   0    {vcm}
Vinn  INN   0    {vcm}
Vvcm  VCM   0    {vcm}
Vcinp CINP  0    {vcm-0.01}
Vcinn CINN  0    {vcm-0.01}

Xsw INP INN VCM CAL CINP CINN VDD 0 horvik_input_switch

.op

.control
set noaskquit
let worst = 0
foreach common 0.5 0.6 0.75
  alterparam vcm = $common

  * operation: series gates on
  alterparam cal = 0
  reset
  op
  let series_p = 0.01 / abs(i(vcinp)) / 1e3
  let series_n = 0.01 / abs(i(vcinn)) / 1e3
  echo "vcm $common series $&series_p $&series_n kOhm"
  if series_p > worst
    let worst = series_p
  end
  if series_n > worst
    let worst = series_n
  end
  destroy all

  * calibration: shunt gates on
  alterparam cal = 1
  reset
  op
  let shunt_p = 0.01 / abs(i(vcinp)) / 1e3
  let shunt_n = 0.01 / abs(i(vcinn)) / 1e3
  echo "vcm $common shunt $&shunt_p $&shunt_n kOhm"
  if shunt_p > worst
    let worst = shunt_p
  end
  if shunt_n > worst
    let worst = shunt_n
  end
  destroy all
end
echo "ron_kohm = $&worst"
.endc

.end
