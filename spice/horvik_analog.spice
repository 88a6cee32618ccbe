* ------------------------------------------------------------------------------
* horvik_analog.spice : slicer analog top with estimated wire loads
* ------------------------------------------------------------------------------

.subckt horvik_analog INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ THR5 THR4 THR3 THR2 THR1 THR0 DOUT VDD VSS

* signal path
XSW   INP INN VCM CAL CINP CINN VDD VSS                 horvik_input_switch
XCMP  CLKI CINP CINN REFP REFN SB RB VDD VSS            horvik_comparator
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

.ends horvik_analog
