* Horvik sizing, PMOS drain current against gate voltage

* ------------------------------------------------------------------------------
* iv_pmos.sp : PMOS square-law fit, three lengths, two sources
* ------------------------------------------------------------------------------

* W is 4 um at every length. Bulks sit at VDD, the gate sweeps down from it.
.subckt pprobe G S D B W=4u L=1u
Vmeter DI D 0
XM DI G S B sg13_lv_pmos w={W} l={L} ng=1
.ends pprobe

Vdd  B   0 {vdd}
Vg   G   0 0
Vs2  S2  B -0.2

* source at VDD
XA050 G B  0 B pprobe L=0.5u
XA100 G B  0 B pprobe L=1u
XA200 G B  0 B pprobe L=2u

* source 0.2 V below the bulk for the slope factor
XB050 G S2 0 B pprobe L=0.5u
XB100 G S2 0 B pprobe L=1u
XB200 G S2 0 B pprobe L=2u

.dc Vg 0 {vdd} 0.01
.control
run
wrdata iv_pmos.txt i(v.xa050.vmeter) i(v.xa100.vmeter) i(v.xa200.vmeter) i(v.xb050.vmeter) i(v.xb100.vmeter) i(v.xb200.vmeter)
.endc
.end
