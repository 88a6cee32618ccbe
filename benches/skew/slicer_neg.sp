Horvik slicer, whole circuit with XM4 widened to 4.4u
* ------------------------------------------------------------------------------
* slicer_neg.sp : slicer bench, XM4 widened to 4.4u
* ------------------------------------------------------------------------------
* Written by make_skew.py from the slicer bench and the product netlists.

.include ../../spice/horvik_dac.spice
.subckt horvik_comparator_neg CLKI CINP CINN REFP REFN SB RB VDD VSS

* triode input and reference pairs
XM1  XS   CINP VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1   $ input, 8 um2 for 2.5 mV, narrow W keeps XS light
XM2  XS   REFN VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1   $ reference, same W as XM1 for G = 1
XM3  XR   REFP VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1   $ reference, mirror of XM2
XM4  XR   CINN VSS VSS sg13_lv_nmos w=4.4u   l=2u   ng=1   $ input, mirror of XM1

* cross-coupled NMOS
XM5  DS   RB   XS  VSS sg13_lv_nmos w=12u   l=0.5u  ng=4   $ 6 um2 halves the trip change over supply, M6 leaks while RB wins
XM6  DR   SB   XR  VSS sg13_lv_nmos w=12u   l=0.5u  ng=4   $ mirror of XM5

* latch switches
XM7  SB   CLKI DS  VSS sg13_lv_nmos w=8u    l=2u    ng=4   $ off through precharge, narrow for leakage, long L lowers the M5 gain
XM8  RB   CLKI DR  VSS sg13_lv_nmos w=8u    l=2u    ng=4   $ mirror of XM7

* precharge, off while CLKI is high
XM9  SB   CLKI VDD VDD sg13_lv_pmos w=2u   l=0.5u ng=1   $ precharge only, 5 us are available
XM12 RB   CLKI VDD VDD sg13_lv_pmos w=2u   l=0.5u ng=1   $ mirror of XM9

* cross-coupled PMOS
XM10 SB   RB   VDD VDD sg13_lv_pmos w=32u   l=0.71u ng=8   $ wide for a lower M5 gain, short L for less SB charge
XM11 RB   SB   VDD VDD sg13_lv_pmos w=32u   l=0.71u ng=8   $ mirror of XM10

.ends horvik_comparator_neg

.subckt horvik_analog_neg INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ THR5 THR4 THR3 THR2 THR1 THR0 DOUT VDD VSS

* signal path
XSW   INP INN VCM CAL CINP CINN VDD VSS                 horvik_input_switch
XCMP  CLKI CINP CINN REFP REFN SB RB VDD VSS            horvik_comparator_neg
XLAT  SB RB DOUT VDD VSS                                horvik_sr_latch
XCLK  CLK CLKI VDD VSS                                  horvik_clock_buffer

* reference, trim and threshold
XBIAS VBN VDD VSS                                       horvik_bias
XDAC  CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF THR5 THR4 THR3 THR2 THR1 THR0 CAL
+ VBN VCM REFP REFN VDD VSS horvik_dac

* decoupling on the comparator gates, MIM placed over the DAC array
* Every clock edge kicks about 0.1 V of gate charge into these 100 kOhm and
* 236 kOhm nodes. The shunt gates tie the inputs together in calibration only,
* so the kick moved the operating trip point with the trim code. One pF holds
* the kick under 10 mV, and 236 kOhm x 1 pF settles a code change to 0.05 mV
* in 1.4 us of the 5 us half period.
XDCP  CINP  VSS cap_cmim w=26u l=26u                    $ 1 pF, 26 um square
XDCN  CINN  VSS cap_cmim w=26u l=26u
XDRP  REFP  VSS cap_cmim w=26u l=26u
XDRN  REFN  VSS cap_cmim w=26u l=26u

* wire loads between blocks, Metal2 at about 0.1 fF/um
XCW01 CLKI  VSS cparasitic c=8f                         $ clock buffer to comparator, 80 um
XCW02 CINP  VSS cparasitic c=2f                         $ switch to comparator, 20 um
XCW03 CINN  VSS cparasitic c=2f
XCW04 REFP  VSS cparasitic c=10f                        $ DAC array edge to comparator, 100 um
XCW05 REFN  VSS cparasitic c=10f
XCW06 VBN   VSS cparasitic c=6f                         $ bias to DAC, 60 um
XCW07 VCM   VSS cparasitic c=15f                        $ pin to switches and DAC loads, 150 um
XCW08 SB    VSS cparasitic c=2f                         $ comparator to latch, 20 um
XCW09 RB    VSS cparasitic c=2f
XCW10 DOUT  VSS cparasitic c=5f                         $ latch to pin, 50 um
XCW11 INP   VSS cparasitic c=5f                         $ pin to switch, 50 um
XCW12 INN   VSS cparasitic c=5f
XCW13 CLK   VSS cparasitic c=5f                         $ pin to clock buffer, 50 um
XCW14 CAL   VSS cparasitic c=5f                         $ controller to switches, 50 um
XCW15 HALF  VSS cparasitic c=5f                         $ controller to DAC, 50 um
XCW16 CODE5 VSS cparasitic c=5f
XCW17 CODE4 VSS cparasitic c=5f
XCW18 CODE3 VSS cparasitic c=5f
XCW19 CODE2 VSS cparasitic c=5f
XCW20 CODE1 VSS cparasitic c=5f
XCW21 CODE0 VSS cparasitic c=5f
XCW22 THR5  VSS cparasitic c=5f                         $ threshold pins to DAC, 50 um
XCW23 THR4  VSS cparasitic c=5f
XCW24 THR3  VSS cparasitic c=5f
XCW25 THR2  VSS cparasitic c=5f
XCW26 THR1  VSS cparasitic c=5f
XCW27 THR0  VSS cparasitic c=5f

.ends horvik_analog_neg

.param vcm=0.6 lsb=0.05m

* The held code is bisected again after a 5 % supply move towards 1.26 V, and
* then after a 25 mV rise of VCM with the supply back at the corner's value.
.param supply_move={vdd > 1.26 ? -60m : 60m} vcm_move=25m

* Runs at seed 1 or 2, the run without mismatch among them, also bisect the
* trip at THR +16 and take three set-up decisions between the pattern and the
* supply move, which adds 100 us to their run. The control section sets
* THR_CASES from the seed before the run, so the other samples keep 1040 us.
VCASES THR_CASES 0 DC 0

* ------------------------------------------------------------------------------
* Supply, clock and reset
* ------------------------------------------------------------------------------

* The supply move is added in series, so VSUPPLY still carries the whole
* supply current. CLK, RST_N and the controller's outputs stay at the corner's
* vdd while the supply is moved, 60 mV from it at most.
VSUPPLY VDD  VDDM PWL(0 0 10u {vdd})
BSUPPLY VDDM 0 V = {supply_move} * v(SUPPLY_MOVE)
VCLK    CLKS 0 PULSE(0 {vdd} 10u 5n 5n 4.995u 10u)
RCLK    CLKS CLK   1k
VRST    RSTS 0 PWL(0 0 22.5u 0 22.505u {vdd})
RRST    RSTS RST_N 1k
CRST    RST_N 0 5f

* ------------------------------------------------------------------------------
* Detector: common mode through 20 kOhm, inputs through 100 kOhm
* ------------------------------------------------------------------------------

* The detector shares the supply, so its common mode ramps with VDD. Held at
* 0.6 V under a 0 V supply it forward-biases the wells of the PMOS switches and
* leaves CALN and CALP set by gate leakage alone, and the operating point then
* converged only through the transient fallback.
VVCM VCMS VCMM PWL(0 0 10u {vcm})
BVCM VCMM 0 V = {vcm_move} * v(VCM_MOVE)
RVCM VCMS VCM 20k
BDIFF VDIFF 0 V = {lsb} * (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)
+ + 64*v(d6) + 128*v(d7) + 256*v(d8) + 512*v(d9) - 1024*v(d10))
BINP INPS 0 V = v(VCMS) + v(VDIFF)/2
BINN INNS 0 V = v(VCMS) - v(VDIFF)/2
RINP INPS INP 100k
RINN INNS INN 100k

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 THR5 THR4 THR3 THR2 THR1 THR0 DOUT VDD 0 horvik_analog_neg
CDOUT DOUT 0 20f

* ------------------------------------------------------------------------------
* Step through the clock edges
* ------------------------------------------------------------------------------

* Every clock edge is taken in steps of at most 0.5 ns from 0.5 ns to 10 ns
* after its start, through the comparator's decision. A longer step across the
* decision can fail its Newton iteration, and a step that fails there is never
* recovered, because ngspice starts every retry of a compiled Verilog-A (OSDI)
* device from the failed iterate. This source only sets the breakpoints.
VSTEP STEP 0 PWL(0 0 10000n 0
+ 10000.50n 0 10001.00n 0 10001.50n 0 10002.00n 0 10002.50n 0 10003.00n 0 10003.50n 0
+ 10004.00n 0 10004.50n 0 10005.00n 0 10005.50n 0 10006.00n 0 10006.50n 0 10007.00n 0
+ 10007.50n 0 10008.00n 0 10008.50n 0 10009.00n 0 10009.50n 0 10010.00n 0 15000.50n 0
+ 15001.00n 0 15001.50n 0 15002.00n 0 15002.50n 0 15003.00n 0 15003.50n 0 15004.00n 0
+ 15004.50n 0 15005.00n 0 15005.50n 0 15006.00n 0 15006.50n 0 15007.00n 0 15007.50n 0
+ 15008.00n 0 15008.50n 0 15009.00n 0 15009.50n 0 15010.00n 0
+ 20000n 0) r=10000n
RSTEP STEP 0 1g

* ------------------------------------------------------------------------------
* Controller and stimulus in Icarus
* ------------------------------------------------------------------------------

ALOGIC [clk_d rst_d dout_d cases_d]
+ [cal_d half_d code5_d code4_d code3_d code2_d code1_d code0_d
+  trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d phase3_d phase2_d phase1_d phase0_d
+  d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d supply_move_d vcm_move_d
+  thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/horvik_slicer_logic.vvp"]

* pins into the logic
AIN [CLK RST_N DOUT] [clk_d rst_d dout_d] pin_in
.model pin_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=0.2n fall_delay=0.2n

* case input, 0 or 1 V at every corner
ACASES [THR_CASES] [cases_d] case_in
.model case_in adc_bridge in_low=0.3 in_high=0.7 rise_delay=0.2n fall_delay=0.2n

* controller outputs into the blocks' own input inverters
ACTL [cal_d half_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] cell_out
.model cell_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n

* threshold from the receiver's registers
ATHR [thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d] [THR5 THR4 THR3 THR2 THR1 THR0] cell_out

* readback pins, 10 fF each
AOUT [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d]
+ [TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_DONE] cell_out
CTRIM5 TRIM5 0 10f
CTRIM4 TRIM4 0 10f
CTRIM3 TRIM3 0 10f
CTRIM2 TRIM2 0 10f
CTRIM1 TRIM1 0 10f
CTRIM0 TRIM0 0 10f
CDONE  CAL_DONE 0 10f

* stimulus bits, 1 us edges
APHASE [phase3_d phase2_d phase1_d phase0_d] [PHASE3 PHASE2 PHASE1 PHASE0] cell_out
CPHASE3 PHASE3 0 10f
CPHASE2 PHASE2 0 10f
CPHASE1 PHASE1 0 10f
CPHASE0 PHASE0 0 10f
ASTIM [d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] stim_out
.model stim_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1u t_fall=1u

* supply and VCM moves, 5 us ramps
AMOVE [supply_move_d vcm_move_d] [SUPPLY_MOVE VCM_MOVE] move_out
.model move_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=5u t_fall=5u

* The controller's own supply current comes from its gate-level netlist on the
* kit's standard cells, which the post step simulates in a second ngspice run at
* this corner, driven by the VDD, CLK, RST_N and DOUT recorded here. Inside this
* deck the copy had not finished after 17 core-minutes, against 6 without it.
.save v(clk) v(rst_n) v(dout) v(cal_done) v(phase3) v(phase2) v(phase1) v(phase0) v(inp) v(inn)
+ i(vsupply) i(vvcm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd) v(vcm)
+ v(xdut.refp) v(xdut.refn) v(xdut.vbn) v(thr5) v(thr4) v(thr3) v(thr2) v(thr1) v(thr0) v(thr_cases)

* The first step of a clock edge after a long quiet stretch can stop the run
* with "timestep too small", so the step is held to 100 ns, which 21 runs at
* three corners passed; 50 ns cost 29 % of the points for 4 % of the time.
.control
set wr_singlescale
set wr_vecnames
if $seed = 1 | $seed = 2
  alter vcases dc = 1
  tran 100n 1140u 0 100n
else
  tran 100n 1040u 0 100n
end
wrdata slicer_waves.txt v(clk) v(rst_n) v(dout) v(cal_done) v(phase3) v(phase2) v(phase1) v(phase0) v(inp) v(inn) i(vsupply) i(vvcm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd) v(vcm) v(xdut.refp) v(xdut.refn) v(xdut.vbn) v(thr5) v(thr4) v(thr3) v(thr2) v(thr1) v(thr0) v(thr_cases)
.endc
