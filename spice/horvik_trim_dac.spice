* ------------------------------------------------------------------------------
* horvik_trim_dac.spice : signed 6-bit current-steering trim DAC
* ------------------------------------------------------------------------------

.subckt horvik_trim_dac CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VBN VCM REFP REFN VDD VSS

* ------------------------------------------------------------------------------
* Cascode level VC
* ------------------------------------------------------------------------------

* The unit sinks are cascoded by their switches, whose gates are driven to VC.
* VC is one switch VGS above a diode-connected unit, so every unit drain sits at
* VBN, as the 20-unit diode in the bias does, whatever REFP and REFN are.
XMUR PR   VBN VSS VSS sg13_lv_nmos w=0.5u l=90u  ng=1     $ one unit
XMPR PR   PR  VDD VDD sg13_lv_pmos w=1u   l=20u  ng=1     $ mirror diode
XMPC VC   PR  VDD VDD sg13_lv_pmos w=1u   l=20u  ng=1 m=2 $ two units, far above the pass leakage at ff and 70 C
XMRA VC   VC  Z   VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=2 $ replica of a unit switch
XMRB Z    Z   VSS VSS sg13_lv_nmos w=0.5u l=90u  ng=1 m=2 $ replica of a unit sink, Z near VBN
XCVC VC   VSS cap_cmim w=10u l=10u                         $ 150 fF against the charge of the switch gates

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------

* two inverters on VDD give SkB (not CODEk) and SkT (CODEk), which select
* VC or VSS for the switch gates SkN (REFN side) and SkP (REFP side)
XI5A  S5B  CODE5 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ light load on the controller bridge
XI5B  S5B  CODE5 VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XI5C  S5T  S5B   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI5D  S5T  S5B   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XG5A  S5N  S5T   M5N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ NMOS pass, VC is at most 0.55 V
XG5A2 M5N  S5T   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ stacked, a single off pass leaks 0.2 nA at ff and 70 C
XG5B  S5N  S5B   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG5C  S5P  S5B   M5P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG5C2 M5P  S5B   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG5D  S5P  S5T   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XI4A  S4B  CODE4 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI4B  S4B  CODE4 VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XI4C  S4T  S4B   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI4D  S4T  S4B   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XG4A  S4N  S4T   M4N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG4A2 M4N  S4T   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG4B  S4N  S4B   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG4C  S4P  S4B   M4P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG4C2 M4P  S4B   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG4D  S4P  S4T   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XI3A  S3B  CODE3 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI3B  S3B  CODE3 VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XI3C  S3T  S3B   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI3D  S3T  S3B   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XG3A  S3N  S3T   M3N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG3A2 M3N  S3T   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG3B  S3N  S3B   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG3C  S3P  S3B   M3P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG3C2 M3P  S3B   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG3D  S3P  S3T   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XI2A  S2B  CODE2 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI2B  S2B  CODE2 VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XI2C  S2T  S2B   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI2D  S2T  S2B   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XG2A  S2N  S2T   M2N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2A2 M2N  S2T   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2B  S2N  S2B   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2C  S2P  S2B   M2P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2C2 M2P  S2B   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG2D  S2P  S2T   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XI1A  S1B  CODE1 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI1B  S1B  CODE1 VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XI1C  S1T  S1B   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI1D  S1T  S1B   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XG1A  S1N  S1T   M1N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1A2 M1N  S1T   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1B  S1N  S1B   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1C  S1P  S1B   M1P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1C2 M1P  S1B   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG1D  S1P  S1T   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

XI0A  S0B  CODE0 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI0B  S0B  CODE0 VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XI0C  S0T  S0B   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XI0D  S0T  S0B   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XG0A  S0N  S0T   M0N  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0A2 M0N  S0T   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0B  S0N  S0B   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0C  S0P  S0B   M0P  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0C2 M0P  S0B   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XG0D  S0P  S0T   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* HALF is the other way round, a 1 puts the half cell on REFP
XIHA  SHB  HALF  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XIHB  SHB  HALF  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XIHC  SHT  SHB   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XIHD  SHT  SHB   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XGHA  SHN  SHB   MHN  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHA2 MHN  SHB   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHB  SHN  SHT   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHC  SHP  SHT   MHP  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHC2 MHP  SHT   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHD  SHP  SHB   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Unit sinks, 0.5u x 90u each, mirrored from VBN
* ------------------------------------------------------------------------------

* Every unit is its own instance, because the kit draws one width error per
* instance and a device with m units would share it across the whole group.
XU5_01  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1  $ 45 um2 a unit for 0.45 mV 3-sigma at the major carry
XU5_02  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_03  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_04  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_05  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_06  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_07  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_08  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_09  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_10  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_11  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_12  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_13  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_14  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_15  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_16  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_17  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_18  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_19  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_20  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_21  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_22  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_23  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_24  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_25  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_26  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_27  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_28  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_29  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_30  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_31  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU5_32  D5   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1

XU4_01  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_02  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_03  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_04  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_05  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_06  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_07  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_08  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_09  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_10  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_11  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_12  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_13  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_14  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_15  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU4_16  D4   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1

XU3_01  D3   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU3_02  D3   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU3_03  D3   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU3_04  D3   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU3_05  D3   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU3_06  D3   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU3_07  D3   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU3_08  D3   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1

XU2_01  D2   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU2_02  D2   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU2_03  D2   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU2_04  D2   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1

XU1_01  D1   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XU1_02  D1   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1

XU0_01  D0   VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1
XMUH  DH   VBN VSS VSS sg13_lv_nmos w=0.5u  l=180u ng=1 m=1 $ half unit, same width so it tracks
XMUD  VSS  VSS VSS VSS sg13_lv_nmos w=0.5u  l=90u ng=1 m=16  $ edge dummies of the unit array

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

* one 0.3u x 0.26u switch per unit, so every switch runs at the replica's density
XSP5  REFP S5P D5  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=32
XSN5  REFN S5N D5  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=32
XSP4  REFP S4P D4  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=16
XSN4  REFN S4N D4  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=16
XSP3  REFP S3P D3  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=8
XSN3  REFN S3N D3  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=8
XSP2  REFP S2P D2  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=4
XSN2  REFN S2N D2  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=4
XSP1  REFP S1P D1  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=2
XSN1  REFN S1N D1  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=2
XSP0  REFP S0P D0  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1
XSN0  REFN S0N D0  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1
XSPH  REFP SHP DH  VSS sg13_lv_nmos w=0.3u l=0.52u ng=1 m=1  $ half density
XSNH  REFN SHN DH  VSS sg13_lv_nmos w=0.3u l=0.52u ng=1 m=1

* ------------------------------------------------------------------------------
* Loads to VCM
* ------------------------------------------------------------------------------

XRLP  VCM  REFP VSS rhigh w=0.5u l=17.8u b=3                $ R_L, 4 segments of the R_B segment
XRLN  VCM  REFN VSS rhigh w=0.5u l=17.8u b=3

* wire loads
XCW1  VBN  VSS cparasitic c=20f                             $ gate line across the unit array, 200 um
XCW2  VC   VSS cparasitic c=10f                             $ switch gate supply, 100 um
XCW3  D5   VSS cparasitic c=5f
XCW4  D4   VSS cparasitic c=4f
XCW5  REFP VSS cparasitic c=5f
XCW6  REFN VSS cparasitic c=5f

.ends horvik_trim_dac
