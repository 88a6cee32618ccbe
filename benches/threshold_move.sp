Horvik threshold move from -32 to +31 and back, bias and DAC alone
* ------------------------------------------------------------------------------
* threshold_move.sp : VC disturbance and REFP - REFN settling after a THR move
* ------------------------------------------------------------------------------

.include ../spice/horvik_dac.spice

.csparam vdd_level = {vdd}

* supply and controls after calibration, CODE 100000
VSUPPLY VDD   0 {vdd}
VCAL    CAL   0 0
VHALF   HALF  0 0
VCODE5  CODE5 0 {vdd}
VCODE4  CODE4 0 0
VCODE3  CODE3 0 0
VCODE2  CODE2 0 0
VCODE1  CODE1 0 0
VCODE0  CODE0 0 0

* THR -32 (100000), +31 (011111) at 20 us, back to -32 at 60 us, 0.3 ns edges
VTHR5 THR5 0 PWL(0 {vdd} 20u {vdd} 20.0003u 0      60u 0      60.0003u {vdd})
VTHR4 THR4 0 PWL(0 0      20u 0      20.0003u {vdd} 60u {vdd} 60.0003u 0)
VTHR3 THR3 0 PWL(0 0      20u 0      20.0003u {vdd} 60u {vdd} 60.0003u 0)
VTHR2 THR2 0 PWL(0 0      20u 0      20.0003u {vdd} 60u {vdd} 60.0003u 0)
VTHR1 THR1 0 PWL(0 0      20u 0      20.0003u {vdd} 60u {vdd} 60.0003u 0)
VTHR0 THR0 0 PWL(0 0      20u 0      20.0003u {vdd} 60u {vdd} 60.0003u 0)

* detector common mode through 20 kOhm
VVCM VCMS 0 0.6
RVCM VCMS VCM 20k

XBIAS VBN VDD 0 horvik_bias
XDAC  CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF THR5 THR4 THR3 THR2 THR1 THR0 CAL
+ VBN VCM REFP REFN VDD 0 horvik_dac

* the comparator's reference capacitors and wire, as in the analog top
XDRP REFP 0 cap_cmim w=26u l=26u
XDRN REFN 0 cap_cmim w=26u l=26u
CWP  REFP 0 10f
CWN  REFN 0 10f

.save v(refp) v(refn) v(xdac.vc)
.tran 10n 100u 0 100n

.control
run
let dv = v(refp) - v(refn)

* ------------------------------------------------------------------------------
* Each move: the lowest VC, and REFP - REFN 2.5 us after it against 39 us after
* ------------------------------------------------------------------------------

let marks = vector(8) * 0 + 1e30
meas tran vc_before find v(xdac.vc) at=19.9u
meas tran vc_low_up min v(xdac.vc) from=20u to=59.9u
meas tran dv_up_setup find dv at=22.5u
meas tran dv_up_end find dv at=59.9u
meas tran dv_down_start find dv at=19.9u
meas tran vc_low_down min v(xdac.vc) from=60u to=99.9u
meas tran dv_down_setup find dv at=62.5u
meas tran dv_down_end find dv at=99.9u

let unsolved = 0
if length(time) < 2
  let unsolved = 1
end
if time[length(time) - 1] < 99.9e-6
  let unsolved = 1
end
if unsolved > 0
  echo "threshold_move: the transient stopped short"
  echo "vc_drop_mv = failed"
  echo "setup_error_lsb = failed"
else
  let span = dv_up_end - dv_down_start
  let step = span / 63
  let vc_drop_mv = max(vc_before - vc_low_up, vc_before - vc_low_down) * 1000
  let setup_error_lsb = max(abs(dv_up_setup - dv_up_end), abs(dv_down_setup - dv_down_end)) / step
  let move_span_mv = span * 1000
  echo "vc_drop_mv = $&vc_drop_mv"
  echo "setup_error_lsb = $&setup_error_lsb"
  echo "move_span_mv = $&move_span_mv"
end
.endc

.end
