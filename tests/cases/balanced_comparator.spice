* ------------------------------------------------------------------------------
* horvik_comparator.spice : Lewis-Gray dynamic comparator, triode input pairs
* ------------------------------------------------------------------------------

.subckt horvik_comparator CLKI CINP CINN REFP REFN SB RB VDD VSS

* triode input and reference pairs
XM1  XS   CINP VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1   $ input, 8 um2 for 2.5 mV, narrow W keeps XS light
XM2  XS   REFN VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1   $ reference, same W as XM1 for G = 1
XM3  XR   REFP VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1   $ reference, mirror of XM2
XM4  XR   CINN VSS VSS sg13_lv_nmos w=4u   l=2u   ng=1   $ input, mirror of XM1

* cross-coupled NMOS
XM5  DS   RB   XS  VSS sg13_lv_nmos w=8u   l=0.5u ng=2   $ short L halves its offset gain, 8 um2
XM6  DR   SB   XR  VSS sg13_lv_nmos w=8u   l=0.5u ng=2   $ mirror of XM5

* latch switches
XM7  SB   CLKI DS  VSS sg13_lv_nmos w=32u  l=0.5u ng=8   $ low on resistance lowers offset, 16 um2
XM8  RB   CLKI DR  VSS sg13_lv_nmos w=32u  l=0.5u ng=8   $ mirror of XM7

* precharge, off while CLKI is high
XM9  SB   CLKI VDD VDD sg13_lv_pmos w=2u   l=0.5u ng=1   $ precharge only, 5 us are available
XM12 RB   CLKI VDD VDD sg13_lv_pmos w=2u   l=0.5u ng=1   $ mirror of XM9

* cross-coupled PMOS
XM10 SB   RB   VDD VDD sg13_lv_pmos w=16u  l=1u   ng=4   $ 16 um2, wider costs output load
XM11 RB   SB   VDD VDD sg13_lv_pmos w=16u  l=1u   ng=4   $ mirror of XM10

.ends horvik_comparator
