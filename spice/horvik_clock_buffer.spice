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
XMN4 CLKI N3  VSS VSS sg13_lv_nmos w=7.49u  l=0.13u ng=5  $ 0.62x the former width, NMOS leaks least at 0.13 um
XMP4 CLKI N3  VDD VDD sg13_lv_pmos w=16.86u l=0.2u  ng=12 $ 0.2 um leaks 0.56 nA/um at ff and 70 C, against 2.5 at 0.13 um

.ends horvik_clock_buffer
