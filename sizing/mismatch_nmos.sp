* Horvik sizing, NMOS mismatch of 300 devices per size

* ------------------------------------------------------------------------------
* mismatch_nmos.sp : threshold and current-factor spread, NMOS
* ------------------------------------------------------------------------------

* Every device is in saturation at VDS = VDD and is read at VGS of 0.55 V and 0.85 V.
* Each instance draws its own mismatch, so one run holds the whole sample.
.subckt nunit G D W=1u L=1u
Vmeter D DI 0
XM DI G 0 0 sg13_lv_nmos w={W} l={L} ng=1
.ends nunit

.subckt nten G D W=1u L=1u
X0 G D nunit W={W} L={L}
X1 G D nunit W={W} L={L}
X2 G D nunit W={W} L={L}
X3 G D nunit W={W} L={L}
X4 G D nunit W={W} L={L}
X5 G D nunit W={W} L={L}
X6 G D nunit W={W} L={L}
X7 G D nunit W={W} L={L}
X8 G D nunit W={W} L={L}
X9 G D nunit W={W} L={L}
.ends nten

.subckt nhundred G D W=1u L=1u
X0 G D nten W={W} L={L}
X1 G D nten W={W} L={L}
X2 G D nten W={W} L={L}
X3 G D nten W={W} L={L}
X4 G D nten W={W} L={L}
X5 G D nten W={W} L={L}
X6 G D nten W={W} L={L}
X7 G D nten W={W} L={L}
X8 G D nten W={W} L={L}
X9 G D nten W={W} L={L}
.ends nhundred

.subckt nsample G D W=1u L=1u
X0 G D nhundred W={W} L={L}
X1 G D nhundred W={W} L={L}
X2 G D nhundred W={W} L={L}
.ends nsample

Vdd  D   0 {vdd}
Vg   G   0 0

* two widths at every length
XS050 G D nsample W=2u  L=0.5u
XW050 G D nsample W=16u L=0.5u
XS100 G D nsample W=2u  L=1u
XW100 G D nsample W=16u L=1u
XS200 G D nsample W=2u  L=2u
XW200 G D nsample W=16u L=2u

.dc Vg 0.55 0.85 0.3
.control
set filetype=ascii
run
write mismatch_nmos.raw
.endc
.end
