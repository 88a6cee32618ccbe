# Horvik data slicer

Horvik is the data slicer hard macro of a sub-GHz wake-up receiver on IHP SG13G2, built from
sg13_lv MOS at 1.2 V. Once per cycle of a 100 kHz clock it compares the envelope detector's
differential baseband and delivers one bit on DOUT. At power-up it shorts its inputs to the common
mode, measures its own offset and trims it with a 6-bit reference DAC, then releases the inputs.
A second array of the same units on the same loads then sets the slicing threshold from THR[5:0],
a static two's-complement input, in steps of one trim step.

The core is a Lewis-Gray dynamic comparator whose input pair (M1, M4) and reference pair (M2, M3)
work in triode, so the trip point is G (REFP - REFN) with G close to 1. Skewed buffers and a NAND
SR latch hold each decision for a whole period. A weak-inversion beta multiplier and a CTAT loop,
both on rhigh, feed a current-steering trim DAC that sinks into rhigh loads returned to VCM, so
the trip points of a trimmed part move by little more than 1 mV from 0 C to 70 C. A SystemVerilog controller
runs the calibration on the falling clock edge and stops its own clock when it is done. The
comparator, the SR latch and the input switches are drawn, and every whole-circuit figure comes
from their extracted netlists. The datasheet is doc/datasheet.rst.

```
          +-----------------+        +-------------------+      +-------------+
 INP ---->| input switches  |--CINP->|                   |--SB->| skewed bufs |--> DOUT
 INN ---->| series + shunt  |--CINN->|  Lewis-Gray       |--RB->| NAND SR     |
 VCM --+->| transmission g. |        |  comparator       |      | latch, buf  |
       |  +-------^---------+   +--->|  (triode inputs)  |      +------+------+
       |          | CAL         |    +---------^---------+             |
       |  +-------+------+ REFP,REFN           | CLKI                  |
       +->| rhigh loads  |------+        +-----+------+                |
          | trim array   |<- CODE, HALF -| clock buf. |<-- CLK         |
 THR ---->| thresh. array|               +------------+                |
          +------^-------+                                             |
                 | VBN       +-----------------------------------+     |
          +------+-------+   | controller (SystemVerilog)        |<----+
          | beta-mult.   |   | wait 32, SAR 6 x 4 votes, release |<-- RST_N
          | bias, start  |   +--> CAL, HALF, CODE, TRIM, CAL_DONE|
          +--------------+   +-----------------------------------+
```

## 1 Results

The tables of this section come from one whole `.ci/run` on a fresh clone of commit 849651a,
before the threshold array of section 9, whose own CI run (commit 893c710) is summarised in
section 9.4. They use the corners of the specification: tt (1.2 V, 27 C),
slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). Every
whole-circuit figure simulates the extracted comparator, SR latch and input switches with the
bias, trim DAC and clock buffer as schematics (hand-written transistor netlists with estimated
wire loads) and the controller in Icarus through d_cosim. The bias and DAC benches hold no drawn
block, so their figures are schematic. The controller's own current comes from its routed
netlist on the kit's standard-cell SPICE (section 3.1).

signoff's own table marks every whole-circuit row "met on the schematic". It does so because
the bias, the trim DAC and the clock buffer are not drawn yet and enter those runs as
schematics. The comparator, the SR latch and the input switches are simulated from their
extracted netlists in every one of those rows, and signoff's line "Schematic of
horvik_clock_buffer, horvik_bias, horvik_unit_array, horvik_dac_loads" under each run names the
blocks that are not.

| Row of the specification                | Limit    | tt        | slow      | fast      | Status  |
|-----------------------------------------|----------|-----------|-----------|-----------|---------|
| Residual offset after calibration       | 2.5 mV   | 0.67 mV   | 0.38 mV   | 0.33 mV   | met     |
| Offset sigma before trim, 30 samples    | 8 mV     | 3.99 mV   |           |           | met     |
| Trim range below mid code               | 30 mV    | 37.89 mV  | 39.94 mV  | 35.60 mV  | met     |
| Trim range above mid code               | 30 mV    | 36.72 mV  | 38.67 mV  | 34.52 mV  | met     |
| Largest trim step                       | 1.6 mV   | 1.185 mV  | 1.249 mV  | 1.113 mV  | met     |
| Reference current settled (10 %)        | 200 us   | 95.6 us   | 151.4 us  | 56.0 us   | met, schematic, 893c710 |
| Calibration cycles                      | 64       | 58        | 58        | 58        | met     |
| Delay at 1 mV overdrive into 20 fF      | 20 ns    |           | 10.82 ns  |           | met, 1 pF network |
| Supply power after calibration          | 1.5 uW   | 0.641 uW  |           |           | met, controller included |
| Bit errors, 5 mV pattern, no mismatch   | 0        | 0         |           |           | met     |
| Bit errors, 5 mV pattern, mismatch      | 0        | 0         | 0         | 0         | met     |
| Model code against the transistors      | 1 code   | 0         | 0         | 0         | met, model bench |
| Controller bench failures               | 0        | 0         |           |           | met, model in Icarus |
| Controller bench checks                 | 100 min  | 3068      |           |           | met     |
| Unknown outputs after reset (Icarus)    | 0        | 0         |           |           | met     |
| Controller timing violations            | 0        | 0         |           |           | met, stock flow |
| Controller worst slack, slow, 5 % derate| 0 ns min | 0.363 ns  |           |           | met, stock flow |
| Controller worst slack, fast, 5 % derate| 0 ns min | 0.089 ns  |           |           | met, stock flow |
| Balanced method against Monte Carlo     | 25 %     | 18.76 %   |           |           | met (stretch) |
| Residual offset, stretch                | 1.5 mV   | 0.67 mV   | 0.38 mV   | 0.33 mV   | met (stretch) |

The residual, calibration-cycle and bit-error figures with mismatch are the worst of six fixed
seeds a corner, and every one of the 18 runs finishes. The model row
is the largest difference between the model's final code and that of a transistor search on the
same netlist and seed, three seeds a corner. The reference current row alone comes from the CI
run of commit 893c710 (section 9.4), whose start-up bench reads it as the current that the DAC
draws from VCM with both arrays. The power row binds at tt, where the analog blocks
draw 0.561 uW and the controller 66.3 nA after CAL_DONE (0.080 uW); the controller draws 154 nA
during calibration. The balanced method reads M5/M6 of the re-sized comparator 19 % low on the
bench's 12 seeds, and 8 % low over 36 seeds (section 8.3).

The project's own rows, in the same run, are listed below.

| Own row                                                | Limit     | tt        | slow      | fast      |
|--------------------------------------------------------|-----------|-----------|-----------|-----------|
| Loop shares at 200 us, PTAT and CTAT                   | 0.9 min   | 1, 1      | 1, 1      | 1, 1      |
| Trip drift 0 C to 70 C at both trim ends, no mismatch  | 1.2 mV    | 0.151 mV  | 0.467 mV  | 0.037 mV  |
| Residual at 70 C after a trim at 0 C, three seeds      | 2.5 mV    | 0.91 mV   | 0.77 mV   | 1.20 mV   |
| Residual of parts trimmed 20 to 31 codes from mid      | 2.5 mV    | 0.21 mV   | 0.49 mV   | 0.91 mV   |
| Offset at mid code without mismatch, magnitude         | 11.5 mV   | 1.09 mV   | 1.28 mV   | 0.97 mV   |
| Largest DAC step with mismatch, six seeds, G = 1       | 1.6 mV    | 1.380 mV  | 1.489 mV  | 1.270 mV  |
| Residual after a 5 % supply move, code held, six seeds | 2.5 mV    | 1.20 mV   | 1.00 mV   | 0.70 mV   |
| Residual after a 25 mV VCM move, code held, six seeds  | 2.5 mV    | 0.30 mV   | 0.90 mV   | 0.60 mV   |
| Offset sigma before trim, re-sized comparator, 30 seeds| 4.0 mV    | 3.99 mV   |           |           |
| Analog supply power after calibration, six seeds       | 1.2 uW    | 0.562 uW  | 0.374 uW  | 1.171 uW  |
| Noise of one decision, estimate                        | 0.8 mV    | 0.501 mV  | 0.518 mV  | 0.532 mV  |

The trim-ends row widens XM1 or XM4 of the extracted comparator by 11 %, so the search ends 20
to 31 codes from mid scale, and bisects the trip point after the trim. The crossing
configuration signoff/crossing.toml holds the trim range at ff, 1.32 V, 70 C with wcs passives,
where the first bias missed: 31.45 and 30.42 mV (extracted core, 31.69 and 30.71 mV before the
re-size). The other crossings are in doc/crossings.rst. The re-sized
comparator moves more with temperature at slow (0.467 mV against 0.165 mV) and its residual at
70 C after a trim at 0 C reaches 1.20 mV at fast (0.68 mV before), both within their rows. The
offset sigma of the re-sized comparator, 3.99 mV, meets its 4.0 mV target with little to spare,
and its 30 samples span -6.41 to +11.22 mV. The held-trim rows, the analog power row and the
noise row are described in section 8.

The DAC step, REFP - REFN for one code with G = 1, is listed below against temperature
(`make dac_temp`, schematic, no mismatch). The step falls slightly with temperature on purpose,
because G rises by up to 4 % from 0 C to 70 C at slow.

| Corner | 0 C      | 27 C     | 70 C     |
|--------|----------|----------|----------|
| tt     | 1.231 mV | 1.231 mV | 1.222 mV |
| slow   | 1.310 mV | 1.308 mV | 1.298 mV |
| fast   | 1.160 mV | 1.161 mV | 1.154 mV |

More figures are listed below.

| Figure                                                | Value                 | Run                                    |
|-------------------------------------------------------|-----------------------|----------------------------------------|
| Analog supply power with mismatch, six seeds          | 0.556 to 0.562 uW (tt), 0.370 to 0.374 uW (slow), 1.158 to 1.171 uW (fast) | slicer bench in CI |
| Controller current, calibration and after CAL_DONE    | 154 nA and 66.3 nA (tt) | slicer bench in CI, standard cells   |
| Controller current at fast, calibration and after CAL_DONE | 1009 nA and 903 nA, no restart; slow: the copy stopped in the supply ramp | `make controller_corners` on sample 1 of the CI run of commit 849651a |
| Current drawn from VCM by both arrays, no mismatch    | 328 nA (tt), 263 nA (slow), fast not given | model bench (tt) and slicer bench (slow) of commit e9afebc, datasheet section 7.2 |
| Cycles with more than one DOUT transition             | 0 in every run        | slicer bench in CI                     |
| Final TRIM code without mismatch                      | -1 (tt)               | slicer bench in CI, tt                 |
| Offset before trim, 30 seeds                          | -6.41 to +11.22 mV    | offset bench in CI, tt                 |
| Reference-to-input gain G                             | 0.962 (tt), 0.953 (slow), 0.964 (fast) | trim bench in CI  |
| Bias and DAC supply current                           | 281 nA (tt), 219 nA (slow), 431 nA (fast) | start-up bench in CI, schematic |
| Area of the drawn core                                | 1698.2 um2 comparator, 659.7 um2 SR latch, 301.7 um2 switches | signoff/core.toml in CI |
| Controller cell area                                  | 2408 um2 in a 9765 um2 core | flow bench in CI                 |

The re-sized comparator and clock buffer keep the analog blocks under 1.2 uW at every corner
(1.52 to 1.54 uW at fast before). The controller's standard cells leak more than all the analog
blocks together at fast: 903 nA after CAL_DONE (copy on the waves of fast sample 1 of the CI
run) against 66.3 nA at tt, so the macro draws 2.35 uW there. The datasheet
(doc/datasheet.rst, section 6) gives the supply current of every block at each corner.

### 1.1 Run time

One slicer run simulates 1040 us: power-up, calibration until CAL_DONE at 605 us, ten bisection
decisions, the 16-bit pattern and the two held bisections (section 8.1). The runs of seeds 1 and
2 and the run without mismatch add the threshold bisection and the set-up decisions and run to
1140 us (section 9). The figures of this paragraph were measured before the threshold array: a
run took 360 to 430 s of
wall time a run in the CI run, eight at a time, with the drawn core extracted. At tt without
mismatch its post step then runs the controller copy up to 50 us past CAL_DONE, which took 717 s
of core time with one restart in the CI run. The whole `.ci/run` on a fresh clone of commit
849651a took 45.2 minutes on 8 cores and 229.3 core-minutes (227.3 user, 2.0 system), over the
200 core-minutes that CI allows, so signoff/pending lists it (section 8.5). The sign-off of
signoff/horvik.toml took 36 minutes of the wall time for its rows and 4.6 for its planted
faults, and the tt slicer run with its copy, 18 minutes, ends it alone. The offset and trim
bisections take one clock edge a decision, which cut an offset sample from about 125 s to about
45 s of core time.

## 2 Running it

The project needs the tools of the chip machine image on the PATH: ngspice 45 with XSPICE
d_cosim, Icarus Verilog 13, Yosys, KLayout, Magic and Netgen, Python 3 with numpy and
matplotlib, the kit's stock OpenROAD flow at $FLOW_HOME, and `signoff`, the sign-off command of
this workplace, which judges every figure against the specification. Only a run whose last line
reads SIGNOFF PASS is signed off.

On a fresh machine, from the root of a clone, this command sets up what it needs and runs the
main job, the whole slicer at the typical corner with its figures printed:

    make slicer

This command sets up the same and runs the unit tests (controller in Icarus, the slicer and
balanced-method measurements, the kit fit):

    make test

`make test` also builds the GDS of the drawn core (`make layout`), which the sign-off extracts,
and the controller's routed netlist (`make rtl`): flow/run_flow.py takes the controller through
the stock flow in about a minute, and flow/netlist_spice.py writes the netlist after clock-tree
synthesis as a subcircuit on the kit's standard-cell SPICE, which the slicer bench's post step
simulates for the controller's supply current.
Every bench runs alone at one corner as `make BENCH CORNER=slow` (slicer, offset, trim, startup,
delay, drift, model, balanced), and `make control` and `make reset` run the controller bench
and the reset test in Icarus. `make signoff` runs the whole sign-off, which `.ci/run` also does for every
configuration in signoff/ before it prints signoff/pending. Longer runs outside CI are
`make crossings` (each block's shortest bench at the corner crossings), `make dac_mc`, `make
drift_mc`, `make dac_temp`, `make pictures` (the layout views in doc/) and `make datasheet`
(the power, kickback and noise benches and the plots of doc/datasheet.rst).

## 3 Blocks

Each analog block is one hand-written subcircuit in spice/, with the reason for every size beside
the device. The analog top adds the kit's cparasitic as estimated wire loads between the blocks,
and the drawn blocks bring their own wiring from extraction.

| Block         | File                       | Design                                                                 |
|---------------|----------------------------|------------------------------------------------------------------------|
| comparator    | horvik_comparator.spice    | M1 to M4 4/2 in triode, M5/M6 12/0.5, M7/M8 8/2, M10/M11 32/0.71, M9/M12 2/0.5 |
| SR latch      | horvik_sr_latch.spice      | first inverters trip near 0.3 VDD, NAND SR latch, two-stage DOUT driver |
| input switch  | horvik_input_switch.spice  | series and shunt transmission gates, NMOS 1/0.5, PMOS 2/0.5            |
| clock buffer  | horvik_clock_buffer.spice  | four inverters tapered by 3, output stage 7.5/0.13 and 16.9/0.2, PMOS at 0.2 um against leakage |
| bias          | horvik_bias.spice          | K = 8 beta multiplier, R_B rhigh 1.25 MOhm, 50 nA at 27 C, CTAT loop on a 1.5/16 gate and 6 MOhm rhigh, start-ups, VBN boost |
| unit array    | horvik_unit_array.spice    | 2.6 nA units of 0.5/90, binary 1, 2, 4, seven thermometer groups of 8, a group one device with a finger a unit, decoder forced to mid scale by MID |
| DAC loads     | horvik_dac_loads.spice     | rhigh loads to VCM, 4 segments of 19.1 um, cascode level VC with a 2 pF reservoir, half cell of two units in series |
| DAC           | horvik_dac.spice           | trim array on CODE, threshold array on THR with MID on CAL, both on the same loads |
| analog top    | horvik_analog.spice        | the blocks above, 1 pF MIM on CINP, CINN, REFP and REFN, estimated wire loads |
| controller    | rtl/horvik_ctrl.sv         | falling edge, two-flop reset synchroniser, 21 flip-flops and one clock-gate latch |

The macro has the pins listed below.

| Pin        | Direction | Description                                                        |
|------------|-----------|--------------------------------------------------------------------|
| VDD, VSS   | supply    | 1.08 V to 1.32 V, ground                                           |
| INP, INN   | input     | detector baseband, 0.6 V common mode nominal                       |
| VCM        | input     | detector common mode, returns the DAC loads                        |
| CLK        | input     | 100 kHz clock, decisions on the rising edge                        |
| RST_N      | input     | power-on reset, active low                                         |
| THR[5:0]   | input     | slicing threshold in trim steps, two's complement, static          |
| DOUT       | output    | 1 when INP - INN exceeds THR x s plus the residual offset          |
| CAL_DONE   | output    | high once calibration has finished                                 |
| TRIM[5:0]  | output    | final trim code in two's complement, for test readback             |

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

### 3.1 Controller checks, flow and supply current

The control bench (tb/horvik_ctrl_model_tb.sv, `make control`) runs the controller around the
real-number model (model/horvik_slicer_model.sv) in Icarus and checks every trial code, vote,
kept bit, CAL_DONE, the final residual and the TRIM readback: offsets across the range and
beyond both ends, ties of two votes, resets during the search and after CAL_DONE, the release
swept across one clock period, the clock stopped after CAL_DONE and seeded noise on every
decision. It made 3068 checks without a failure in the CI run. The reset test
(tb/horvik_ctrl_reset_tb.sv) finds no unknown output after reset.

flow/run_flow.py takes the controller through the kit's stock OpenROAD flow for ihp-sg13g2 and
reads the timing of the routed design at the slow and fast corners with a 5 % derate: no
violation, 0.363 ns of worst slack at slow and 0.089 ns at fast (flow bench in CI). The
routed netlist after clock-tree synthesis has 165 cells with 2408 um2 of cell area.

The slicer bench records VDD, CLK, RST_N and DOUT, and its post step (benches/slicer_measure.py)
runs that netlist on the kit's standard-cell SPICE in a second ngspice run at the same corner,
on its own supply source, driven by the recorded waveforms and with its outputs loaded like the
real ones. The copy must raise CAL_DONE within 100 ns of the bench's controller and end at the
same code, or the run prints no supply power. Its current after CAL_DONE is added to the analog
supply for the power row, and its current during calibration is printed beside it. The copy's
logic inputs carry a point every 0.5 ns through each edge, without which it stopped with
'timestep too small' at clock edges (design failures 4.4 and 5.7). It runs at tt only, where
the power row binds; `make controller_corners` runs it at slow and fast on the last sign-off's
slicer runs.

## 4 Layout

layout/horvik_layout.py draws the comparator, the SR latch and the input switches from the
kit's PCells, one device at a time, and `make layout` writes build/gds/CELL.gds (never
committed). Every multi-finger device is drawn as single-finger units, and each block is
mirror-symmetric about its centre line with every net pair swapped (SB and RB, XS and XR, CINP
and CINN, REFP and REFN, Q and QB). Where a pair crosses the centre line, the net carried over on
Metal3 alternates from one channel to the next, so SB and RB carry 38.17 and 38.15 fF. M1 to M4
form one quad with M1 and M2 on one diagonal and M3 and M4 on the other, which leaves (1 - G) of
a linear threshold gradient. M5/M6, M7/M8 and M10/M11 are common-centroid: each half of their
mirrored row holds the units in ABBA order, and the other half repeats it with the pair swapped,
so both devices of a pair share one centroid and a linear gradient along the row cancels. ABAB,
the former order, left a gradient offset in M5/M6, which a trim removes at one supply only and
which then moves with the supply like a threshold mismatch. A pair takes a multiple of four
units (M5/M6 four of 3/0.5, M7/M8 four of 2/2, M10/M11 eight of 4/0.71). The latch's NAND pair
is interdigitated. Every row has a dummy and substrate ties at both ends. Ports are labelled on
Metal2 in each block's top cell.

The configuration signoff/core.toml holds the three cells with the kit's DRC, LVS and
extraction, one row on each block alone, and the project's own measurement of LU.b and the
wide-line spacing (layout/rules.py). Its last run is listed below (CI run, extracted).

| Block          | Area (um2) | Row on the block alone                            | tt     | slow   | fast   |
|----------------|------------|---------------------------------------------------|--------|--------|--------|
| comparator     | 1698.2     | wrong decisions at +/-1 mV (max 0)                | 0      | 0      | 0      |
| SR latch       | 659.7      | delay into 20 fF (max 3 ns)                       | 1.52   | 2.08   | 1.34   |
| input switches | 301.7      | on resistance over VCM 0.5 to 0.75 V (max 50 kOhm)| 6.56   | 14.25  | 3.84   |

The worst distance of an N+ area to a substrate tie is 12.3 um in the comparator, 6.2 um in the
latch and 3.3 um in the switches (LU.b allows 20 um), and no wide-line spacing is violated. The
views are doc/layout_comparator.png, doc/layout_sr_latch.png and doc/layout_input_switch.png,
written by `make pictures`.

## 5 Balanced method

sizing/balanced.py predicts the input-referred offset sigma of every pair from its threshold and
current-factor mismatch, with AVT and A_beta fitted to the kit by short pair benches
(sizing/fit.py, `make fit`, which writes sizing/fit.json). The prediction follows the decision
along a trajectory without mismatch, which the bench runs at the trip point, from the instant
CLKI passes 5 % of VDD until SB and RB are 50 mV apart. Every 2 ps the half circuit (XS, DS and
SB less their mirrors) is linearised, and an adjoint run backwards from the split gives the
weight that a current at each node and instant has on the final output difference. A pair's
gain is its weighted injection over that of the input. The conductances and charge derivatives
of every device come from the kit's own operating-point data along the same trajectory, saved
for each finger and summed by role. The extracted capacitors between the inner nets are added,
and the charge that a threshold shift moves enters as a current through its time derivative.
The window starts early because the channel of M7 forms while CLKI rises.

The figures of this section were taken on the comparator before its re-size (section 8.3),
whose own figures are in section 8.

The bench is benches/balanced_mc.py, a command bench of signoff/horvik.toml:

    make balanced      # signoff sim signoff/horvik.toml balanced --corner tt --samples 0

It simulates the extracted comparator and SR latch with the schematic clock buffer at tt,
behind the sources of the analog top (100 kOhm on CINP and CINN, 236 kOhm on REFP and REFN,
1 pF of MIM on each). It finds the trip point without mismatch and runs the trajectory. It then
draws one pair at a time, with the kit's mm_ok=0 on every other device, over 12 seeds a pair and
8 decisions a trip point. worst_error_pct is the largest error of the method over the three
pairs with the largest Monte Carlo sigma, and the stretch row holds it to 25 %. The last run
made 488 decisions in 7.6 core-minutes.

Three forms of the method have been held against this Monte Carlo. Solved at the DC balanced
state, the method gave 22.95 mV for M5/M6 against 3.01 mV in a schematic Monte Carlo, because
the decision forms while the common mode still falls from VDD; sizing/pair_table.md (`make
table`) is that DC form, kept for its balanced state and not for its sigmas. The other two forms follow the
trajectory, first with square-law devices fitted to the kit and now with the kit's data. Their
figures from `make balanced` on the extracted core, before and after the change to the kit's
data, are listed below in mV. Both runs drew the same Monte Carlo.

| Pair            | Square law | Kit data | Monte Carlo, 12 seeds | Monte Carlo, 36 seeds |
|-----------------|------------|----------|-----------------------|-----------------------|
| M1/M4           | 2.171      | 2.145    | 2.024                 | 2.164                 |
| M2/M3           | 2.115      | 2.084    | 1.960                 |                       |
| M5/M6           | 3.997      | 3.121    | 3.042                 | 3.255                 |
| M7/M8           | 0.177      | 0.569    | 0.658                 |                       |
| M10/M11         | 1.231      | 0.729    | 0.556                 |                       |
| total           | 5.169      | 4.421    | 4.235 (rss)           |                       |
| worst_error_pct | 31.4       | 6.37     |                       |                       |

The 36-seed column adds seeds 13 to 36 (`balanced_mc.py --pairs M5/M6 M1/M4 --seeds 24
--first-seed 13`) to the bench's own 12. A sigma from 12 seeds carries about 20 % of sampling
error, and every pair takes its draws from the same seeds, so M1/M4 and M2/M3 move together.
On the schematic comparator the same method reads 3.237 mV and 2.144 mV for M5/M6 and M1/M4,
against 2.109 mV and 1.747 mV over seeds 1 to 12 and 3.208 mV and 2.219 mV over seeds 1 to 36.

With square-law devices the method put the threshold part of M5/M6 at 3.92 mV and its
current-factor part at 0.78 mV. The bench measures both gains directly without mismatch, by
stepping delvto by +/-5 mV and factuo by +/-2 % on every SB-side finger of one device
(`balanced_mc.py --gains M1 M2 M5 M7 M10`, extracted core, 14 decisions a trip point). The
gains are listed below as magnitudes, the threshold gain in trip shift per threshold shift and
the current-factor gain in V per unit of relative current factor.

| Device | Threshold, measured | Square law | Kit data | Current factor, measured | Square law | Kit data |
|--------|---------------------|------------|----------|--------------------------|------------|----------|
| M1     | 1.000               | 1.000      | 1.000    | 0.210                    | 0.243      | 0.217    |
| M2     | 0.977               | 0.980      | 0.977    | 0.193                    | 0.225      | 0.199    |
| M5     | 1.045               | 1.357      | 1.064    | 0.088                    | 0.129      | 0.091    |
| M7     | 0.388               | 0.113      | 0.392    | 0.011                    | 0.014      | 0.010    |
| M10    | 0.651               | 1.369      | 0.718    | 0.129                    | 0.162      | 0.141    |

The threshold part of M5 was the one in error. The square law, fitted in saturation between
0.45 V and 0.85 V, loses 19 % of the input's transfer in the first nanosecond after the clock
edge, which inflates every gain against the input. The kit's data remove that error. The charge
term then brings M7 from 0.09 to 0.39 and M10 from 1.19 to 0.72, and a window started at
0.99 VDD instead of 5 % leaves M7 at 0.07. M10 still reads 10 % high, and M10/M11 is the
smallest pair.

### 5.1 Sizing step

This section records the sizing steps at one supply, which the product did not take. The
re-size at both supply ends that it did take is in section 8.3.

The method's sizing step moves gate area between the quad, M5/M6, M7/M8 and M10/M11 at
constant total area, while the regeneration time constant of the DC state does not grow. Each
group stays within a factor of 1.5 of its area, and the kit's data of each device are scaled
with its width on the trajectory of the product sizes:

    python3 sizing/balanced.py --trajectory build/balanced/trajectory.txt \
        --devices build/balanced/devices.txt --wires build/balanced/extracted_cells.spice \
        --optimise --trust 1.5 --write build/balanced/sized_comparator.spice

The step widened M1 to M4 to 5.99 um and M5/M6 to 11.90 um, narrowed M7/M8 to 21.44 um and
M10/M11 to 11.37 um, and predicted a total of 3.44 mV against 4.42 mV. That sized copy was
written under build/ only and never became the product. Both comparators were put
through the bench as schematics (`balanced_mc.py --comparator FILE --total`, tt, seeds 1 to 12,
with every device drawn at once for the total), and the result is listed below in mV.

| Pair              | Before, Monte Carlo | After, step's prediction | After, Monte Carlo | After, method on its own trajectory |
|-------------------|---------------------|--------------------------|--------------------|-------------------------------------|
| M1/M4             | 1.747               | 1.75                     | 1.418              | 1.766                               |
| M2/M3             | 1.684               | 1.70                     | 1.392              | 1.734                               |
| M5/M6             | 2.109               | 2.38                     | 3.882              | 5.134                               |
| M7/M8             | 0.735               | 0.29                     | 1.014              | 0.830                               |
| M10/M11           | 0.824               | 0.29                     | 0.896              | 0.667                               |
| rss of the pairs  | 3.399               | 3.44                     | 4.566              | 5.798                               |
| all devices drawn | 5.078               |                          | 6.864              |                                     |

Over seeds 1 to 36, M5/M6 reads 3.208 mV before and 5.891 mV after in Monte Carlo, against
3.237 mV and 5.134 mV from the method on each comparator's own trajectory. M1/M4 reads 2.219 mV
and 1.793 mV, against 2.144 mV and 1.766 mV.

The step made the comparator worse. The same seeds give the same draws before and after, and the
five largest M5/M6 samples grew by factors of 1.3 to 2.6. With M7 and M10 narrower and M5 wider,
the trajectory itself moves, and M5's threshold gain doubles (1.10 to 2.13 on the schematic from
the kit's data on each trajectory), which a width scaling at fixed node voltages cannot see.

The bench's own sizing step reruns the trajectory for every candidate instead (`balanced_mc.py
--size 1.5 --rounds 4`, schematic, 1.5 core-minutes). It narrowed M1 to M4 to 3.35 um, widened
M5/M6 to 10.60 um and M10/M11 to 17.30 um, kept M7/M8, and predicted 4.07 mV against 4.51 mV.
That comparator went through the same Monte Carlo, and the result is listed below in mV.

| Pair              | Before, Monte Carlo | After, method | After, Monte Carlo, seeds 1 to 12 | After, Monte Carlo, seeds 1 to 36 |
|-------------------|---------------------|---------------|-----------------------------------|-----------------------------------|
| M1/M4             | 1.747               | 2.332         | 1.871                             | 2.377                             |
| M2/M3             | 1.684               | 2.259         | 1.800                             |                                   |
| M5/M6             | 2.109               | 2.270         | 1.867                             | 2.809                             |
| M7/M8             | 0.735               | 0.598         | 0.634                             |                                   |
| M10/M11           | 0.824               | 0.719         | 0.749                             |                                   |
| rss of the pairs  | 3.399               | 4.071         | 3.345                             |                                   |
| all devices drawn | 5.078               |               | 4.579                             |                                   |

This step gains about 10 %: M5/M6 falls from 3.208 to 2.809 mV over seeds 1 to 36 and the total
with every device drawn from 5.078 to 4.579 mV over seeds 1 to 12, while M1/M4 rises from 2.219
to 2.377 mV. The method reads M5/M6 of the sized comparator 19 % low. Its gains there match the
measured ones (`--gains M5` gives a threshold gain of 0.887 against 0.895 from the method, and a
current-factor gain of 0.058 V against 0.059 V), so the difference lies between the gains and
the Monte Carlo, in the sigma of the pair or in what a draw of W and L does beyond the current
factor. A size taken from the method must therefore be confirmed by Monte Carlo before it is
changed.

## 6 Sign-off status

`signoff run` ends SIGNOFF PASS on all three configurations: signoff/core.toml (DRC, LVS,
extraction, one row on each drawn block and the own rule measurement), signoff/crossing.toml and
signoff/horvik.toml. Every part of the specification is built: the analog blocks, the drawn and
extracted core, the controller with its bench around the real-number model, its reset test, its
stock flow and its transistor copy for the supply current, the model and its bench, the
balanced-method bench, the datasheet and the four planted faults. Beyond the specification, the
comparator re-sized for the trip change over supply, its held-trim rows, its analog power row
and the noise of one decision are built (section 8), and the programmable threshold with its
rows (section 9). The reference-pair margin at slow with VCM of 0.5 V misses its row, which
signoff/pending lists, so signoff/crossing.toml ends SIGNOFF OPEN. In the CI run of commit
893c710 signoff/horvik.toml ended SIGNOFF FAIL on two rows of the project's own, drift_span and
drift_threshold at slow (1.344 and 1.254 mV against 1.2 mV), which signoff/pending has listed
since. The whole CI run has not been repeated with them listed.

Whole-circuit runs used to stop now and then with 'timestep too small' at a clock edge. A step
that failed its Newton iteration across the comparator's decision was never recovered, because
ngspice starts every retry of a compiled Verilog-A device from the failed iterate. The slicer,
offset and trim benches now set breakpoints through the first 10 ns of every clock edge (the
offset and trim benches on to 40 ns), and every run finishes (design failures, section 5.6).
The offset and trim benches need no step cap any more, while the slicer keeps a 100 ns cap (50 ns
until the held bisections were appended, section 8.5).

The controller copy restarts from the last quiet instant before a stop. A piece that stops again
before the next quiet instant is now run once more from its own start with points every
0.25 ns, and then 0.1 ns, through the edges of CLK, RST_N and DOUT. On the waves of one tt run of
commit 4459a49 the copy stopped at 610.003 us, 3.5 us after its restart, and the rerun at 0.25 ns
passed (0.6408 uW, outside signoff, on that run's folder). On the waves of the CI run of commit
849651a, `make controller_corners` ran the fast copy to the end without a restart, while the
slow copy still stops 3.7 us into the supply ramp, before any clock edge, so the datasheet has
no controller current at slow. signoff/pending holds that row and the CI time (section 8.5).

The planted faults are a layout slip in signoff/core.toml (M10's gate on SB, caught by LVS), a
CTAT start-up wired to the wrong net (caught by the loop-share row), DAC loads of the wrong
length (caught by the trim range), a controller tie that drops a bit (caught by the control
bench) and THR3 and THR4 crossed at the threshold array's input (caught by the threshold DNL),
each a patch in tests/faults/ that signoff applies to a copy.

The reviews of the plan, of the first cut and of the completed macro, with the run that covers
each finding, are in doc/design_review.rst, and the failures met on the way, with their causes
and fixes, in doc/design_failures.rst.

## 7 Files

The repository is arranged by the flow of the design.

| Folder    | Contents                                                               |
|-----------|------------------------------------------------------------------------|
| spice/    | one hand-written subcircuit a block, and the analog top                 |
| rtl/      | controller                                                             |
| model/    | real-number model of the analog top                                    |
| flow/     | stock OpenROAD flow of the controller and its standard-cell SPICE      |
| tb/       | controller testbenches and the logic of the whole-circuit bench        |
| sizing/   | balanced method, its kit fit and pair benches                          |
| benches/  | ngspice decks, the model bench and the script that measures the slicer run |
| signoff/  | configuration, locked limits copy, pending list                        |
| layout/   | drawing script of the core, its pictures and the own rule measurement  |
| tests/    | unit tests, tests/cases, tests/faults                                  |
| doc/      | datasheet and its plots, design review, design failures, crossings, layout pictures |

## 8 Trim over supply and common mode, decision noise

### 8.1 The held trim in CI

A trim holds only near the supply and common mode at which it was made, because the latch
devices' share of the offset changes with both. Every slicer run therefore goes on after its
pattern: the supply moves by 5 % towards mid range (tt and fast to 1.26 V, slow to 1.14 V) over
5 us through a B-source in series with the supply, and after one settling period seven
decisions bisect the trip point with the code held, in steps of 64 codes (3.2 mV) down to 2
codes, which covers 6.3 mV either side of the first trip and brackets the new one to 0.1 mV.
The supply then returns, VCM rises by 25 mV the same way, and seven more decisions bisect
again. The slicer's measurement reads the
supply and VCM back at each bisection's decisions and fails when a move did not arrive or
REFP - REFN still moved. Rows residual_supply_move and residual_vcm_move hold both results to
2.5 mV over the six seeds of every corner. The moves and bisections add 160 us to the 880 us of a
slicer run, and section 8.5 gives what they cost in CI.

### 8.2 Hold range

`make hold_range` (outside CI) runs the drift bench's trim and bisection with the supply and VCM
of every decision as parameters, at tt and 27 C on the extracted comparator and latch with the
schematic bias, DAC and clock buffer: a trim at 1.08 V bisected at 1.32 V and the
reverse, and one trim at 1.2 V and 0.6 V bisected at 1.08, 1.2 and 1.32 V and at VCM from 0.5 V
to 0.75 V in 50 mV steps. The band is the range around the calibration point within which the
trip stays under 2.5 mV. Six seeds give an rms with about 30 % of sampling error, so the record
below adds draws 2 to 4 of signoff's samples (`make hold_range HOLD_DRAW=2`, and so on), 24
seeds in all. The comparator before the re-size ran the same commands on commit eb74fa3, the
hold range bench's own commit, which still holds that comparator and its clock buffer.

| Figure over 24 seeds, tt                               | Before      | After       |
|--------------------------------------------------------|-------------|-------------|
| Trip change, 1.08 V to 1.32 V, one trim at 1.2 V, rms  | 2.520 mV    | 1.113 mV    |
| the same, largest                                      | 4.875 mV    | 2.484 mV    |
| the same, first draw only (six seeds), rms             | 2.062 mV    | 1.582 mV    |
| Trim at one supply end bisected at the other, rms      | 2.562 mV    | 1.133 mV    |
| the same, largest                                      | 5.150 mV    | 2.742 mV    |
| Largest trip at VCM 0.5 V, trim at 0.6 V               | 3.533 mV    | 1.898 mV    |
| Largest trip at VCM 0.75 V, trim at 0.6 V              | 8.666 mV    | 4.729 mV    |
| Supply band within 2.5 mV, every seed, trim at 1.2 V   | 1.092 to 1.32 V | 1.08 to 1.32 V |
| VCM band within 2.5 mV, every seed, trim at 0.6 V      | 0.535 to 0.652 V | 0.500 to 0.690 V |
| Core time, six seeds                                   | 23 to 25 min | 20 to 22 min |

The re-size more than halves the trip change between the supply ends over 24 seeds (0.44 of
before). The first draw alone reads 0.77, because its six seeds happened to draw small changes
from the comparator before the re-size: its rms lies at 0.82 of the 24-seed figure, while the
re-sized comparator's lies at 1.42. After the re-size a trim made at 1.2 V holds within 2.5 mV
over the whole supply range for all 24 seeds, and a trim at 0.6 V of VCM from 0.5 V to 0.69 V.
A part trimmed at one supply end and run at the other exceeded 2.5 mV in 2 of 48 cases
(2.74 mV at most), so the datasheet gives the band around the calibration point and asks for a
RST_N pulse outside it.

### 8.3 Re-size

The balanced bench's sizing step (`balanced_mc.py --size TRUST --ends`) runs every candidate's
trajectory at 1.08 V and 1.32 V as well as 1.2 V, at the corner's process and 27 C. Its
objective is the offset sigma at 1.2 V plus the rss over pairs of each pair's trip change
between the supply ends, the change of its threshold gain times its threshold sigma. The supply
current of the comparator and the clock buffer at ff, 1.32 V and 70 C and the delay at ss,
1.08 V and 0 C with the 1 pF network are limits. The step re-sized M5/M6, M7/M8 and M10/M11,
and the clock buffer's last stage follows the gate load of M7/M8, M9 and M12. M7/M8 became
narrow and long, which cuts their leakage with their width and lowers M5's gain. The clock
buffer's lengths follow the kit's leakage at ff, 1.32 V and 70 C, where an off NMOS leaks
1.1 nA/um at 0.13 um but 5 to 8 nA/um from 0.5 um to 2 um, and an off PMOS 2.5 nA/um at 0.13 um
against 0.56 nA/um at 0.2 um, so its NMOS stay at 0.13 um and its PMOS went to 0.2 um.

| Device       | Before       | After                            |
|--------------|--------------|----------------------------------|
| M5/M6        | 8/0.5        | 12/0.5, four fingers             |
| M7/M8        | 32/0.5       | 8/2, four fingers                |
| M10/M11      | 16/1         | 32/0.71, eight fingers           |
| Clock stage 4| 12/0.13 N, 27/0.13 P | 7.49/0.13 N, 16.86/0.2 P |
| Clock stages 1 to 3, PMOS | 0.13 um | 0.2 um                  |

The method's figures on each comparator (schematic comparator with the extracted latch, tt,
`balanced_mc.py --size 1.5 --ends --rounds 0`, which sizes nothing and prints the start) and
the measured threshold gain of M5 (`--gains M1 M5` at each supply, extracted comparator, 120 to
148 decisions a run) are listed below.

| Figure                                           | Before   | After    |
|--------------------------------------------------|----------|----------|
| M5 threshold gain at 1.08, 1.2, 1.32 V, measured | 1.723, 1.106, 0.688 | 1.050, 0.687, 0.474 |
| M1 threshold gain at the same supplies, measured | 0.9993, 0.9995, 0.9996 | 0.9998, 0.9998, 0.9999 |
| M5/M6 trip change between the ends, method, rms  | 3.157 mV | 1.441 mV |
| All pairs' trip change, method, rms              | 3.169 mV | 1.444 mV |
| Offset sigma of the pairs, method                | 4.607 mV | 3.557 mV |
| Comparator and clock buffer at ff, 1.32 V, 70 C  | 666 nA   | 414 nA   |
| Delay at ss, 1.08 V, 0 C, method's deck          | 10.86 ns | 10.16 ns |

The method's figures above were taken before the clock buffer's first three PMOS went to 0.2 um,
which changes neither the CLKI edge nor M5's measured gains (1.050, 0.687 and 0.474 again with
them).

Per-pair Monte Carlo over seeds 1 to 36 (`balanced_mc.py --seeds 36`, extracted comparator and
latch behind the sources of the analog top, tt, one pair drawn at a time, 1448 decisions a run,
about 25 core-minutes) confirms the sizes. The comparator before the re-size was extracted from
its own layout. The figures are in mV.

| Pair             | Before, method | Before, Monte Carlo | After, method | After, Monte Carlo |
|------------------|----------------|---------------------|---------------|--------------------|
| M1/M4            | 2.146          | 2.168               | 2.132         | 2.165              |
| M2/M3            | 2.086          | 2.119               | 2.060         | 2.100              |
| M5/M6            | 3.307          | 3.095               | 1.666         | 1.806              |
| M7/M8            | 0.584          | 0.602               | 0.304         | 0.396              |
| M10/M11          | 0.729          | 0.611               | 0.927         | 0.860              |
| total, rss       | 4.557          | 4.417               | 3.538         | 3.640              |
| worst error      | 6.86 %         |                     | 7.76 %        |                    |

M5/M6 falls from 3.095 to 1.806 mV and the total of the pairs from 4.417 to 3.640 mV, while
M10/M11, now wider and shorter, rises from 0.611 to 0.860 mV. The method reads the re-sized
M5/M6 8 % low and M7/M8 23 % low, and the three largest pairs stay within 8 %.

### 8.4 Decision noise

The decision-noise bench integrates the kit's noise densities of every device along the
balanced trajectory with the adjoint weights and adds the kT/C of the four 1 pF nodes (Horvik
decision noise, section 1). Row decision_noise holds the estimate to 0.8 mV rms at every corner,
and the error rate of a 5 mV bit against the worst residual is printed beside it. The figures of
the re-sized comparator are in the results table. `make noise_check`, seeded transient noise
beside every device and an S-curve of 1400 decisions (outside CI), gives 0.488 mV at tt on the
re-sized comparator (95 % interval 0.447 to 0.538 mV) against an estimate of 0.478 mV for the
same held sequences (Horvik decision noise, sections 1.1 and 2).

### 8.5 CI time

Every slicer run simulates 1040 us, 160 us more than before the held bisections. Each run was
timed alone at slow without mismatch on this machine (`signoff sim signoff/horvik.toml slicer
--corner slow --samples 0`, user time).

| Slicer run at slow                                          | Core time |
|-------------------------------------------------------------|-----------|
| Commit 364fe3e, before the held bisections and the re-size  | 345 s     |
| Commit d0edbcd, re-sized comparator, no held bisections     | 345 s     |
| First held bisections, two settling periods and nine decisions, 1100 us | 438 s |
| One settling period and seven decisions, 1040 us, 100 ns step cap | 332 s |

The first form took the whole sign-off of signoff/horvik.toml to 218 core-minutes (design
failures, section 6.7). The whole `.ci/run` on a fresh clone of commit 849651a then took 229.3
core-minutes and 45.2 minutes of wall time, against 174 core-minutes and 35.6 minutes recorded
for commit 364fe3e. That rise is not the design's. The runs of both commits were timed alone on
this machine on the same day, and the new ones cost no more.

| Run, alone, user time                       | Commit 364fe3e | Commit 849651a |
|---------------------------------------------|----------------|----------------|
| Slicer at slow, no mismatch                 | 345 s          | 332 s          |
| Offset and trim at tt, no mismatch          | 189 s          | 187 s          |

The slicer run of commit 364fe3e took about 282 s when its CI was recorded, so this machine ran
the same work about 20 % slower, and the CI run above also ran the offset, model, drift and trim
benches 15 to 24 % slower than a sign-off of the same benches two hours earlier. The only new
runs in CI are the three decision-noise runs, 0.7 core-minutes, and the controller copy took
717 s against 624 s. The budget is therefore not shown to hold. signoff/pending keeps the CI
time as unmet with its figure of 229.3 core-minutes until it is measured under 200 again. The
slicer runs still make 62 % of the sign-off, and the points through the clock edges, about 240
an edge of which 40 fall in 0.5 ns where the clock buffer switches, make most of their time.

## 9 Programmable threshold

The receiver's RSSI path sets the slicing threshold through THR[5:0], a static two's-complement
input. After calibration DOUT is 1 when INP - INN exceeds THR x s plus the residual, where s is
the trim step. The trim DAC's unit array is one subcircuit (spice/horvik_unit_array.spice),
instanced twice in spice/horvik_dac.spice: the trim array on CODE and the threshold array on THR,
whose sign bit is inverted to offset binary. Both steer into the same loads, share VBN and VC,
and so give the same step over temperature and corners without a second bias. The loads, the
VC replica and the half cell sit in spice/horvik_dac_loads.spice. While CAL is high the
threshold array's decoder is forced to mid scale through its MID input, so the calibration
never sees THR, and after CAL falls the array follows THR without a clock.

Each group of n units is one device with n fingers of the unit's width, and its switch pair is
sized with it. Its single mismatch draw then has the group's gate area. The kit draws one width
error for the whole device, so the group's width error is that of one unit spread over n
fingers, which makes the width part of its spread about sqrt(n) times smaller than for n units
drawn apart. The threshold change of a unit is the larger part of its spread. With this form
both arrays together hold 20 unit devices against the 63 of the former single array.

A change of THR from -32 to +31 turns on 63 switch gates, whose charge comes from VC. A 2 pF
MIM reservoir holds VC within 7 mV. VC has no capacitor to VDD, because one that lifted it
during the supply ramp also coupled the supply moves of the held bisections into the trim, and
the half unit is two units in series, which keeps every drain below 0.4 V through the ramp
(design failures, sections 7.1 and 7.2). The logic of both arrays is drawn at the kit's least width,
because at ff and 70 C its off devices set the arrays' supply current.

### 9.1 Rows

The threshold cases are folded into runs that CI makes anyway. The DAC bench (benches/dac_step.sp)
sweeps THR beside the trim code in the same runs, the slicer runs hold THR at +31 through the
search and return it to 0 one period before CAL falls, the runs of seeds 1 and 2 bisect the trip
at THR +16 and decide around a THR move 2.5 us before a rising edge, the drift bench adds THR +31
at 0 C and 70 C, and the crossing configuration has a corner at slow with VCM of 0.5 V.

| Row                                                    | Limit     | Bench                    |
|--------------------------------------------------------|-----------|--------------------------|
| threshold_range_neg, threshold_range_pos, six seeds    | 30 mV min | dac_step, G = 0.89       |
| threshold_step_mismatch, six seeds                     | 1.6 mV    | dac_step, G = 1          |
| threshold_dnl, no mismatch, tt                         | 0.5 LSB   | dac_step                 |
| threshold_move_vc, THR -32 to +31 and back             | 10 mV     | threshold_move           |
| threshold_move_settle, 2.5 us after the move           | 0.5 LSB   | threshold_move           |
| threshold_error, THR +16 after calibration, two seeds  | 2.5 mV    | slicer                   |
| threshold_setup, THR moved 2.5 us before an edge       | 0 wrong   | slicer                   |
| drift_threshold, THR +31, 0 C to 70 C, no mismatch     | 1.2 mV    | drift                    |
| threshold_range_pos/neg_slow_vcm05, both arrays at ends| 30 mV min | threshold_ends, crossing |
| reference_triode_margin, slow, VCM 0.5 V               | 2 min     | threshold_ends, crossing |

The residual row itself covers a calibration with THR non-zero. The planted fault
tests/faults/threshold_bits_crossed.patch crosses THR3 and THR4 where the bus enters the
threshold array, and the row threshold_dnl catches it.

### 9.2 Figures outside the CI run

The figures below come from runs of this change without mismatch, each named, with the
comparator, latch and switches extracted where the bench holds them.

| Figure                                           | tt        | slow      | fast      | Run                         |
|--------------------------------------------------|-----------|-----------|-----------|-----------------------------|
| Threshold step s, input referred                 | 1.2006 mV | 1.2490 mV | 1.1207 mV | `make threshold`, G below   |
| Threshold INL, end-point line                    | 0.0014 LSB| 0.0020 LSB| 0.0008 LSB| `make threshold`            |
| Threshold DNL                                    | 0.0017 LSB| 0.0024 LSB| 0.0010 LSB| `make threshold`            |
| Reference-to-input gain G over the trim range    | 0.912     | 0.891     | 0.915     | trim bench                  |
| Trim range below and above mid code              | 38.43, 37.21 mV | 39.94, 38.72 mV | 35.84, 34.77 mV | trim bench |
| Trim range at ff, 70 C, wcs passives             |           |           | 31.45, 30.42 mV | crossing trim bench |
| VC drop after THR -32 to +31 or back             | 5.52 mV   | 6.92 mV   | 4.10 mV   | threshold_move bench        |
| REFP - REFN 2.5 us after the move, from settled  | 0.032 LSB | 0.144 LSB | 0.066 LSB | threshold_move bench        |
| Reference current settled within 10 %            | 95.6 us   | 151.4 us  | 56.0 us   | start-up bench              |
| Analog supply power after calibration            |           |           | 1.171 uW  | power bench, 17.8 um loads  |

The trim array's own figures with mismatch were read before and after the groups became one
device each, over the same six seeds a corner (`signoff sim signoff/horvik.toml dac_step --corner
tt,slow,fast --samples 6`, commit 477db6f against this change with the loads still at 17.8 um
segments). The sampling spread of the largest step over six seeds is about 0.04 mV.

| Trim array, six seeds                   | tt before, after         | slow before, after       | fast before, after       |
|-----------------------------------------|--------------------------|--------------------------|--------------------------|
| Largest step, G = 1                     | 1.282-1.380, 1.231-1.338 mV | 1.372-1.489, 1.322-1.427 mV | 1.201-1.270, 1.161-1.244 mV |
| Mean step, G = 1                        | 1.208-1.256, 1.205-1.259 mV | 1.274-1.336, 1.273-1.341 mV | 1.140-1.180, 1.111-1.176 mV |

The mean step reads as before. The largest step reads about 0.05 mV lower on average, a little
more than the sampling spread, as the smaller width error of a group of fingers predicts. In the
same runs the threshold array's largest step reached 1.468 mV, and its ranges with G = 0.89
were at least 31.54 mV below and 30.63 mV above THR 0 (fast, seed 6). With the longer loads the
largest threshold step at slow reads 1.572 mV on the same seed (DAC bench, slow and fast, six
seeds).

With both arrays on the loads the common mode of REFP and REFN falls by about 40 mV, so G fell
from 0.962, 0.953 and 0.964, and the load segments were made 7.1 % longer to keep the trim range
at ff and 70 C with wcs passives (design failures, section 7.3). At slow with VCM of 0.5 V the
threshold_ends bench reads 34.40 and 35.52 mV of range with G at 0.792, and REFN 93.8 mV below
the VCM source with both arrays at +31 (CI run of commit 27d1bbb). There the reference device's
overdrive is 0.13 V while its drain reaches 0.42 V at the clock edge and about 0.14 V during the
decision, a ratio of 0.31 against the 2 that the plan asks for, so that row is open (section 6).

### 9.3 Cost

The second array brings its decoder and switch drivers into every whole-circuit run, about 190
devices. The slicer run at slow without mismatch took 996 s of core time with both arrays against
611 s for commit 477db6f, both run side by side on this machine, with 60848 and 60434 time
points, so the cost a point rose by about 62 %. Two ways to cut it were tried on that run and
not kept. A larger truncation-error factor (trtol of 20 and 50) gave exactly the same points,
because the steps through a clock edge are set by its breakpoints, after each of which ngspice
starts again from a short step. Breakpoints every 1 ns instead of every 0.5 ns through the first
10 ns of an edge cut the points by 11 % but moved the bisected trip by 0.1 mV, two steps of the
bisection, so the edges are still integrated on the 0.5 ns grid. The DAC bench takes about
150 s a run for its two sweeps of 64 codes, because each code's point needs about 140 Newton
iterations whether it comes from its own operating point or from a DC sweep (design failures,
section 7.5).

### 9.4 CI run of commit 893c710

The whole `.ci/run` on a fresh clone of commit 893c710 ran every configuration. signoff/core.toml
ended SIGNOFF PASS, signoff/crossing.toml SIGNOFF OPEN on the reference-pair margin, and
signoff/horvik.toml SIGNOFF FAIL on drift_span and drift_threshold at slow, with every other row
met. The figures below are from that run, the extracted core with the other blocks as
schematics, worst over the seeds where a row has them.

| Row                                           | Limit     | tt        | slow      | fast      |
|-----------------------------------------------|-----------|-----------|-----------|-----------|
| Residual offset, six seeds                    | 2.5 mV    | 0.575 mV  | 0.575 mV  | 0.477 mV  |
| Offset sigma before trim, 30 seeds            | 4.0 mV    | 3.77 mV   |           |           |
| Trim range below and above mid code           | 30 mV     | 38.43, 37.21 mV | 39.94, 38.72 mV | 35.84, 34.77 mV |
| Largest trim step                             | 1.6 mV    | 1.201 mV  | 1.250 mV  | 1.121 mV  |
| Reference current settled                     | 200 us    | 95.6 us   | 151.4 us  | 56.0 us   |
| Delay at 1 mV overdrive                       | 20 ns     |           | 10.82 ns  |           |
| Supply power after calibration                | 1.5 uW    | 0.642 uW  |           |           |
| Threshold range below THR 0, six seeds, G = 0.89 | 30 mV min | 36.88 mV | 39.25 mV | 34.01 mV |
| Threshold range above THR 0, six seeds, G = 0.89 | 30 mV min | 35.84 mV | 38.21 mV | 33.02 mV |
| Largest threshold step, six seeds, G = 1      | 1.6 mV    | 1.457 mV  | 1.575 mV  | 1.341 mV  |
| Largest trim step, six seeds, G = 1           | 1.6 mV    | 1.447 mV  | 1.544 mV  | 1.345 mV  |
| Threshold DNL, no mismatch                    | 0.5 LSB   | 0.0017    |           |           |
| VC drop after a THR move                      | 10 mV     | 5.52 mV   | 6.92 mV   | 4.10 mV   |
| REFP - REFN 2.5 us after a THR move           | 0.5 LSB   | 0.032     | 0.144     | 0.066     |
| Threshold error at THR +16, seeds 1 and 2     | 2.5 mV    | 0.411 mV  | 0.384 mV  | 0.439 mV  |
| Wrong decisions around a THR move 2.5 us ahead| 0         | 0         | 0         | 0         |
| Trip span drift 0 C to 70 C                   | 1.2 mV    | 0.466 mV  | 1.344 mV, missed | 0.062 mV |
| Threshold drift at THR +31, 0 C to 70 C       | 1.2 mV    | 0.499 mV  | 1.254 mV, missed | 0.062 mV |
| Residual after a supply move, six seeds       | 2.5 mV    | 0.90 mV   | 1.00 mV   | 0.70 mV   |
| Residual after a VCM move, six seeds          | 2.5 mV    | 0.60 mV   | 1.00 mV   | 0.70 mV   |
| Analog supply power, six seeds                | 1.2 uW    | 0.563 uW  | 0.375 uW  | 1.189 uW  |
| Threshold range at slow, VCM 0.5 V            | 30 mV min |           | 34.40, 35.52 mV |     |
| Reference overdrive against drain voltage     | 2 min     |           | 0.31, missed |        |

The calibration took 58 cycles and every bit-error case read 0 in every run, the model's code
matched the transistors' on all nine seeds, and the control bench made 5234 checks without a
failure. All four planted faults of signoff/horvik.toml were caught, the threshold array's by
threshold_dnl.

The run took 79.9 minutes on 8 cores and 467.9 core-minutes (465.6 user, 2.3 system), with an
empty HOME, against the 200 core-minutes that CI allows and 229.3 recorded for commit 849651a on
a faster machine. signoff/horvik.toml alone took 62 minutes of it (3731 s for its rows and
587 s for its faults). signoff/pending keeps the CI time open with these figures.
