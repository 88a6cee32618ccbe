* ------------------------------------------------------------------------------
* horvik_sr_latch.spice : skewed buffers, NAND SR latch, DOUT driver
* ------------------------------------------------------------------------------

.subckt horvik_sr_latch SB RB DOUT VDD VSS

* skewed first inverters, switching near 0.3 VDD
XMNS1 SBX  SB   VSS VSS sg13_lv_nmos w=2.0u  l=0.5u  ng=1   $ long L for low Vt, trip 0.33 V at tt
XMPS1 SBX  SB   VDD VDD sg13_lv_pmos w=0.3u  l=1.0u  ng=1   $ weak pull-up keeps the trip low
XMNR1 RBX  RB   VSS VSS sg13_lv_nmos w=2.0u  l=0.5u  ng=1   $ mirror of XMNS1
XMPR1 RBX  RB   VDD VDD sg13_lv_pmos w=0.3u  l=1.0u  ng=1   $ mirror of XMPS1

* restoring inverters
XMNS2 SBB  SBX  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ minimum-size, drives one NAND input
XMPS2 SBB  SBX  VDD VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1   $ 2x for equal edges
XMNR2 RBB  RBX  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ mirror of XMNS2
XMPR2 RBB  RBX  VDD VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1   $ mirror of XMPS2

* NAND SR latch, SBB low sets Q
XMNQ1 Q    SBB  NQ   VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1   $ stacked pair, 2x the inverter NMOS
XMNQ2 NQ   QB   VSS  VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1   $ stacked pair
XMPQ1 Q    SBB  VDD  VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1   $ set pull-up
XMPQ2 Q    QB   VDD  VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1   $ hold pull-up
XMNB1 QB   RBB  NB   VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1   $ mirror of XMNQ1
XMNB2 NB   Q    VSS  VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1   $ mirror of XMNQ2
XMPB1 QB   RBB  VDD  VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1   $ reset pull-up
XMPB2 QB   Q    VDD  VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1   $ hold pull-up

* output driver into 20 fF
XMND1 QN   Q    VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ small, keeps the load on Q light
XMPD1 QN   Q    VDD VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1   $ 2x for equal edges
XMND2 DOUT QN   VSS VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1   $ taper of 3, under 0.3 ns into 20 fF
XMPD2 DOUT QN   VDD VDD sg13_lv_pmos w=3.0u  l=0.13u ng=2   $ 2x for equal edges

.ends horvik_sr_latch
