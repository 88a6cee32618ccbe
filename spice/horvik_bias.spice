* ------------------------------------------------------------------------------
* horvik_bias.spice : PTAT and CTAT bias with start-ups and VBN
* ------------------------------------------------------------------------------

.subckt horvik_bias VBN VDD VSS

* ------------------------------------------------------------------------------
* Beta-multiplier core, K = 8
* ------------------------------------------------------------------------------

* The weak-inversion current of these NMOS rises about 5 % per 100 mV of drain
* voltage, so XM1 and XM2 are given equal drain voltages. XMC2 is K times XMC1
* and so lifts B2 by UT ln K above NG, which is the voltage across XRB.
* XM1 sits near moderate inversion to keep NG above 4 UT at ff and 70 C. That
* raises NS about 16 % above UT ln K at every corner, and XRB is sized for it.
XM1  NG  NG  VSS VSS sg13_lv_nmos w=2u   l=8u  ng=1       $ IC near 0.4
XM2  B2  NG  NS  VSS sg13_lv_nmos w=2u   l=8u  ng=1 m=8   $ K = 8, bulk on VSS so n drops out
XMC1 A   A   NG  VSS sg13_lv_nmos w=2u   l=2u  ng=1       $ diode cascode, saturated at every corner
XMC2 PD  A   B2  VSS sg13_lv_nmos w=2u   l=2u  ng=1 m=8   $ K times XMC1, holds B2 at NG + UT ln K
XRB  NS  VSS VSS rhigh w=0.5u l=17.8u b=20                 $ R_B, 21 segments, 1.25 MOhm for 50 nA at 27 C

* PMOS mirror, moderate inversion and long for a low output conductance
XM3  PD  PD  VDD VDD sg13_lv_pmos w=2u   l=30u ng=1       $ 60 um2, 0.3 mV sigma(Vt)
XM4  A   PD  VDD VDD sg13_lv_pmos w=2u   l=30u ng=1

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* X is held low by XCX while VDD ramps, so XMS injects into NG until XM7 copies
* the running core current and charges X to VDD. Nothing flows after that.
XMS  NG  X   VDD VDD sg13_lv_pmos w=0.3u l=2u  ng=1       $ a few uA while X is low
XM7  X   PD  VDD VDD sg13_lv_pmos w=2u   l=30u ng=1       $ same as XM3, releases X within a few us
XCX  X   VSS cap_cmim w=10u l=10u                          $ 150 fF, far above the gate load of XMS

* ------------------------------------------------------------------------------
* CTAT loop
* ------------------------------------------------------------------------------

* The gate-source voltage of XN1 sits across XRC and XN2 closes the loop, so
* the loop current falls with temperature while the core current rises. Both
* resistors are the same rhigh as the DAC loads, so the sum through XM5 and XM9
* sets a trim step whose slope follows the length of XRC and the ratio of XM9.
* The step falls by up to 1 % from 0 C to 70 C, against a comparator gain G
* that rises by up to 4 % over the same range at ss and 1.08 V.
* The loop holds only while V(G1) stays well above n UT, because its gain is
* V(G1) / n UT. XN1 is long and narrow for that, so V(G1) keeps 0.1 V at ff,
* 70 C and high rhigh. Keep its gate area small, since devices of 64 um2 and
* more made the loop ring.
XN1  D1  G1  VSS VSS sg13_lv_nmos w=1.5u l=16u ng=1       $ 0.19 V and -0.8 mV/K at 32 nA, 24 um2
XN2  PC  D1  G1  VSS sg13_lv_nmos w=2u   l=2u  ng=1       $ closes the loop, saturated at every corner
XRC  G1  VSS VSS rhigh w=0.5u l=17.8u b=100               $ R_C, 101 segments as in XRB, 6.0 MOhm at 27 C
XP1  PC  PC  VDD VDD sg13_lv_pmos w=2u   l=30u ng=1       $ same as XM3
XP2  D1  PC  VDD VDD sg13_lv_pmos w=2u   l=30u ng=1       $ returns the loop current to XN1

* start-up, as for the core
XSC  D1  XC  VDD VDD sg13_lv_pmos w=0.3u l=2u  ng=1       $ lifts the gate of XN2 while XC is low
XP3  XC  PC  VDD VDD sg13_lv_pmos w=2u   l=30u ng=1       $ charges XC once the loop runs
XCC  XC  VSS cap_cmim w=10u l=10u                          $ 150 fF

* ------------------------------------------------------------------------------
* DAC gate voltage
* ------------------------------------------------------------------------------

XM5  VBN PD  VDD VDD sg13_lv_pmos w=2u   l=30u ng=1       $ PTAT share, 50 nA at 27 C
XM9  VBN PC  VDD VDD sg13_lv_pmos w=3u   l=30u ng=1       $ CTAT share, 1.5 loop currents, 48 nA at 27 C
XM6  VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=90u ng=1 m=37  $ 37 DAC units for 97 nA, so a unit sinks 2.6 nA

* VBN carries about 25 pF of unit gates, which 50 nA alone charges in over 100 us.
* XMB adds ten times the core current through XMG until XMD, four units, sinks
* more than XM8 supplies, about 40 mV below the final VBN. XMG then opens and
* the branch draws only the XM8 current.
XM8  Y   PD  VDD VDD sg13_lv_pmos w=0.3u l=60u ng=1       $ about 3 nA
XMD  Y   VBN VSS VSS sg13_lv_nmos w=0.5u l=90u ng=1 m=4   $ four units
XMB  BB  PD  VDD VDD sg13_lv_pmos w=0.5u l=7.5u ng=1 m=10 $ ten core currents, same W/L as XM3
XMG  BB  Y   VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1     $ boost switch, small gate so Y is quick

* wire loads
XCW1 NG  VSS cparasitic c=3f
XCW2 PD  VSS cparasitic c=3f
XCW3 NS  VSS cparasitic c=2f
XCW4 A   VSS cparasitic c=2f
XCW5 G1  VSS cparasitic c=2f
XCW6 PC  VSS cparasitic c=3f

.ends horvik_bias
