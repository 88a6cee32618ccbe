* Horvik sizing, NMOS drain current against gate voltage

* ------------------------------------------------------------------------------
* iv_nmos.sp : NMOS square-law fit, three lengths, two sources
* ------------------------------------------------------------------------------

* W is 4 um at every length. Each device has its own ammeter in the drain.
.subckt nprobe G S D W=4u L=1u
Vmeter D DI 0
XM DI G S 0 sg13_lv_nmos w={W} l={L} ng=1
.ends nprobe

Vdd  D   0 {vdd}
Vg   G   0 0
Vs2  S2  0 0.2

* source at ground
XA050 G 0  D nprobe L=0.5u
XA100 G 0  D nprobe L=1u
XA200 G 0  D nprobe L=2u

* source lifted for the slope factor
XB050 G S2 D nprobe L=0.5u
XB100 G S2 D nprobe L=1u
XB200 G S2 D nprobe L=2u

.dc Vg 0 {vdd} 0.01
.control
run
wrdata iv_nmos.txt i(v.xa050.vmeter) i(v.xa100.vmeter) i(v.xa200.vmeter) i(v.xb050.vmeter) i(v.xb100.vmeter) i(v.xb200.vmeter)
.endc
.end
