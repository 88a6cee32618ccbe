* ------------------------------------------------------------------------------
* horvik_clock_buffer.spice : comparator clock driver, four stages
* ------------------------------------------------------------------------------

.subckt horvik_clock_buffer CLK CLKI VDD VSS

* stage 1, small load on the CLK pin
XMN1 N1   CLK VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ input load about 2 fF
XMP1 N1   CLK VDD VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1   $ 2x for equal edges

* stage 2
XMN2 N2   N1  VSS VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1   $ taper of 3
XMP2 N2   N1  VDD VDD sg13_lv_pmos w=3.0u  l=0.13u ng=2

* stage 3
XMN3 N3   N2  VSS VSS sg13_lv_nmos w=4.5u  l=0.13u ng=3   $ taper of 3
XMP3 N3   N2  VDD VDD sg13_lv_pmos w=9.0u  l=0.13u ng=6

* stage 4, drives about 0.4 pF of M7 to M9 and M12 gates
XMN4 CLKI N3  VSS VSS sg13_lv_nmos w=12u   l=0.13u ng=8   $ 0.5 ns fall into 0.4 pF at ss 1.08 V
XMP4 CLKI N3  VDD VDD sg13_lv_pmos w=27u   l=0.13u ng=18  $ 0.5 ns rise, PMOS 2.2x weaker

.ends horvik_clock_buffer
