* Horvik sizing, PMOS mismatch of 300 devices per size

* ------------------------------------------------------------------------------
* mismatch_pmos.sp : threshold and current-factor spread, PMOS
* ------------------------------------------------------------------------------

* Every device is in saturation with its drain at ground and is read at VSG of 0.65 V and 0.95 V.
* Each instance draws its own mismatch, so one run holds the whole sample.
.subckt punit G D B W=1u L=1u
Vmeter DI D 0
XM DI G B B sg13_lv_pmos w={W} l={L} ng=1
.ends punit

.subckt pten G D B W=1u L=1u
X0 G D B punit W={W} L={L}
X1 G D B punit W={W} L={L}
X2 G D B punit W={W} L={L}
X3 G D B punit W={W} L={L}
X4 G D B punit W={W} L={L}
X5 G D B punit W={W} L={L}
X6 G D B punit W={W} L={L}
X7 G D B punit W={W} L={L}
X8 G D B punit W={W} L={L}
X9 G D B punit W={W} L={L}
.ends pten

.subckt phundred G D B W=1u L=1u
X0 G D B pten W={W} L={L}
X1 G D B pten W={W} L={L}
X2 G D B pten W={W} L={L}
X3 G D B pten W={W} L={L}
X4 G D B pten W={W} L={L}
X5 G D B pten W={W} L={L}
X6 G D B pten W={W} L={L}
X7 G D B pten W={W} L={L}
X8 G D B pten W={W} L={L}
X9 G D B pten W={W} L={L}
.ends phundred

.subckt psample G D B W=1u L=1u
X0 G D B phundred W={W} L={L}
X1 G D B phundred W={W} L={L}
X2 G D B phundred W={W} L={L}
.ends psample

Vdd  B   0 {vdd}
Vg   G   0 0

* two widths at every length
XS050 G 0 B psample W=2u  L=0.5u
XW050 G 0 B psample W=16u L=0.5u
XS100 G 0 B psample W=2u  L=1u
XW100 G 0 B psample W=16u L=1u
XS200 G 0 B psample W=2u  L=2u
XW200 G 0 B psample W=16u L=2u

.dc Vg {vdd-0.65} {vdd-0.95} -0.3
.control
set filetype=ascii
run
write mismatch_pmos.raw
.endc
.end
