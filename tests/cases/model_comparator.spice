* model_comparator.spice : extracted-style comparator for the model bench tests
.subckt horvik_clock_buffer CLK CLKI VDD VSS
X0 CLKI CINP VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt horvik_comparator CLKI CINP CINN REFP REFN SB RB VDD VSS
X7 XS CLKI VSS VSS sg13_lv_nmos w=4u l=0.5u
X3 N2 CINN XS VSS sg13_lv_nmos w=2u l=2u
X4 N1 CINP XS VSS sg13_lv_nmos w=2u l=2u
X5 N1 CINP XS VSS sg13_lv_nmos w=2u l=2u
C1 SB VSS 1f
.ends
