* Horvik sizing, reference-to-input gain of the triode quad

* ------------------------------------------------------------------------------
* gain.sp : trip shift of XM1 to XM4 over REFP - REFN
* ------------------------------------------------------------------------------

* fit.py places the quad's sizes (win lin ngin wref lref ngref) and the drain
* voltage vds ahead of this deck, taken from the comparator netlist.
.param vcm  = 0.6
.param vref = 0.582
.param diff = 0.01

XM1 XS CINP 0 0 sg13_lv_nmos w={win}  l={lin}  ng={ngin}
XM2 XS REFN 0 0 sg13_lv_nmos w={wref} l={lref} ng={ngref}
XM3 XR REFP 0 0 sg13_lv_nmos w={wref} l={lref} ng={ngref}
XM4 XR CINN 0 0 sg13_lv_nmos w={win}  l={lin}  ng={ngin}

* drains held at the XS plateau of the decision
Vxs   XS   0 {vds}
Vxr   XR   0 {vds}

Vcinp CINP 0 {vcm}
Vcinn CINN 0 {vcm}
Vrefp REFP 0 {vref+diff/2}
Vrefn REFN 0 {vref-diff/2}

.control
dc Vcinp 0.56 0.64 0.0005
wrdata gain_up.txt i(Vxs) i(Vxr)
alterparam diff = -0.01
reset
dc Vcinp 0.56 0.64 0.0005
wrdata gain_down.txt i(Vxs) i(Vxr)
.endc
.end
