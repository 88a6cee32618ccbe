Horvik supply current by block, operation at mid code
* ------------------------------------------------------------------------------
* power.sp : supply current of each analog block after calibration
* ------------------------------------------------------------------------------

.include ../spice/horvik_dac.spice

* The blocks are connected as in horvik_analog, with one ammeter in the VDD
* line of each block, so the sum of the six currents is the analog top's. The
* controller's share comes from the slicer bench.

.param vcm=0.6 vin=5m

VSUPPLY VDD 0 {vdd}
VASW  VDD VDDSW  0
VACMP VDD VDDCMP 0
VALAT VDD VDDLAT 0
VACLK VDD VDDCLK 0
VABI  VDD VDDBI  0
VADAC VDD VDDDAC 0

* controls after calibration, mid code, THR 0
VCAL    CAL   0 0
VHALF   HALF  0 0
VCODE5  CODE5 0 {vdd}
VCODE4  CODE4 0 0
VCODE3  CODE3 0 0
VCODE2  CODE2 0 0
VCODE1  CODE1 0 0
VCODE0  CODE0 0 0

* clock, 5 ns edges through 1 kOhm, rising at 2.5, 12.5 and 22.5 us
VCLK CLKS 0 PULSE(0 {vdd} 2.5u 5n 5n 4.995u 10u)
RCLK CLKS CLK 1k

* detector, input alternating by +/-5 mV every cycle, so DOUT toggles
VVCM VCMS 0 {vcm}
RVCM VCMS VCM 20k
VINP INPS 0 PULSE({vcm - vin/2} {vcm + vin/2} 0 1u 1u 9u 20u)
VINN INNS 0 PULSE({vcm + vin/2} {vcm - vin/2} 0 1u 1u 9u 20u)
RINP INPS INP 100k
RINN INNS INN 100k

* analog top, block by block
XSW   INP INN VCM CAL CINP CINN VDDSW 0                   horvik_input_switch
XCMP  CLKI CINP CINN REFP REFN SB RB VDDCMP 0             horvik_comparator
XLAT  SB RB DOUT VDDLAT 0                                 horvik_sr_latch
XCLK  CLK CLKI VDDCLK 0                                   horvik_clock_buffer
XBIAS VBN VDDBI 0                                         horvik_bias
XDAC  CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF 0 0 0 0 0 0 CAL VBN VCM REFP REFN VDDDAC 0 horvik_dac
XDCP  CINP  0 cap_cmim w=26u l=26u
XDCN  CINN  0 cap_cmim w=26u l=26u
XDRP  REFP  0 cap_cmim w=26u l=26u
XDRN  REFN  0 cap_cmim w=26u l=26u
XCW01 CLKI  0 cparasitic c=8f
XCW02 CINP  0 cparasitic c=2f
XCW03 CINN  0 cparasitic c=2f
XCW04 REFP  0 cparasitic c=10f
XCW05 REFN  0 cparasitic c=10f
XCW06 VBN   0 cparasitic c=6f
XCW07 VCM   0 cparasitic c=15f
XCW08 SB    0 cparasitic c=2f
XCW09 RB    0 cparasitic c=2f
XCW10 DOUT  0 cparasitic c=5f
CDOUT DOUT 0 20f

.tran 20n 42.6u 0 10n
.save v(vdd) i(vsupply) i(vvcm) i(vasw) i(vacmp) i(valat) i(vaclk) i(vabi) i(vadac) v(dout)

.control
run

* two whole clock periods, one rising and one falling decision
meas tran total     avg i(vsupply) from=22.5u to=42.5u
meas tran vcm_pin   avg i(vvcm)    from=22.5u to=42.5u
meas tran switches  avg i(vasw)    from=22.5u to=42.5u
meas tran comparator avg i(vacmp)  from=22.5u to=42.5u
meas tran latch     avg i(valat)   from=22.5u to=42.5u
meas tran clock     avg i(vaclk)   from=22.5u to=42.5u
meas tran bias      avg i(vabi)    from=22.5u to=42.5u
meas tran dac       avg i(vadac)   from=22.5u to=42.5u
meas tran supply    find v(vdd) at=30u
meas tran dout_a    find v(dout) at=30u
meas tran dout_b    find v(dout) at=40u
let toggled = abs(dout_a - dout_b) / supply
let total_na = -total * 1e9
let vcm_na = -vcm_pin * 1e9
let switches_na = switches * 1e9
let comparator_na = comparator * 1e9
let latch_na = latch * 1e9
let clock_na = clock * 1e9
let bias_na = bias * 1e9
let dac_na = dac * 1e9
let power_uw = total_na * supply * 1e-3
echo "toggled = $&toggled"
echo "total_na = $&total_na"
echo "vcm_na = $&vcm_na"
echo "switches_na = $&switches_na"
echo "comparator_na = $&comparator_na"
echo "latch_na = $&latch_na"
echo "clock_na = $&clock_na"
echo "bias_na = $&bias_na"
echo "dac_na = $&dac_na"
echo "analog_power_uw = $&power_uw"
.endc

.end
