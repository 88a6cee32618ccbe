.. ------------------------------------------------------------------------------
.. crossings.rst : block benches at the corner crossings
.. ------------------------------------------------------------------------------

=========================
Horvik corner crossings
=========================

1 Conditions
============

The three sign-off corners pair slow MOS with cold, low supply and high-resistance passives,
and fast MOS with hot, high supply and low-resistance passives. The crossings below take the
combinations that the specification's ranges allow but the corners leave out. They are defined
in benches/crossings.toml, which includes the sign-off configuration and adds one corner each,
and ``make crossings`` runs them outside CI.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 22

   * - Crossing
     - MOS
     - Supply
     - Temp.
     - Resistors, capacitors, HBT
   * - ss_hot
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ff_cold_low
     - ff
     - 1.08 V
     - 0 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - tt_wcs
     - tt
     - 1.2 V
     - 27 C
     - wcs
   * - tt_bcs
     - tt
     - 1.2 V
     - 27 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

The VCM crossings run the trim bench at the slow and fast corners with the detector common mode
at 0.5 V and 0.75 V.

2 Results
=========

Each block's shortest bench was run once at every crossing with ``signoff sim
benches/crossings.toml BENCH --corner CROSSING --samples 0``. The bias and the DAC are
schematics, and the comparator, SR latch and input switches are their extracted layouts. The
start-up and DAC-step figures below are from the final bias (run folder
build/crossings/blocks2), and the delay from build/crossings/delay.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12

   * - Crossing
     - Start-up (us)
     - Loop shares
     - Bias and DAC current (nA)
     - DAC step, G = 1 (mV)
     - Delay (ns)
     - Latch (ns)
   * - ss_hot
     - 61.4
     - 1, 1
     - 261
     - 1.298
     - 12.57
     - 2.99
   * - ff_cold_low
     - 45.9
     - 1, 1
     - 331
     - 1.156
     - 7.87
     - 1.80
   * - ff_cold
     - 43.5
     - 1, 1
     - 334
     - 1.160
     - 6.62
     - 1.52
   * - tt_wcs
     - 59.8
     - 1, 1
     - 216
     - 1.185
     - 8.62
     - 1.96
   * - tt_bcs
     - 45.8
     - 1, 1
     - 390
     - 1.296
     - 8.62
     - 1.96
   * - ss_bcs
     - 66.0
     - 1, 1
     - 387
     - 1.408
     - 10.90
     - 2.54
   * - ff_wcs
     - 50.5
     - 1, 1
     - 242
     - 1.011
     - 8.43
     - 2.04

The trim bench at the ends of the VCM range gave the ranges below (run folder
build/crossings/vcm, drawn core extracted, bias and DAC schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 16 12

   * - Corner, VCM
     - G
     - Range below (mV)
     - Range above (mV)
     - Step (mV)
   * - slow, 0.5 V
     - 0.913
     - 38.18
     - 37.01
     - 1.195
   * - slow, 0.75 V
     - 1.008
     - 42.29
     - 40.97
     - 1.323
   * - fast, 0.5 V
     - 0.939
     - 34.67
     - 33.55
     - 1.083
   * - fast, 0.75 V
     - 1.003
     - 37.06
     - 35.94
     - 1.159

The run at slow with VCM of 0.5 V first stopped with 'timestep too small' at its first clock
edge (2.50211 us, node clk). After the trim bench took its clock edge in short steps (design
failures, section 5.6), that case was run again alone with the command of make crossings
(signoff sim benches/crossings.toml trim --corner slow --at vcm=0.5 --samples 0) and gave the
row above. The other three rows come from the run before that change.

Every start-up, loop share and delay meets its row at every crossing. The DAC step varies with
the passive corner because the CTAT half of the unit current depends on the gate-source voltage
of its sensing device at the current that R_C allows, while the PTAT half does not.

3 Mended at the crossings
=========================

The first run of the DAC-step bench at ff_wcs gave a step of 0.94 mV, and the trim bench there
gave ranges of 29.69 and 28.76 mV against 30 mV. The start-up bench showed why: the CTAT voltage
V(xbias.g1) was 0.061 V at ff_wcs against 0.16 to 0.24 V at every other crossing. At fast MOS,
70 C and high-resistance rhigh, the gate-source voltage of the sensing device (then 2/8) fell
close to n UT, where the loop's gain of about V(G1) / (n UT) nears one and the CTAT current
collapses. The sensing device became 1.5/16 with R_C of 101 segments, the CTAT mirror 1.5 loop
currents and the VBN diode 37 units. V(xbias.g1) is now 0.096 V at ff_wcs, the DAC step 1.011 mV,
and the trim ranges 31.69 and 30.71 mV there (signoff/crossing.toml in CI, drawn core
extracted), and 31.45 and 30.42 mV with the re-sized comparator (CI run of commit 849651a).
That configuration keeps the case as a row. Gate areas of 64 um2 and more on the
sensing device made the loop ring, so the device stays small.
