.. ------------------------------------------------------------------------------
.. design_review.rst : architecture review findings and their coverage
.. ------------------------------------------------------------------------------

=======================================
Horvik design review of the architecture
=======================================

1 Findings
==========

The architecture was reviewed against the specification before any block was designed. Each
finding below was shown with a concrete failing case, and the architecture was fixed before the
first circuit was drawn. The last column names the test or run that covers the finding now, or the
later part that will.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A die whose trip point at mid code is -10 mV. With the search on the two's-complement
       TRIM, the sign bit is kept and the search ends at -1 with about -10 mV left.
     - serious
     - The search runs on CODE, offset binary with 100000 at mid scale. TRIM is its
       two's-complement readback.
     - Controller test in Icarus with a behavioural comparator whose trip is at -10, +10, -40
       and +40 mV (final codes and saturation), run by ``make test``. Residual row over
       mismatch samples in ``signoff run``.
   * - R2
     - After release the latch still holds the last search decision, so a ramp that starts at
       -3 mV reads a 3 mV residual for a good die, and a signed residual of -1 mV passes a lone
       maximum.
     - serious
     - Residual by bisection after CAL_DONE with DOUT read at the falling edge. The magnitude
       is residual_mv and the signed value is printed beside it.
     - Tests of the residual measurement (known trip, DOUT high before the bisection, no
       crossing, which must fail), run by ``make test``.
   * - R3
     - Previous bit 0 at tt or slow. SB and RB fall together to about half of VDD before they
       split, where a NAND2 input switches, so DOUT glitches for the whole regeneration.
     - serious
     - Two inverters per side between the comparator and the NAND SR latch, the first
       switching near 0.3 VDD. DOUT is read at a strobe and the delay is taken at the last
       crossing.
     - Count of cycles with more than one DOUT transition (double_transitions) in the slicer
       bench at tt, and the delay bench in both directions.
   * - R4
     - All corners. A beta multiplier whose NMOS pair shares its bulk with VSS gives
       UT ln(K) / R, so 1.45 MOhm gave 37 nA and a range of 24 to 26 mV.
     - serious
     - R_B of about 1.08 MOhm for 50 nA, bulk shared, so the slope factor drops out of the step.
     - Trim rows at every corner, and the bias current printed by the startup bench.
   * - R5
     - With the slope factor in the step, 0 C gave a range of 30.07 mV and 70 C a step of
       1.41 mV.
     - serious
     - Step recentred to 1.18 mV at 27 C. The reference-to-input gain G is measured rather
       than taken from the widths.
     - Trim rows at every corner, with G measured in the trim bench itself.
   * - R6
     - Latch pairs small enough for 100 fJ per decision give 13 to 21 mV of offset from M5 and
       M6 alone.
     - serious
     - Comparator budget of up to 2.5 pJ per decision. The balanced method includes every pair
       and the real output load. Clock buffer sized for about 0.4 pF, delay budget 12.5 ns.
     - Offset and delay benches, and the per-pair table of the balanced method.
   * - R7
     - A 1.6 ms slicer run of 5 to 8 core-minutes made the whole sign-off 250 to 300
       core-minutes, over 120 minutes on 2 cores.
     - serious
     - Release at 22.5 us, residual by bisection, a 16-bit pattern, about 0.88 ms a run.
     - Core time of one slicer run at the slow corner, recorded in the README.
   * - R8
     - Weak-inversion unit sinks of 10 um2 give a 3-sigma step error of 0.95 mV at the major
       carry.
     - moderate
     - About 45 um2 of gate a unit, with the units in a common-centroid array with dummies.
     - ``make dac_mc``, the largest DAC step over 20 mismatch samples at the fast corner
       (1.41 to 1.51 mV, schematic), and the residual row.
   * - R9
     - The model's offset taken with CAL low, where the half cell sits half a step away from
       the search's trip point, lands one code off on about half the samples.
     - moderate
     - HALF is a net of its own, held on its calibration side by the model bench.
     - Row model_code, with the model bench (not built yet).
   * - R10
     - RST_N released on a clock edge makes the first synchroniser count depend on the event
       order of the bridges, so cal_cycles reads 58 or 59.
     - moderate
     - Release at 22.5 us, on no edge. The controller test sweeps the release across one
       period and asserts RST_N during the search and after CAL_DONE.
     - Controller test in Icarus, and row cal_cycles.
   * - R11
     - The controller runs in Icarus, so its current never reaches the supply that the bench
       averages.
     - moderate
     - The controller stops its clock after CAL_DONE. Its current will be added from its
       synthesized netlist on the standard cells. VCM current is printed beside the power.
     - Row power (analog blocks only until the controller netlist exists, which the pending
       list says).
   * - R12
     - Slow corner at VCM of 0.5 V. The reference pair's overdrive falls to about its drain
       voltage and the range to about 28.6 mV.
     - moderate
     - The length of M1 to M4 keeps the reference pair's overdrive above twice its drain
       voltage at ss, 0 C and VCM of 0.5 V.
     - A transient of the comparator alone at ss, 0 C and VCM of 0.5 V, made while sizing,
       gave an overdrive 2.34 times the drain voltage. The trim bench at VCM of 0.5 V at slow
       is a crossing run not made yet, which the pending list says.

2 Second review of the plan
===========================

A second reading of the plan against the specification found two more cases. Both hold for the
plan, and each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim step is proportional to absolute temperature, while threshold mismatch is not.
       A part calibrated at 0 C keeps its code as it warms, so an 18 mV offset trimmed at 0 C
       leaves about 18 x (1.373 / 1.070 - 1) = 5.1 mV at 70 C, beyond 2.5 mV. Every row
       calibrates and measures at one temperature, so none of them sees it.
     - serious
     - Open. A complementary current from a weak-inversion gate voltage over a second rhigh
       would flatten the step, at about ten times the present resistor area and with the
       threshold's process spread (about 8 %) in the step. It is listed as unmet.
     - DAC step at 0, 27 and 70 C (bench dac_step at tt with the temperature set, schematic):
       1.070, 1.182 and 1.373 mV. A run that calibrates at 0 C and measures at 70 C with the
       same code and seed is not built yet.
   * - S2
     - The largest step at 70 C is 1.35 mV nominal, and the binary major carry adds a 3-sigma
       error of about 0.45 mV, so some parts exceed 1.6 mV. Row trim_lsb has no mismatch
       samples and does not see it. Twenty samples at fast gave a largest step of 1.41 to
       1.75 mV with the binary groups.
     - moderate
     - The 8, 16 and 32 groups became seven equal groups of 8 units switched in thermometer
       order, decoded from CODE[5:3] inside the DAC. The same run also showed that leakage of
       single off shunts on the switch-gate nets moved the cascode level VC by up to 24 mV with
       the code, so every shunt is now a stacked pair and VC is fed by four units. The largest
       step over the same 20 samples is now 1.41 to 1.51 mV.
     - ``make dac_mc`` (bench dac_step at fast, 20 samples, schematic), recorded in the README,
       and the trim rows at every corner in ``signoff run``.

The thermometer decoder changes the DAC's architecture, so the change was read once more as a
review would. Code 100000 still turns on t0 to t3, so mid scale and the sign chain are unchanged,
and the total current from VCM stays 63.5 units. The slicer bench at tt, which calibrates through
the decoder, still finishes in 58 cycles with no bit error (README, section 1).
