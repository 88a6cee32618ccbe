.. ------------------------------------------------------------------------------
.. datasheet.rst : Horvik data slicer datasheet
.. ------------------------------------------------------------------------------

==============================
Horvik data slicer, datasheet
==============================

1 Description
=============

Horvik is the data slicer hard macro of a sub-GHz wake-up receiver on IHP SG13G2, built from
sg13_lv MOS at 1.2 V. It compares the envelope detector's differential baseband once per cycle
of a 100 kHz clock and delivers one bit per cycle on DOUT. After power-on reset it shorts its
comparator inputs to the detector's common mode, measures its own offset and trims it with a
6-bit reference DAC, then releases the inputs and raises CAL_DONE. From then on DOUT is 1 when
INP - INN exceeds THR x s plus the residual offset, where THR[5:0] is a static two's-complement
input and s the trim step (section 13).

The comparator is a Lewis-Gray dynamic comparator whose input pair and reference pair work in
triode, so the trip point is G (REFP - REFN) with G close to 1 and no preamplifier. Skewed
buffers and a NAND SR latch hold each decision for a whole clock period. A weak-inversion beta
multiplier and a CTAT loop on rhigh feed a current-steering trim DAC, which sinks into rhigh
loads returned to VCM, so the trim step stays within 1 % from 0 C to 70 C. The controller is
synthesisable SystemVerilog clocked on the falling edge, and it stops its own clock after
calibration.

::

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
              +------+-------+   | controller                        |<----+
              | beta mult.   |   | wait 32, SAR 6 x 4 votes, release |<-- RST_N
              | + CTAT loop  |   +--> CAL, HALF, CODE, TRIM, CAL_DONE|
              +--------------+   +-----------------------------------+

Every figure below names the run that made it and its source. "Extracted" means that the
comparator, the SR latch and the input switches are their extracted netlists (capacitance),
with the bias, DAC and clock buffer as schematics with estimated wire loads. "Schematic" means
hand-written transistor netlists only, and "model" means the real-number model of section 9.
The sign-off run is the whole ``.ci/run`` named in the README's results section.

2 Pins
======

The macro has the pins listed below.

=========== ========= ================================================================
Pin         Direction Description
=========== ========= ================================================================
VDD, VSS    supply    1.08 V to 1.32 V, ground
INP, INN    input     detector baseband, 0.6 V common mode nominal
VCM         input     detector common mode, returns the DAC loads
THR[5:0]    input     slicing threshold in trim steps, two's complement, static
CLK         input     100 kHz clock, 50 % duty, decisions on the rising edge
RST_N       input     power-on reset, active low, asserted asynchronously
DOUT        output    sliced bit, 1 when INP - INN exceeds THR x s plus the residual
CAL_DONE    output    high once calibration has finished
TRIM[5:0]   output    final trim code in two's complement, for test readback
=========== ========= ================================================================

3 Operating conditions
======================

The macro is characterised under the conditions below. Every bench drives it through the
source impedances given here, with real edges.

=========================== ==========================================================
Quantity                    Value
=========================== ==========================================================
Supply                      1.08 V to 1.32 V, ramp from 0 V in 10 us
Temperature                 0 C to 70 C
CLK, RST_N                  0 V to VDD, 5 ns edges, through 1 kOhm
INP, INN source             100 kOhm each
VCM source                  0.6 V through 20 kOhm, 0.5 V to 0.75 V
DOUT load                   20 fF, other outputs 10 fF
Corners                     tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs),
                            fast (ff, 1.32 V, 70 C, passives bcs)
=========================== ==========================================================

3.1 Band of the trim
--------------------

The trim is made at the supply and VCM that the part sees during calibration, and it holds within
a band around them. For a trim at 1.2 V and VCM of 0.6 V at tt and 27 C, the trip point stayed
within 2.5 mV over the whole supply range, 1.08 V to 1.32 V, and for VCM from 0.50 V to 0.69 V,
in every one of 24 mismatch seeds (``make hold_range`` with its draws 1 to 4, extracted core).
The change of the trip point from 1.08 V to 1.32 V with the code held is 1.11 mV rms and 2.48 mV
at most over those seeds. A part trimmed at one end of the supply range and run at the other
exceeded 2.5 mV in 2 of 48 cases, with 2.74 mV at most, and VCM of 0.75 V moved the trip point
by up to 4.7 mV. After a move of the supply by more than 0.12 V or of VCM beyond that band, a
RST_N pulse recalibrates the part at its new operating point. In the sign-off run every slicer
run moves the supply by 5 % and VCM by 25 mV after calibration, and the residual stays within
the limits of section 5.

4 Calibration sequence
======================

The controller runs the sequence below after RST_N is released. Cycles count rising CLK edges,
and the controller acts on the falling edges.

============ ===== ======================================================================
Cycles       CAL   Action
============ ===== ======================================================================
1 to 2       1     reset release synchronised, CODE 100000
3 to 34      1     wait 32 cycles while the reference settles
35 to 58     1     search from CODE[5] to CODE[0], four decisions a bit
58, falling  0     inputs released, half cell moved, CAL_DONE high, CODE held
============ ===== ======================================================================

With the inputs shorted, a high decision means that the trip point still lies below zero, so
a bit is kept when at least two of its four decisions are high. The half-unit cell sits on REFP
during calibration and on REFN afterwards, which moves the operating trip point up by about half
a step and centres the residual on zero. RST_N low at any time returns the controller to the
first row. A release while CLK is high gives 58 cycles to CAL_DONE, and one while CLK is low
gives 59. CAL_DONE rises 605 us after the start of the supply ramp in the slicer bench, whose
release is at 22.5 us. Figure 1 shows TRIM during calibration (slicer bench of the sign-off
run, tt, no mismatch, extracted).

.. figure:: plot_calibration.png

   Figure 1. TRIM and CAL_DONE during calibration.

5 Electrical characteristics
============================

The table gives the specification's rows and the further figures of the macro.

Residual, calibration-cycle and bit-error figures with mismatch are the worst of six fixed
seeds a corner in the sign-off run. Offsets are input referred.

================================== ========= ========= ========= ========= ==========================
Parameter                          tt        slow      fast      Limit     Run, source
================================== ========= ========= ========= ========= ==========================
Residual offset after calibration  0.67 mV   0.38 mV   0.33 mV   2.5 mV    slicer, extracted
Residual after a 5 % supply move   1.20 mV   1.00 mV   0.70 mV   2.5 mV    slicer, extracted (1)
Residual after a 25 mV VCM move    0.30 mV   0.90 mV   0.60 mV   2.5 mV    slicer, extracted (1)
Offset sigma before trim           3.99 mV                       8 mV      offset, 30 seeds, extracted
Offset at mid code, no mismatch    1.09 mV   1.28 mV   0.97 mV   11.5 mV   offset, extracted (1)
Trim range below mid code          37.89 mV  39.94 mV  35.60 mV  30 mV min trim, extracted
Trim range above mid code          36.72 mV  38.67 mV  34.52 mV  30 mV min trim, extracted
Largest trim step                  1.185 mV  1.249 mV  1.113 mV  1.6 mV    trim, extracted
Largest DAC step, six seeds, G = 1 1.380 mV  1.489 mV  1.270 mV  1.6 mV    dac_step, schematic (1)
Reference-to-input gain G          0.962     0.953     0.964               trim, extracted
Trip drift, 0 C to 70 C, trim ends 0.151 mV  0.467 mV  0.037 mV  1.2 mV    drift, extracted (1)
Residual at 70 C after trim at 0 C 0.91 mV   0.77 mV   1.20 mV   2.5 mV    drift, three seeds (1)
DAC current from VCM within 10 %   95.6 us   151.4 us  56.0 us   200 us    startup, schematic (5)
Calibration cycles                 58        58        58        64        slicer, extracted
Delay, 1 mV overdrive, 20 fF       9.35 ns   10.82 ns  9.87 ns   20 ns     delay at slow, extracted,
                                                                           1 pF network; tt and fast
                                                                           from the model bench (3)
Noise of one decision, estimate    0.501 mV  0.518 mV  0.532 mV  0.8 mV    decision_noise (1)
Bit errors, 5 mV pattern           0         0         0         0         slicer, extracted
Supply power after calibration     0.641 uW  n/a (4)   2.35 uW   1.5 uW    slicer, extracted (2)
Analog power after calibration     0.562 uW  0.374 uW  1.171 uW  1.2 uW    slicer, six seeds (1)
Current from VCM                   328 nA    263 nA    n/a                 section 7.2
Energy per decision, 1 mV          0.97 pJ   at slow                       delay, extracted
================================== ========= ========= ========= ========= ==========================

(1) A row of the project's own. (2) The row binds at tt. The figure includes the controller's
current from its routed netlist on the kit's standard cells (section 10.3). The sign-off runs
that copy at tt. The fast figure comes from ``make controller_corners`` on fast sample 1 of the
CI run of commit 849651a, whose controller draws 903 nA after CAL_DONE (section 10.3). (3) The model bench's delay at tt and fast, middle of
three seeds, from its own two-period transient without the delay bench's 1 mV overdrive set-up.
(4) The controller copy at slow
stopped during the supply ramp (design failures, section 5.7), so slow has no figure with the
controller. The analog blocks alone draw 0.370 to 0.374 uW there. (5) The reference current is
read as the current that the DAC draws from VCM with both unit arrays, in the start-up bench of
the CI run of commit 893c710.

6 Supply current by block
=========================

The supply current of each analog block after calibration is given below for each corner. It
comes from the power bench (benches/power.sp, ``signoff sim signoff/horvik.toml power --corner
tt,slow,fast --samples 0`` on commit 2ba922f), which connects the blocks as the analog top does
with one ammeter in each block's VDD line, alternates the input by +/-5 mV so that DOUT toggles
every cycle, and averages over two clock periods. The blocks are extracted where drawn, and the
controller's share comes from the slicer bench.

================== ========== ========== ==========
Block              tt         slow       fast
================== ========== ========== ==========
Comparator         125.6 nA   82.2 nA    301.2 nA
SR latch           9.4 nA     6.8 nA     35.9 nA
Input switches     0.2 nA     0.1 nA     2.4 nA
Clock buffer       49.7 nA    37.0 nA    110.2 nA
Bias               264.0 nA   205.9 nA   381.7 nA
Trim DAC           16.5 nA    12.6 nA    48.9 nA
Analog total       465.3 nA   344.5 nA   880.3 nA
Analog power       0.558 uW   0.372 uW   1.162 uW
Controller         66.3 nA    n/a        903.3 nA
Macro total        531.6 nA   n/a        1784 nA
Macro power        0.638 uW   n/a        2.35 uW
================== ========== ========== ==========

The re-sized comparator and clock buffer draw 411 nA together at fast, against 688 nA before
(README, section 8), and the analog blocks stay under 1.2 uW at every corner.
Over six mismatch seeds at fast the analog power spans 1.151 to 1.183 uW (power bench, samples
6). At fast an off NMOS of the kit leaks 5 to 8 nA/um and an NMOS gate at 1.32 V draws about
4 nA/um2, so the comparator's latch devices and the gates of M7 and M8 still carry most of the
two blocks' current there. The bias is now the largest analog block at every corner. The
controller's standard cells leak more than all the analog blocks together at fast: its current
after CAL_DONE rises from 66.3 nA at tt, of which about 39 nA is leakage between clock edges, to
903 nA. The specification's power row binds at tt, where the macro draws 0.638 uW in all, but an
integrator who runs the part hot at the fast corner should budget about 2.4 uW until the
controller's supply is gated after calibration. The controller rows come from the slicer bench
and its copy, at tt without mismatch and at fast from ``make controller_corners`` (fast sample 1
of the CI run of commit 849651a, which drew 2.35 uW in all), and the macro rows add them to the
power bench's analog total. The copy at slow stopped during the supply ramp.

7 Input pins
============

7.1 Kickback
------------

Each rising clock edge pulls charge through the gates of the input pair, and each falling edge
returns it. The 1 pF MIM capacitor on each comparator input holds the disturbance at the pins
small. The kickback bench (benches/kickback.sp, ``make datasheet`` on commit 849651a) runs the analog top at mid
code with a 5 mV input behind 100 kOhm and reads the pins INP and INN around the third rising
edge and the falling edge after it. Settling counts until the differential disturbance stays
within 0.05 mV.

============================== ========= ========= =========
Pins INP and INN               tt        slow      fast
============================== ========= ========= =========
Rising edge, differential      6.1 mV    5.1 mV    6.1 mV
Rising edge, common mode       8.5 mV    5.7 mV    11.6 mV
Rising edge, settling          203 ns    182 ns    203 ns
Falling edge, differential     10.0 mV   5.0 mV    14.4 mV
Falling edge, common mode      5.3 mV    2.6 mV    7.7 mV
Falling edge, settling         76 ns     22 ns     127 ns
============================== ========= ========= =========

Every disturbance settles within 0.25 us, against the 5 us between the edges, so the detector
sees the comparator as a quiet load.

7.2 VCM current
---------------

Both unit arrays of the DAC sink their current from VCM through the two rhigh loads, so the
detector must supply it. Each array steers a fixed total whatever its code, so the current is
the same in calibration and in operation. The figures below come from runs without mismatch
made for commit e9afebc, whose loads were 7 % shorter than now. The tt figure is from the model
bench at mid code, and the slow figure from the slicer bench over the data pattern after
calibration, both with the extracted core and the other blocks as schematics.

=================================== ========= ========= =========
Condition                           tt        slow      fast
=================================== ========= ========= =========
Current from VCM                    328 nA    263 nA    not given
Drop across the 20 kOhm source      6.6 mV    5.3 mV    not given
=================================== ========= ========= =========

The fast figure with both arrays is not given, because no record of a run holds it. The drop
is the current times the 20 kOhm of the bench's VCM source.

8 Noise
=======

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of
a decision is estimated along the decision itself. The decision-noise bench
(benches/decision_noise.py, row decision_noise in CI) runs the comparator at its trip point
without mismatch, integrates the kit's white noise density of every device along that
trajectory with the weight that a current there has on the decision, refers the sum to the
input and adds the kT/C noise of the four 1 pF nodes from .noise (Horvik decision noise,
section 1). The figures below come from that bench in the sign-off run (extracted comparator and
latch, no mismatch). Every one is an estimate from the kit's noise densities, not a
measurement.

================================================ ========= ========= =========
Noise of one decision, rms, input referred        tt        slow      fast
================================================ ========= ========= =========
Comparator and kT/C, estimate (limit 0.8 mV)      0.501 mV  0.518 mV  0.532 mV
Comparator alone                                  0.485 mV  0.506 mV  0.514 mV
kT/C of the input and reference nodes             0.123 mV  0.112 mV  0.139 mV
Flicker, 1 Hz to 50 MHz, slow drift               0.074 mV  0.070 mV  0.084 mV
Error rate of a 5 mV bit, residual 0.78 mV        1.7e-17   1.9e-16   1.1e-15
================================================ ========= ========= =========

The error rate takes a 5 mV bit against the worst residual after calibration that the
sign-off has seen before the re-size, 0.78 mV (the re-sized comparator's worst is lower), and a
Gaussian tail of the white noise: the bit lies 8.4, 8.1 and 7.9 sigma from the trip point. The
flicker part changes slowly from one decision to the next and is left out of the rate. The
largest pairs are the precharge devices M9/M12 (0.28 to 0.30 mV), whose noise the precharge
leaves on SB and RB at the clock edge, M10/M11 (0.22 to 0.29 mV) and the input and reference
pairs (0.21 to 0.23 mV each).

A seeded transient check (``make noise_check``, outside CI) put a noise source beside every
device and fitted the S-curve of 1400 decisions a corner. On the comparator before the re-size
it gave 0.492 mV at tt and 0.508 mV at slow, against estimates of 0.466 mV and 0.527 mV for the
same held sequences, each inside the check's 95 % interval, and on the re-sized comparator at tt
0.488 mV (0.447 to 0.538 mV) against 0.478 mV (Horvik decision noise, sections 1.1 and 2).

9 Real-number model
===================

model/horvik_slicer_model.sv models the analog top at the level that long records need. At
each rising CLK edge it compares the input difference, zero while CAL is high, with the trip
point

    trip = OFFSET + G STEP (CODE - 32) + G HALF (when HALF is low)

and drives DOUT DELAY later. It also gives the supply and VCM currents. The model bench
(benches/model.py) takes the parameters from block runs on the sample's own netlist and seed:
the offset by bisection at mid code with HALF high, STEP as the mean of the 63 steps of the DC
code sweep, G from a second bisection at the top code, HALF from the DC sweep, and the delay
and the supply current from a transient over two clock periods. It then runs the model with the
controller in Icarus and compares the final code with that of a transistor search on the same
netlist (one decision a bit). The bench prints the threshold shift of one input device from its
DC run and from its last search run, which agree in every run, so both saw the same draw.

The parameters and codes of the model bench at the sign-off's corners follow (three seeds a
corner, model bench, extracted core). STEP and HALF are reference-side figures.

=========== =============== ============= =============== ============= ============= ===============
Corner      OFFSET          STEP          G               HALF          DELAY         Codes, model
                                                                                      against circuit
=========== =============== ============= =============== ============= ============= ===============
tt          -5.39 to 1.58   1.210 to      0.956 to 0.967  0.742 to      9.34 to       equal
            mV              1.224 mV                      0.764 mV      9.37 ns
slow        -6.83 to 1.61   1.280 to      0.948 to 0.959  0.882 to      11.01 to      equal
            mV              1.301 mV                      0.908 mV      11.07 ns
fast        -3.83 to 1.52   1.134 to      0.958 to 0.968  0.637 to      9.85 to       equal
            mV              1.148 mV                      0.655 mV      9.88 ns
=========== =============== ============= =============== ============= ============= ===============

The model's code equals the transistors' in all nine runs, and the row model_code allows one
code. The model reads the circuit's figures, so a fault in the circuit moves the model too: with
both DAC loads drawn 12.8 um long instead of 17.8 um (the planted fault
tests/faults/dac_load_length.patch), STEP fell from 1.225 to 0.890 mV at tt and the trim range
from 38.2 to 28.0 mV in the fault run of the sign-off before the re-size, which the trim rows
catch.

10 Controller
=============

The controller (rtl/horvik_ctrl.sv) is synthesisable SystemVerilog with 21 flip-flops and one
clock-gate latch, clocked on the falling edge of CLK. The gated clock stops after CAL_DONE, so
in operation only the latch and the clock buffers ahead of the gate toggle.

10.1 Logic checks
-----------------

The control bench (tb/horvik_ctrl_model_tb.sv, ``make control``) runs the controller around
the real-number model in Icarus and checks every decision, trial code and kept bit against
the recorded votes, the final code and residual, CAL_DONE and the TRIM readback. Its cases are
offsets across the trim range and beyond both ends, ties of two votes, a reset during the
search and after CAL_DONE, the release swept across one clock period, the clock stopped after
CAL_DONE and seeded noise on every decision. The reset test (tb/horvik_ctrl_reset_tb.sv,
``make reset``) checks every output for unknowns after reset.

============================================ ============ ========= ===========================
Check                                        Result       Limit     Run, source
============================================ ============ ========= ===========================
Control bench, checks                        3068         100 min   control, model
Control bench, failures                      0            0         control, model
Unknown outputs after reset                  0            0         reset, register transfer
============================================ ============ ========= ===========================

10.2 Place and route
--------------------

flow/run_flow.py takes the controller through the kit's stock OpenROAD flow for ihp-sg13g2,
from synthesis to the routed netlist with its clock tree, and times it at the slow and fast
corners with a 5 % derate. The netlist after clock-tree synthesis (165 cells, 11 buf_4 in the
tree) is also the one whose transistor copy gives the supply current below.

============================================ ============ ========= ===========================
Figure                                       Value        Limit     Run, source
============================================ ============ ========= ===========================
Timing violations                            0            0         flow
Worst slack, slow corner                     0.363 ns     0 min     flow
Worst slack, fast corner                     0.089 ns     0 min     flow
Cell area                                    2408 um2               flow, placed cells
Core area of the flow's floorplan            9765 um2               flow, 100 um by 100 um
============================================ ============ ========= ===========================

10.3 Supply current
-------------------

The slicer bench records VDD, CLK, RST_N and DOUT, and its post step runs the controller's
routed netlist on the kit's standard-cell SPICE in a second ngspice run at the same corner,
driven by those waveforms and loaded like the real outputs. The copy must raise CAL_DONE within
100 ns of the bench's controller and end at the same code, or the run prints no power. The
sign-off runs the copy at tt without mismatch, where the power row binds, and ``make
controller_corners`` runs it at slow and fast on the waves of mismatch sample 1 of the last
sign-off run.

============================================ ========== ========== ========== ======================
Controller supply current                    tt         slow       fast       Run, source
============================================ ========== ========== ========== ======================
During calibration, release to CAL_DONE      153.6 nA   n/a        1009 nA    slicer, standard cells
After CAL_DONE, clock stopped                66.3 nA    n/a        903.3 nA   slicer, standard cells
Restarts of the copy                         1          stopped    0          (design failures 5.7)
Core time of the copy                        717 s      n/a        755 s
============================================ ========== ========== ========== ======================

Every column comes from the waves of the CI run of commit 849651a, tt from its own run without
mismatch and slow and fast from ``make controller_corners`` on mismatch sample 1. At tt the copy
restarted once, from 67.2 us, and needed no rerun on a finer grid (design failures, section
6.8). At fast it ran to the end without a restart and ended at the bench's CAL_DONE and code. At
slow it stopped with 'timestep too small' 3.7 us into the supply ramp, before the first clock
edge, where it has no quiet instant to restart from, and the reruns on finer edge grids cannot
help, so slow has no figure.

11 Area
=======

The drawn core's areas come from signoff/core.toml. The blocks that are not drawn are estimated
from their schematics as twice the gate area of their transistors, three times the body of
their resistors and the area of their MIM capacitors, except the decoupling capacitors, which
are placed over the DAC array.

==================== ============ ===================================================
Block                Area         Source
==================== ============ ===================================================
Comparator           1394 um2     drawn, signoff/core.toml
SR latch             660 um2      drawn, signoff/core.toml
Input switches       302 um2      drawn, signoff/core.toml
Bias                 8500 um2     estimate: 2620 um2 of gate, 1090 um2 of rhigh
Trim DAC             8300 um2     estimate: 3990 um2 of gate, 71 um2 of rhigh
Clock buffer         20 um2       estimate
Controller           2408 um2     cells placed and routed by the stock flow, 9765 um2 core
Decoupling MIM       0            2700 um2 of MIM placed over the DAC array
Total                21600 um2    about, with the controller at its cell area
==================== ============ ===================================================

12 Curves
=========

The curves below are made by doc/plots.py (``make datasheet``) from the CI run of commit
849651a on a fresh clone and the datasheet runs made on that clone after it.

.. figure:: plot_trip_code.png

   Figure 2. Trip point against TRIM code at 0, 27 and 70 C, tt, trim bench, extracted.

.. figure:: plot_offset_histogram.png

   Figure 3. Offset before trim (offset bench, tt, 30 samples, sigma 3.99 mV) and residual after
   trim (slicer bench, the 18 mismatch samples at the three corners), extracted.

.. figure:: plot_startup.png

   Figure 4. VCM current after a 10 us supply ramp from 0 V, start-up bench, schematic.

.. figure:: plot_delay.png

   Figure 5. Clock to DOUT against overdrive, slow corner, delay bench with the 1 pF network,
   extracted.

.. figure:: layout_comparator.png

   Figure 6. Comparator layout.

13 Programmable threshold
=========================

THR[5:0] sets the slicing threshold in steps of the trim step s, in two's complement from -32
to +31. After calibration DOUT is 1 when INP - INN exceeds THR x s plus the residual offset. A
second unit array, the same subcircuit as the trim array, steers into the same loads REFP and
REFN, so one threshold step equals one trim step at every corner and temperature. THR is a
static input. No clock is needed: the array follows THR at once, and a change made at least
2.5 us before a rising CLK edge holds for that edge's decision. While CAL is high the array is
held at mid scale whatever THR holds, so THR may take any value during calibration and need not
be zero at power-up.

13.1 Transfer
-------------

The transfer from THR to the trip point is listed below for each corner. It comes from the DAC
bench without mismatch (``make threshold``, bias and DAC as schematics), which sweeps THR with
the trim code at mid scale, and is referred to the input with the reference-to-input gain G of
the trim bench at that corner (whole circuit, extracted core, no mismatch). INL is taken from
the end-point line.

================================== ========= ========= =========
Figure                             tt        slow      fast
================================== ========= ========= =========
Step s                             1.2006 mV 1.2490 mV 1.1207 mV
Range, THR -32 to 0                38.42 mV  39.96 mV  35.88 mV
Range, THR 0 to +31                37.22 mV  38.71 mV  34.76 mV
INL                                0.0014    0.0020    0.0008
DNL                                0.0017    0.0024    0.0010
G                                  0.912     0.891     0.915
================================== ========= ========= =========

INL and DNL are in steps. Mismatch dominates the real steps. The rows of the sign-off hold the
largest step with mismatch to 1.6 mV and the ranges referred with G = 0.89 to at least 30 mV,
over six seeds a corner (README, section 9).

.. figure:: plot_threshold.png

   Figure 9. Trip point shift against THR at tt, slow and fast, ``make threshold``, G of the
   trim bench, schematic DAC.

13.2 Set-up time and VC
-----------------------

A change from -32 to +31 turns on 63 switch gates, whose charge comes from the cascode level VC.
A 2 pF reservoir holds VC within 7 mV, and 2.5 us after the change REFP - REFN lies within 0.15
step of its settled value at every corner (threshold_move bench, bias and DAC with the two
1 pF reference capacitors, no mismatch).

=============================================== ========= ========= =========
Figure                                          tt        slow      fast
=============================================== ========= ========= =========
VC drop, THR -32 to +31 or back                 5.52 mV   6.92 mV   4.10 mV
REFP - REFN error 2.5 us after the move         0.032     0.144     0.066
=============================================== ========= ========= =========

The error is in steps. The whole-circuit slicer runs of seeds 1 and 2 move THR from -32 to +31
2.5 us before a rising edge and check that decision and the two around it (row threshold_setup,
README, section 9).

13.3 VCM current and limits
---------------------------

The loads carry the current of both arrays (section 7.2), which lowers the common mode of REFP
and REFN by about 40 mV at mid codes and G by a few percent. At slow with VCM of 0.5 V and both
arrays at +31, REFN sits 93.8 mV below the VCM source and G falls to 0.79. The threshold range
there still reads 34.40 mV above and 35.52 mV below THR 0 (threshold_ends bench of the crossing
configuration in the CI run of commit 27d1bbb, no mismatch), but the reference pair no longer
keeps its drain voltage under half its overdrive there, which the architecture asks for. That
check is open in the sign-off's pending list.
