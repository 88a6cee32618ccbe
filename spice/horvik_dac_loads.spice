* ------------------------------------------------------------------------------
* horvik_dac_loads.spice : DAC loads, cascode level VC and half cell
* ------------------------------------------------------------------------------

.subckt horvik_dac_loads HALF VBN VC VCM REFP REFN VDD VSS

* ------------------------------------------------------------------------------
* Cascode level VC
* ------------------------------------------------------------------------------

* The unit sinks are cascoded by their switches, whose gates are driven to VC.
* VC is one switch VGS above a diode-connected unit, so every unit drain sits at
* VBN, as the 20-unit diode in the bias does, whatever REFP and REFN are.
*
* VC charges only once the bias runs, about 150 us after the supply ramp at
* slow. A 1 pF lift from VDD that held VC up during the ramp also coupled every
* supply move into VC, and REFP - REFN then drifted by 85 uV over the next 70 us
* at fast, so VC has no capacitor to VDD.
XMUR PR   VBN VSS VSS sg13_lv_nmos w=0.5u l=90u  ng=1     $ one unit
XMPR PR   PR  VDD VDD sg13_lv_pmos w=1u   l=20u  ng=1     $ mirror diode
XMPC VC   PR  VDD VDD sg13_lv_pmos w=1u   l=20u  ng=1 m=4 $ four units, so pass leakage moves VC by under 2 mV
XMRA VC   VC  Z   VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=4 $ replica of four unit switches
XMRB Z    Z   VSS VSS sg13_lv_nmos w=0.5u l=90u  ng=1 m=4 $ replica of four unit sinks, Z near VBN

* A threshold change from -32 to +31 turns on 63 switch gates at once, and
* their charge comes from VC, which four unit currents refill in microseconds.
* The reservoir holds VC within 10 mV through that change.
XCVC VC   VSS cap_cmim w=37u l=37u                         $ 2 pF reservoir over the arrays

* ------------------------------------------------------------------------------
* Half cell, HALF high puts it on REFP
* ------------------------------------------------------------------------------

XIHA  SHB  HALF  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ least width against leakage, as in the arrays
XIHB  SHB  HALF  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XIHC  SHT  SHB   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XIHD  SHT  SHB   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1
XGHA  SHN  SHB   MHN  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ stacked passes, as in the unit arrays
XGHA2 MHN  SHB   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHB  SHN  SHT   LHN  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHB2 LHN  SHT   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHC  SHP  SHT   MHP  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHC2 MHP  SHT   VC   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHD  SHP  SHB   LHP  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGHD2 LHP  SHB   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* The half unit is two units in series. One device of 180 um pumped its
* floating drain to 2.8 V in simulation while VBN rose at start-up.
XMUH  DH   VBN DHM VSS sg13_lv_nmos w=0.5u  l=90u  ng=1     $ half unit, same width so it tracks
XMUH2 DHM  VBN VSS VSS sg13_lv_nmos w=0.5u  l=90u  ng=1
XSPH  REFP SHP DH  VSS sg13_lv_nmos w=0.3u l=0.52u ng=1     $ half density
XSNH  REFN SHN DH  VSS sg13_lv_nmos w=0.3u l=0.52u ng=1

* ------------------------------------------------------------------------------
* Loads to VCM
* ------------------------------------------------------------------------------

* Both arrays sink through the loads, so REFP and REFN sit about 40 mV lower and
* G fell by 5 %. Segments 7 % longer than R_B's restored the trim range at ff and
* 70 C with wcs passives, where 17.8 um segments gave 28.6 mV against 30 mV.
XRLP  VCM  REFP VSS rhigh w=0.5u l=19.1u b=3                $ R_L, 4 segments, 7 % longer than R_B's
XRLN  VCM  REFN VSS rhigh w=0.5u l=19.1u b=3

* wire loads
XCW1  VC   VSS cparasitic c=10f                             $ VC to both arrays, 100 um
XCW2  REFP VSS cparasitic c=5f
XCW3  REFN VSS cparasitic c=5f
XCW4  VCM  VSS cparasitic c=10f                             $ return line of the loads, 100 um

.ends horvik_dac_loads
