# Horvik data slicer

Horvik is the data slicer hard macro of a sub-GHz wake-up receiver on IHP SG13G2, built from
sg13_lv MOS at 1.2 V. Once per cycle of a 100 kHz clock it compares the envelope detector's
differential baseband and delivers one bit on DOUT. At power-up it shorts its inputs to the common
mode, measures its own offset and trims it with a 6-bit reference DAC, then releases the inputs.

The core is a Lewis-Gray dynamic comparator whose input pair (M1, M4) and reference pair (M2, M3)
work in triode, so the trip point is G (REFP - REFN) with G close to 1. Skewed buffers and a NAND
SR latch hold each decision for a whole period. A weak-inversion beta multiplier and a CTAT loop,
both on rhigh, feed a current-steering trim DAC that sinks into rhigh loads returned to VCM, so
the trip points of a trimmed part move by little more than 1 mV from 0 C to 70 C. A SystemVerilog controller
runs the calibration on the falling clock edge and stops its own clock when it is done. The
comparator, the SR latch and the input switches are drawn, and every whole-circuit figure comes
from their extracted netlists.

```
          +-----------------+        +-------------------+      +-------------+
 INP ---->| input switches  |--CINP->|                   |--SB->| skewed bufs |--> DOUT
 INN ---->| series + shunt  |--CINN->|  Lewis-Gray       |--RB->| NAND SR     |
 VCM --+->| transmission g. |        |  comparator       |      | latch, buf  |
       |  +-------^---------+   +--->|  (triode inputs)  |      +------+------+
       |          | CAL         |    +---------^---------+             |
       |  +-------+------+ REFP,REFN           | CLKI                  |
       +->| rhigh loads  |------+        +-----+------+                |
          | trim DAC 6 b |<- CODE, HALF -| clock buf. |<-- CLK         |
          +------^-------+               +------------+                |
                 | VBN       +-----------------------------------+     |
          +------+-------+   | controller (SystemVerilog)        |<----+
          | beta-mult.   |   | wait 32, SAR 6 x 4 votes, release |<-- RST_N
          | bias, start  |   +--> CAL, HALF, CODE, TRIM, CAL_DONE|
          +--------------+   +-----------------------------------+
```

## 1 Results

Every figure below comes from a schematic simulation: the blocks as hand-written transistor
netlists with estimated wire loads, the controller in Icarus through d_cosim. No layout is drawn
yet, so no figure is extracted. Unless the table says otherwise, the figures are those of one
whole `signoff run signoff/horvik.toml` (the run that .ci/run makes), with the corners of the
specification: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V,
70 C, passives bcs).

| Row of the specification                | Limit        | tt        | slow      | fast      | Status  |
|-----------------------------------------|--------------|-----------|-----------|-----------|---------|
| Residual offset after calibration       | 2.5 mV       | 0.93 mV   | 0.28 mV   | 0.77 mV   | pending, 1 of 18 runs stops |
| Offset sigma before trim, 30 samples    | 8 mV         | 6.17 mV   |           |           | pending, 2 of 30 runs stop |
| Trim range below mid code               | 30 mV        | 36.77 mV  | 31.45 mV  | 44.09 mV  | met     |
| Trim range above mid code               | 30 mV        | 35.64 mV  | 30.52 mV  | 42.68 mV  | met     |
| Largest trim step                       | 1.6 mV       | 1.150 mV  | 0.984 mV  | 1.377 mV  | met     |
| Reference current settled (10 %)        | 200 us       | 68.5 us   | 103.8 us  | 44.3 us   | met     |
| Calibration cycles                      | 64           | 58        | 58        | 58        | pending, 1 of 18 runs stops |
| Delay at 1 mV overdrive into 20 fF      | 20 ns        |           | 9.53 ns   |           | met     |
| Supply power after calibration          | 1.5 uW       | 0.407 uW  |           |           | met, analog blocks only |
| Bit errors, 5 mV pattern, no mismatch   | 0            | 0         |           |           | met     |
| Bit errors, 5 mV pattern, mismatch      | 0            | 0         | 0         | 0         | pending, 1 of 18 runs stops |
| Unknown outputs after reset (Icarus)    | 0            | 0         |           |           | met     |

The residual, calibration-cycle and bit-error figures with mismatch are the worst of six fixed
seeds a corner (five at slow, where one run stops on a numerical failure of ngspice, see the
design failures). The offset sigma is over the 28 of 30 seeds that finish. Rows of the model,
the controller bench around the model and the controller's flow are not built yet.

More figures, all schematic:

| Figure                                                | Value                 | Run                                    |
|-------------------------------------------------------|-----------------------|----------------------------------------|
| Supply power with mismatch, range over six seeds      | 0.40 to 0.41 uW (tt), 0.23 to 0.24 uW (slow), 1.35 to 1.36 uW (fast) | slicer bench in `signoff run` |
| Current drawn from VCM by the DAC loads               | 158.6 nA (tt)         | slicer bench, tt, no mismatch          |
| Cycles with more than one DOUT transition             | 0 at every corner     | slicer bench in `signoff run`          |
| Final TRIM code without mismatch                      | -1 (tt)               | slicer bench, tt, no mismatch          |
| Reference-to-input gain G                             | 0.972 (tt), 0.934 (slow), 0.987 (fast) | trim bench in `signoff run` |
| Largest DAC step over 20 seeds at fast (G = 1)        | 1.41 to 1.51 mV       | `make dac_mc`                          |
| DAC step at 0, 27 and 70 C                            | 1.070, 1.182, 1.373 mV | dac_step bench at tt with the temperature set |
| Comparator energy per decision                        | 1.46 pJ (tt)          | delay bench at tt                      |

The fast corner draws 1.35 uW, close to the 1.5 uW that the specification sets at tt only,
mostly leakage of the wide latch devices at 70 C.

### 1.1 Run time

One slicer run simulates 880 us: power-up, calibration until CAL_DONE at 605 us, ten bisection
decisions and the 16-bit pattern. At the slow corner one run took 242 s of core time (slow
sample 5, measured as `/usr/bin/time -f %U ngspice -b run.sp` on the deck that `signoff run`
wrote for it, alone on the machine). Inside a whole `signoff run`, with eight runs at once, each
slow run took 336 to 367 s. `make slow_time` measures the same for the slow corner without
mismatch, and in the last try that run stopped at 120 us on the numerical failure that the
pending list names. The whole of `.ci/run` on a fresh clone, whose `signoff run signoff/horvik.toml`
ended SIGNOFF OPEN, took 27 minutes on 8 cores (189 core-minutes), so about 95 minutes on 2
cores, within the 120 minutes that CI allows but over the 30 minutes that it aims at there.

## 2 Running it

The project needs the tools of the chip machine image on the PATH: ngspice 45 with XSPICE
d_cosim, Icarus Verilog 13, Yosys, Python 3 with numpy, and `signoff`, the sign-off command of
this workplace, which judges every figure against the specification. Only a run whose last line
reads SIGNOFF PASS is signed off.

On a fresh machine, from the root of a clone, this command sets up what it needs and runs the
main job, the whole slicer at the typical corner with its figures printed:

    make slicer

This command sets up the same and runs the unit tests (controller in Icarus, the slicer and
balanced-method measurements, the kit fit):

    make test

`make test` also builds the GDS of the drawn core (`make layout`), which the sign-off extracts.
Every bench runs alone at one corner as `make BENCH CORNER=slow` (slicer, offset, trim, startup,
delay, drift). `make signoff` runs the whole sign-off, which `.ci/run` also does for every
configuration in signoff/ before it prints signoff/pending. Longer runs outside CI are
`make crossings` (each block's shortest bench at the corner crossings), `make dac_mc`, `make
drift_mc`, `make dac_temp` and `make pictures` (the layout views in doc/).

## 3 Blocks

Each analog block is one hand-written subcircuit in spice/, with the reason for every size beside
the device. The analog top adds the kit's cparasitic as estimated wire loads between the blocks,
and the drawn blocks bring their own wiring from extraction.

| Block         | File                       | Design                                                                 |
|---------------|----------------------------|------------------------------------------------------------------------|
| comparator    | horvik_comparator.spice    | M1 to M4 4/2 in triode, M5/M6 8/0.5, M7/M8 32/0.5, M10/M11 16/1, M9/M12 2/0.5 |
| SR latch      | horvik_sr_latch.spice      | first inverters trip near 0.3 VDD, NAND SR latch, two-stage DOUT driver |
| input switch  | horvik_input_switch.spice  | series and shunt transmission gates, NMOS 1/0.5, PMOS 2/0.5            |
| clock buffer  | horvik_clock_buffer.spice  | four inverters tapered by 3, 12/27 output stage for about 0.5 pF       |
| bias          | horvik_bias.spice          | K = 8 beta multiplier, R_B rhigh 1.25 MOhm, 50 nA at 27 C, CTAT loop on a 1.5/16 gate and 6 MOhm rhigh, start-ups, VBN boost |
| trim DAC      | horvik_trim_dac.spice      | 2.6 nA units of 0.5/90, binary 1, 2, 4, seven thermometer groups of 8, half cell, rhigh loads to VCM |
| analog top    | horvik_analog.spice        | the blocks above, 1 pF MIM on CINP, CINN, REFP and REFN, estimated wire loads |
| controller    | rtl/horvik_ctrl.sv         | falling edge, two-flop reset synchroniser, 21 flip-flops and one clock-gate latch |

The controller interface and its calibration sequence are as follows. Cycles count rising CLK
edges after RST_N is released.

| Cycles     | CAL | Action                                                          |
|------------|-----|-----------------------------------------------------------------|
| 1 to 2     | 1   | reset release synchronised, CODE 100000                         |
| 3 to 34    | 1   | wait while the reference settles                                |
| 35 to 58   | 1   | SAR from CODE[5] to CODE[0], four decisions a bit, a tie keeps  |
| 58, fall   | 0   | inputs released, HALF moved, CAL_DONE high, clock stopped       |

TRIM[5:0] reads CODE back in two's complement. A high decision keeps the trial bit, and a 1 in
CODE steers its units to REFN, so the trip point rises with the code. The half-unit cell sits on
REFP during calibration and on REFN afterwards, which centres the residual on zero.

## 4 Layout

layout/horvik_layout.py draws the comparator, the SR latch and the input switches from the
kit's PCells, one device at a time, and `make layout` writes build/gds/CELL.gds (never
committed). Every multi-finger device is drawn as single-finger units, and each block is
mirror-symmetric about its centre line with every net pair swapped (SB and RB, XS and XR, CINP
and CINN, REFP and REFN, Q and QB). Where a pair crosses the centre line, the net carried over on
Metal3 alternates from one channel to the next, so SB and RB carry 33.10 and 33.20 fF. M1 to M4
form one quad with M1 and M2 on one diagonal and M3 and M4 on the other, which leaves (1 - G) of
a linear threshold gradient. M5/M6, M7/M8, M10/M11 and the latch's NAND pair are interdigitated
with a dummy at each end, and every row has substrate ties at both ends. Ports are labelled on
Metal2 in each block's top cell.

The configuration signoff/core.toml holds the three cells with the kit's DRC, LVS and
extraction, one row on each block alone, and the project's own measurement of LU.b and the
wide-line spacing (layout/rules.py). Its last run is listed below (CI run, extracted).

| Block          | Area (um2) | Row on the block alone                            | tt     | slow   | fast   |
|----------------|------------|---------------------------------------------------|--------|--------|--------|
| comparator     | 1393.5     | wrong decisions at +/-1 mV (max 0)                | 0      | 0      | 0      |
| SR latch       | 659.7      | delay into 20 fF (max 3 ns)                       | 1.52   | 2.08   | 1.34   |
| input switches | 301.7      | on resistance over VCM 0.5 to 0.75 V (max 50 kOhm)| 6.56   | 14.25  | 3.84   |

The worst distance of an N+ area to a substrate tie is 13.5 um in the comparator, 6.2 um in the
latch and 3.3 um in the switches (LU.b allows 20 um), and no wide-line spacing is violated. The
views are doc/layout_comparator.png, doc/layout_sr_latch.png and doc/layout_input_switch.png,
written by `make pictures`.

## 5 Balanced method

sizing/balanced.py solves the balanced state of the comparator at the instant CLKI reaches VDD,
with device parameters that sizing/fit.py fits to the kit by short pair benches (`make fit`,
which writes sizing/fit.json), and derives each pair's input-referred offset from its threshold
and current-factor mismatch. `make table` writes the per-pair table for the present sizes:

| Pair      | W/L (um)  | Balanced method (mV) | Share of variance | Monte Carlo, one pair drawn (mV) |
|-----------|-----------|----------------------|-------------------|----------------------------------|
| M1/M4     | 4/2       | 2.27                 | 0.9 %             | 2.53                             |
| M2/M3     | 4/2       | 2.24                 | 0.9 %             | 2.45                             |
| M5/M6     | 8/0.5     | 22.95                | 92.7 %            | 3.01                             |
| M7/M8     | 32/0.5    | 4.14                 | 3.0 %             | 1.09                             |
| M10/M11   | 16/1      | 3.76                 | 2.5 %             | 1.73                             |
| total     |           | 23.84                |                   | 3.77 (all pairs drawn)           |

The Monte Carlo column comes from transient runs of the comparator alone at tt on the schematic,
20 fixed seeds a pair and 30 for the total, with ideal input sources. These runs were made while
sizing and are not yet a bench of the project, which the pending list says.

The method agrees with Monte Carlo for the triode pairs but puts 93 % of the variance in M5 and
M6, where Monte Carlo finds 3 mV. The decision forms while the common mode still falls from VDD,
where the inner-node capacitance and the strength of M5 set the gain, and a DC balanced state
holds neither. The method therefore steered the wrong way for M5 (a longer M5 gave 14 mV in
Monte Carlo), and the first-cut sizes were set by per-pair Monte Carlo instead. The stretch row
that compares the method with Monte Carlo is unmet and stays on the pending list.

## 6 Sign-off status

`signoff run signoff/horvik.toml` ends SIGNOFF OPEN: every row that is not met is listed in
signoff/pending with its best figure, and so is every part of the specification that is not built
yet (the real-number model, the controller bench around it, the controller's flow, the drawn and
extracted core, the datasheet and the four planted faults). Only SIGNOFF PASS signs the macro off.

The two findings of the second review of the plan (doc/design_review.rst, section 2) are a trim
step that grows with temperature after a calibration at 0 C, which stays open, and the largest
DAC step with mismatch, which the thermometer-coded MSBs fixed.

## 7 Files

The repository is arranged by the flow of the design.

| Folder    | Contents                                                               |
|-----------|------------------------------------------------------------------------|
| spice/    | one hand-written subcircuit a block, and the analog top                 |
| rtl/      | controller                                                             |
| tb/       | controller testbenches and the logic of the whole-circuit bench        |
| sizing/   | balanced method, its kit fit and pair benches                          |
| benches/  | ngspice decks and the script that measures the slicer run              |
| signoff/  | configuration, locked limits copy, pending list                        |
| layout/   | drawing script of the core, its pictures and the own rule measurement  |
| tests/    | unit tests, tests/cases, tests/faults                                  |
| doc/      | design review, design failures, crossings, layout pictures             |
