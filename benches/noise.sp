Horvik input-referred noise estimate, comparator and sampled nodes
* ------------------------------------------------------------------------------
* noise.sp : .noise estimate of the comparator and of its sampled inputs
* ------------------------------------------------------------------------------

.include ../spice/horvik_dac.spice
.include ../spice/horvik_analog.spice

.param vcm=0.6 vref=0.582

* ------------------------------------------------------------------------------
* Comparator alone at the balanced state, CLKI held at VDD
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so the comparator's own noise is the
* input-referred density at the symmetric DC solution, where the decision
* forms, integrated up to 1 / (2 x 2 ns) for the 1 to 2 ns in which it forms.
VSUPPLY VDD   0 {vdd}
VCLKI   CLKIA 0 {vdd}
VINA    CINPA 0 {vcm} ac 1
VINB    CINNA 0 {vcm}
VREFP   REFPA 0 {vref}
VREFN   REFNA 0 {vref}
XCMP  CLKIA CINPA CINNA REFPA REFNA SBA RBA VDD 0 horvik_comparator
XLAT  SBA RBA DOUTA VDD 0 horvik_sr_latch
CDOUTA DOUTA 0 20f

* ------------------------------------------------------------------------------
* Analog top with the clock low: noise that the comparator samples
* ------------------------------------------------------------------------------

VCAL    CAL   0 0
VHALF   HALF  0 0
VCODE5  CODE5 0 {vdd}
VCODE4  CODE4 0 0
VCODE3  CODE3 0 0
VCODE2  CODE2 0 0
VCODE1  CODE1 0 0
VCODE0  CODE0 0 0
VCLK    CLK   0 0
VVCM    VCMS  0 {vcm}
RVCM    VCMS  VCM 20k
VINP    INPS  0 {vcm} ac 1
VINN    INNS  0 {vcm}
RINP    INPS  INP 100k
RINN    INNS  INN 100k
XDUT INP INN VCM CLK CAL HALF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 0 0 0 0 0 0 DOUT VDD 0 horvik_analog
CDOUT DOUT 0 20f

.control
* vectors that outlive a plot are made here, in the constant plot
let comparator_uv = 0
let inputs_uv = 0
let references_uv = 0

op
let sb_balance = v(sba) - v(rba)
echo "balance_mv = $&sb_balance"

* comparator, input referred over the decision bandwidth; at the DC state the
* latch devices weigh more than in the transient, so this overstates them
noise v(sba, rba) vina dec 20 1k 250meg
setplot noise2
let comparator_uv = inoise_total * 1e6
echo "comparator_uv = $&comparator_uv"

* inputs and references, every frequency that their RC passes
noise v(xdut.cinp, xdut.cinn) vinp dec 20 1 10g
setplot noise4
let inputs_uv = onoise_total * 1e6
echo "inputs_uv = $&inputs_uv"
noise v(xdut.refp, xdut.refn) vinp dec 20 1 10g
setplot noise6
let references_uv = onoise_total * 1e6
echo "references_uv = $&references_uv"

* reference noise counts with G, taken as 1 here
let total_uv = sqrt(comparator_uv^2 + inputs_uv^2 + references_uv^2)
echo "noise_uv = $&total_uv"
.endc

.end
