* ------------------------------------------------------------------------------
* horvik_input_switch.spice : series and shunt input transmission gates
* ------------------------------------------------------------------------------

.subckt horvik_input_switch INP INN VCM CAL CINP CINN VDD VSS

* CAL input inverters
XMN1 CALN CAL  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ light load on the controller bridge
XMP1 CALN CAL  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2 CALP CALN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ drives eight switch gates, about 10 fF
XMP2 CALP CALN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* series gates, on in operation
XMN3 INP  CALN CINP VSS sg13_lv_nmos w=1u l=0.5u ng=1  $ long channel for a lower threshold at 1.08 V
XMP3 INP  CALP CINP VDD sg13_lv_pmos w=2u l=0.5u ng=1  $ carries the gate at 0.75 V common mode
XMN4 INN  CALN CINN VSS sg13_lv_nmos w=1u l=0.5u ng=1  $ mirror of XMN3
XMP4 INN  CALP CINN VDD sg13_lv_pmos w=2u l=0.5u ng=1  $ mirror of XMP3

* shunt gates to VCM, on in calibration
XMN5 VCM  CALP CINP VSS sg13_lv_nmos w=1u l=0.5u ng=1  $ same size as the series gate, so kickback is alike in both modes
XMP5 VCM  CALN CINP VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMN6 VCM  CALP CINN VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMP6 VCM  CALN CINN VDD sg13_lv_pmos w=2u l=0.5u ng=1

.ends horvik_input_switch
