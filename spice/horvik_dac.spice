* ------------------------------------------------------------------------------
* horvik_dac.spice : trim and threshold DACs on shared loads
* ------------------------------------------------------------------------------

* CODE[5:0] is offset binary from the controller, THR[5:0] two's complement
* from the receiver. Both arrays steer into REFP and REFN, so a threshold step
* equals a trim step but for the mismatch of the units.
.subckt horvik_dac CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF THR5 THR4 THR3 THR2 THR1 THR0 CAL
+ VBN VCM REFP REFN VDD VSS

XTRIM CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VSS VBN VC REFP REFN VDD VSS horvik_unit_array
XTHR  THRO5 THR4 THR3 THR2 THR1 THR0 CAL  VBN VC REFP REFN VDD VSS horvik_unit_array
XLOAD HALF VBN VC VCM REFP REFN VDD VSS                               horvik_dac_loads

* sign bit to offset binary
XTSA  THRO5 THR5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ least width against leakage
XTSB  THRO5 THR5 VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1

.ends horvik_dac
