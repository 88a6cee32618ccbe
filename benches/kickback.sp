Horvik kickback at the input pins, analog top in operation
* ------------------------------------------------------------------------------
* kickback.sp : input pin disturbance at the clock edges, 5 mV input
* ------------------------------------------------------------------------------

.include ../spice/horvik_dac.spice
.include ../spice/horvik_analog.spice

.param vcm=0.6 vin=5m

* supplies and controls, released at mid code
VSUPPLY VDD   0 {vdd}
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

* detector, common mode through 20 kOhm and inputs through 100 kOhm
VVCM VCMS 0 {vcm}
RVCM VCMS VCM 20k
VINP INPS 0 {vcm + vin/2}
VINN INNS 0 {vcm - vin/2}
RINP INPS INP 100k
RINN INNS INN 100k

XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 0 0 0 0 0 0 DOUT VDD 0 horvik_analog
CDOUT DOUT 0 20f

.tran 1n 30u 0 10n
.save v(inp) v(inn) v(clk)

.control
run

* ------------------------------------------------------------------------------
* Disturbance after the third rising edge and the falling edge after it
* ------------------------------------------------------------------------------

* The pins settle before each edge, so the level 20 ns ahead of it is the
* reference. Settling counts until the differential stays within 0.05 mV.
let diff = v(inp) - v(inn)
let common = (v(inp) + v(inn)) / 2
let points = length(time)
let diff_before = 1e30
let common_before = 1e30
foreach edge 22.5e-6 27.5e-6
  let kick_diff = 0
  let kick_common = 0
  let settle = 0
  let index = 0
  while index < points
    if time[index] < $edge - 20e-9
      let diff_before = diff[index]
      let common_before = common[index]
    end
    if time[index] > $edge
      if time[index] < $edge + 2e-6
        let moved = abs(diff[index] - diff_before)
        if moved > kick_diff
          let kick_diff = moved
        end
        if moved > 0.05e-3
          let settle = time[index] - $edge
        end
        let moved = abs(common[index] - common_before)
        if moved > kick_common
          let kick_common = moved
        end
      end
    end
    let index = index + 1
  end
  let kick_diff_mv = kick_diff * 1000
  let kick_common_mv = kick_common * 1000
  let settle_ns = settle * 1e9
  if $edge < 25e-6
    echo "rise_diff_mv = $&kick_diff_mv"
    echo "rise_common_mv = $&kick_common_mv"
    echo "rise_settle_ns = $&settle_ns"
  else
    echo "fall_diff_mv = $&kick_diff_mv"
    echo "fall_common_mv = $&kick_common_mv"
    echo "fall_settle_ns = $&settle_ns"
  end
end
.endc

.end
