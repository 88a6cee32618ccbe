* ------------------------------------------------------------------------------
* horvik_clock_buffer.spice : comparator clock driver, four stages
* ------------------------------------------------------------------------------

.subckt horvik_clock_buffer CLK CLKI VDD VSS

* stage 1, small load on the CLK pin
XMN1 N1   CLK VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ input load about 2 fF
XMP1 N1   CLK VDD VDD sg13_lv_pmos w=1.0u  l=0.2u  ng=1   $ 2x, at 0.2 um for a quarter of the leakage at fast

* stage 2
XMN2 N2   N1  VSS VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1   $ taper of 3
XMP2 N2   N1  VDD VDD sg13_lv_pmos w=3.0u  l=0.2u  ng=2   $ 0.2 um: 0.56 nA/um off at fast, 2.5 at 0.13 um

* stage 3
XMN3 N3   N2  VSS VSS sg13_lv_nmos w=4.5u  l=0.13u ng=3   $ taper of 3
XMP3 N3   N2  VDD VDD sg13_lv_pmos w=9.0u  l=0.2u  ng=6   $ off half of every period, 0.2 um saves 14 nA at fast

* stage 4, drives the gates of M7, M8 (16 um2 each), M9 and M12 and their gate leakage
XMN4 CLKI N3  VSS VSS sg13_lv_nmos w=7.49u  l=0.13u ng=5  $ 0.62x the former width, NMOS leaks least at 0.13 um
XMP4 CLKI N3  VDD VDD sg13_lv_pmos w=16.86u l=0.2u  ng=12 $ 0.2 um leaks 0.56 nA/um at ff and 70 C, against 2.5 at 0.13 um

.ends horvik_clock_buffer
