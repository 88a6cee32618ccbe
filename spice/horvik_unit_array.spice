* ------------------------------------------------------------------------------
* horvik_unit_array.spice : 6-bit unit array of the trim and threshold DACs
* ------------------------------------------------------------------------------

* B[5:0] is offset binary, 100000 at mid scale. MID high forces mid scale.
.subckt horvik_unit_array B5 B4 B3 B2 B1 B0 MID VBN VC REFP REFN VDD VSS

* ------------------------------------------------------------------------------
* Inputs, forced to mid scale while MID is high
* ------------------------------------------------------------------------------

* The threshold array has MID on CAL, so the calibration trims the offset with
* that array at mid scale whatever THR holds. The trim array has MID on VSS.
* The logic is drawn at the kit's least width. At ff and 70 C its off devices set
* the array's supply current, and the second array at the inverter widths of the
* first cut took the analog blocks to 1.197 uW against the 1.2 uW of their row.
XIMA  MIDB  MID   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ light load on CAL
XIMB  MIDB  MID   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1

* C5B = not (B5 or MID), NOR2
XI5A  C5B   B5    VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ light load on the controller bridge
XI5B  C5B   MID   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI5C  P5I   B5    VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ series pair at the inverter's width, speed does not matter
XI5D  C5B   MID   P5I VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1

* CkB = not (Bk and not MID), NAND2
XI4A  C4B   B4    N4I VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI4B  N4I   MIDB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI4C  C4B   B4    VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XI4D  C4B   MIDB  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XI3A  C3B   B3    N3I VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI3B  N3I   MIDB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI3C  C3B   B3    VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XI3D  C3B   MIDB  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Thermometer decoder of B[5:3]
* ------------------------------------------------------------------------------

* The three MSBs switch seven equal groups of 8 units in thermometer order. The
* major carry then trades 8 units for 7 instead of 32 for 31, which halves the
* mismatch error of the largest step.

* t0 = c5 | c4 | c3, NAND3 of the inverted bits
XD0A  T0T  C5B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ static logic, settles within microseconds
XD0B  T0T  C4B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD0C  T0T  C3B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD0D  T0T  C5B  N0A  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ stack of three, speed does not matter
XD0E  N0A  C4B  N0B  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD0F  N0B  C3B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* t1 = c5 | c4, NAND2
XD1A  T1T  C5B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD1B  T1T  C4B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD1C  T1T  C5B  N1A  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD1D  N1A  C4B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* t2 = c5 | (c4 & c3), OAI21
XD2A  T2T  C5B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD2B  T2T  C4B  P2A  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD2C  P2A  C3B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD2D  T2T  C5B  N2A  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2E  N2A  C4B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2F  N2A  C3B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* t3 = c5
XD3A  T3T  C5B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD3B  T3T  C5B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1

* t4 = c5 & (c4 | c3), AOI21
XD4A  P4A  C5B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD4B  T4T  C4B  P4A  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD4C  T4T  C3B  P4A  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD4D  T4T  C5B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD4E  T4T  C4B  N4A  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD4F  N4A  C3B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* t5 = c5 & c4, NOR2
XD5A  P5A  C5B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD5B  T5T  C4B  P5A  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD5C  T5T  C5B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD5D  T5T  C4B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* t6 = c5 & c4 & c3, NOR3
XD6A  P6A  C5B  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ stack of three, speed does not matter
XD6B  P6B  C4B  P6A  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD6C  T6T  C3B  P6B  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XD6D  T6T  C5B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD6E  T6T  C4B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD6F  T6T  C3B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* complements TkB
XB0A  T0B  T0T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XB0B  T0B  T0T  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XB1A  T1B  T1T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XB1B  T1B  T1T  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XB2A  T2B  T2T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XB2B  T2B  T2T  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XB3A  T3B  T3T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XB3B  T3B  T3T  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XB4A  T4B  T4T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XB4B  T4B  T4T  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XB5A  T5B  T5T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XB5B  T5B  T5T  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XB6A  T6B  T6T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XB6B  T6B  T6T  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Switch gate drivers
* ------------------------------------------------------------------------------

* TkT and TkB select VC or VSS for the switch gates TkN (REFN side) and TkP
* (REFP side) of the thermometer groups, SkT and SkB those of the binary groups.
* Every path from VC to VSS crosses two off devices. VC is a weak-inversion node
* of several MOhm, and single off shunts loaded it by a code-dependent leakage
* that moved every unit drain and spread the steps by 0.6 mV at ff and 70 C.
* Longer pass devices leak more in this kit, not less, so they stay at 0.13 um.
XGT0A  T0N  T0T  Q0N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ NMOS pass, VC is at most 0.55 V
XGT0A2 Q0N  T0T  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ stacked, a single off pass leaks 0.15 nA at ff and 70 C
XGT0B  T0N  T0B  R0N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT0B2 R0N  T0B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT0C  T0P  T0B  Q0P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT0C2 Q0P  T0B  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT0D  T0P  T0T  R0P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT0D2 R0P  T0T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XGT1A  T1N  T1T  Q1N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT1A2 Q1N  T1T  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT1B  T1N  T1B  R1N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT1B2 R1N  T1B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT1C  T1P  T1B  Q1P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT1C2 Q1P  T1B  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT1D  T1P  T1T  R1P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT1D2 R1P  T1T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XGT2A  T2N  T2T  Q2N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT2A2 Q2N  T2T  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT2B  T2N  T2B  R2N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT2B2 R2N  T2B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT2C  T2P  T2B  Q2P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT2C2 Q2P  T2B  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT2D  T2P  T2T  R2P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT2D2 R2P  T2T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XGT3A  T3N  T3T  Q3N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT3A2 Q3N  T3T  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT3B  T3N  T3B  R3N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT3B2 R3N  T3B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT3C  T3P  T3B  Q3P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT3C2 Q3P  T3B  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT3D  T3P  T3T  R3P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT3D2 R3P  T3T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XGT4A  T4N  T4T  Q4N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT4A2 Q4N  T4T  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT4B  T4N  T4B  R4N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT4B2 R4N  T4B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT4C  T4P  T4B  Q4P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT4C2 Q4P  T4B  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT4D  T4P  T4T  R4P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT4D2 R4P  T4T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XGT5A  T5N  T5T  Q5N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT5A2 Q5N  T5T  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT5B  T5N  T5B  R5N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT5B2 R5N  T5B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT5C  T5P  T5B  Q5P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT5C2 Q5P  T5B  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT5D  T5P  T5T  R5P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT5D2 R5P  T5T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XGT6A  T6N  T6T  Q6N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT6A2 Q6N  T6T  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT6B  T6N  T6B  R6N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT6B2 R6N  T6B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT6C  T6P  T6B  Q6P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT6C2 Q6P  T6B  VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT6D  T6P  T6T  R6P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGT6D2 R6P  T6T  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* binary LSBs, SkB = not (Bk and not MID) and SkT its complement
XI2A  S2B  B2    N2I VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI2B  N2I  MIDB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI2C  S2B  B2    VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XI2D  S2B  MIDB  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XI2E  S2T  S2B   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI2F  S2T  S2B   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XG2A  S2N  S2T   M2N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2A2 M2N  S2T   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2B  S2N  S2B   L2N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2B2 L2N  S2B   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2C  S2P  S2B   M2P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2C2 M2P  S2B   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2D  S2P  S2T   L2P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2D2 L2P  S2T   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XI1A  S1B  B1    N1I VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI1B  N1I  MIDB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI1C  S1B  B1    VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XI1D  S1B  MIDB  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XI1E  S1T  S1B   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI1F  S1T  S1B   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XG1A  S1N  S1T   M1N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1A2 M1N  S1T   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1B  S1N  S1B   L1N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1B2 L1N  S1B   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1C  S1P  S1B   M1P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1C2 M1P  S1B   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1D  S1P  S1T   L1P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1D2 L1P  S1T   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XI0A  S0B  B0    N0I VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI0B  N0I  MIDB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI0C  S0B  B0    VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XI0D  S0B  MIDB  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XI0E  S0T  S0B   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI0F  S0T  S0B   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XG0A  S0N  S0T   M0N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0A2 M0N  S0T   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0B  S0N  S0B   L0N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0B2 L0N  S0B   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0C  S0P  S0B   M0P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0C2 M0P  S0B   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0D  S0P  S0T   L0P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0D2 L0P  S0T   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Unit sinks, 0.5u x 90u a finger, mirrored from VBN
* ------------------------------------------------------------------------------

* Each group is one device with a finger per unit, so its single mismatch draw
* has the group's gate area, which is the spread of its units drawn apart, and
* every finger keeps the unit's narrow-width behaviour.
XUT0   DT0  VBN VSS VSS sg13_lv_nmos w=4u    l=90u ng=8  $ 8 units, 45 um2 each for 0.45 mV 3-sigma at the major carry
XUT1   DT1  VBN VSS VSS sg13_lv_nmos w=4u    l=90u ng=8
XUT2   DT2  VBN VSS VSS sg13_lv_nmos w=4u    l=90u ng=8
XUT3   DT3  VBN VSS VSS sg13_lv_nmos w=4u    l=90u ng=8
XUT4   DT4  VBN VSS VSS sg13_lv_nmos w=4u    l=90u ng=8
XUT5   DT5  VBN VSS VSS sg13_lv_nmos w=4u    l=90u ng=8
XUT6   DT6  VBN VSS VSS sg13_lv_nmos w=4u    l=90u ng=8
XU2    D2   VBN VSS VSS sg13_lv_nmos w=2u    l=90u ng=4
XU1    D1   VBN VSS VSS sg13_lv_nmos w=1u    l=90u ng=2
XU0    D0   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XUD    VSS  VSS VSS VSS sg13_lv_nmos w=4u    l=90u ng=8  $ edge dummies of the array

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

* a 0.3u x 0.26u finger per unit, so every finger runs at the replica's density
XSPT0 REFP T0P DT0 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSNT0 REFN T0N DT0 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSPT1 REFP T1P DT1 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSNT1 REFN T1N DT1 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSPT2 REFP T2P DT2 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSNT2 REFN T2N DT2 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSPT3 REFP T3P DT3 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSNT3 REFN T3N DT3 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSPT4 REFP T4P DT4 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSNT4 REFN T4N DT4 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSPT5 REFP T5P DT5 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSNT5 REFN T5N DT5 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSPT6 REFP T6P DT6 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSNT6 REFN T6N DT6 VSS sg13_lv_nmos w=2.4u l=0.26u ng=8
XSP2  REFP S2P D2  VSS sg13_lv_nmos w=1.2u l=0.26u ng=4
XSN2  REFN S2N D2  VSS sg13_lv_nmos w=1.2u l=0.26u ng=4
XSP1  REFP S1P D1  VSS sg13_lv_nmos w=0.6u l=0.26u ng=2
XSN1  REFN S1N D1  VSS sg13_lv_nmos w=0.6u l=0.26u ng=2
XSP0  REFP S0P D0  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
XSN0  REFN S0N D0  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1

* wire loads
XCW1  VBN  VSS cparasitic c=20f                             $ gate line across the array, 200 um
XCW2  VC   VSS cparasitic c=10f                             $ switch gate supply, 100 um
XCW3  DT0  VSS cparasitic c=2f                              $ drain line of a group of 8, 20 um
XCW4  DT1  VSS cparasitic c=2f
XCW5  DT2  VSS cparasitic c=2f
XCW6  DT3  VSS cparasitic c=2f
XCW7  DT4  VSS cparasitic c=2f
XCW8  DT5  VSS cparasitic c=2f
XCW9  DT6  VSS cparasitic c=2f
XCW10 REFP VSS cparasitic c=5f
XCW11 REFN VSS cparasitic c=5f
XCW12 C5B  VSS cparasitic c=2f                              $ decoder input, runs to seven gates

.ends horvik_unit_array
