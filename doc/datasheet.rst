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
6-bit reference DAC, then releases the inputs and raises CAL_DONE.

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
              | trim DAC 6 b |<- CODE, HALF -| clock buf. |<-- CLK         |
              +------^-------+               +------------+                |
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
VCM         input     detector common mode, returns the trim DAC loads
CLK         input     100 kHz clock, 50 % duty, decisions on the rising edge
RST_N       input     power-on reset, active low, asserted asynchronously
DOUT        output    sliced bit, 1 when INP is above INN by more than the trip point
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

PLACEHOLDER_CHARACTERISTICS

6 Supply current by block
=========================

The supply current of each analog block after calibration is given below for each corner. It
comes from the power bench (benches/power.sp, ``make datasheet``), which connects the blocks as
the analog top does with one ammeter in each block's VDD line, alternates the input by +/-5 mV
so that DOUT toggles every cycle, and averages over two clock periods. The blocks are
extracted where drawn, and the controller's share comes from the slicer bench.

PLACEHOLDER_POWER

7 Input pins
============

7.1 Kickback
------------

Each rising clock edge pulls charge through the gates of the input pair, and each falling edge
returns it. The 1 pF MIM capacitor on each comparator input holds the disturbance at the pins
small. The kickback bench (benches/kickback.sp, ``make datasheet``) runs the analog top at mid
code with a 5 mV input behind 100 kOhm and reads the pins INP and INN around the third rising
edge and the falling edge after it. Settling counts until the differential disturbance stays
within 0.05 mV.

PLACEHOLDER_KICKBACK

7.2 VCM current
---------------

The trim DAC sinks its current from VCM through the two rhigh loads, so the detector must
supply it. The figures come from the power bench after calibration at mid code, and from the
model bench with mismatch.

PLACEHOLDER_VCM

8 Noise
=======

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise
figures below are estimates from .noise (benches/noise.sp, ``make datasheet``). The comparator's
own noise is the input-referred density at its symmetric DC state with the clock high,
integrated from 1 kHz to 250 MHz, the bandwidth of a decision that forms in about 2 ns. At that
state the latch devices weigh several times more than in the transient (section 5 of the
README), so this figure overstates them. The sampled noise of the input and reference nodes is
the total differential noise across CINP and CINN and across REFP and REFN with the clock low.

PLACEHOLDER_NOISE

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

PLACEHOLDER_MODEL

10 Area
=======

The drawn core's areas come from signoff/core.toml. The blocks that are not drawn are estimated
from their schematics as twice the gate area of their transistors, three times the body of
their resistors and the area of their MIM capacitors, except the decoupling capacitors, which
are placed over the DAC array.

PLACEHOLDER_AREA

11 Curves
=========

The curves below are made by doc/plots.py (``make datasheet``) from the sign-off run and the
datasheet runs.

.. figure:: plot_trip_code.png

   Figure 2. Trip point against TRIM code at 0, 27 and 70 C, tt, trim bench, extracted.

.. figure:: plot_offset_histogram.png

   Figure 3. Offset before trim (offset bench, tt, 30 samples) and residual after trim (slicer
   bench, six samples at each corner), sign-off run, extracted.

.. figure:: plot_startup.png

   Figure 4. VCM current after a 10 us supply ramp from 0 V, start-up bench, schematic.

.. figure:: plot_delay.png

   Figure 5. Clock to DOUT against overdrive, slow corner, delay bench, extracted.

.. figure:: layout_comparator.png

   Figure 6. Comparator layout.
