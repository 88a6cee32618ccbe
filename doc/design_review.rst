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
     - Row model_code, with the model bench (met, at most one code over 3 corners and 3 seeds).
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
     - The controller stops its clock after CAL_DONE. Its routed netlist on the standard cells
       runs beside the slicer bench, and its current after CAL_DONE is added to the supply
       (finding C5). VCM current is printed beside the power.
     - Row power at tt, 0.638 uW with the controller's 66.5 nA.
   * - R12
     - Slow corner at VCM of 0.5 V. The reference pair's overdrive falls to about its drain
       voltage and the range to about 28.6 mV.
     - moderate
     - The length of M1 to M4 keeps the reference pair's overdrive above twice its drain
       voltage at ss, 0 C and VCM of 0.5 V.
     - A transient of the comparator alone at ss, 0 C and VCM of 0.5 V, made while sizing,
       gave an overdrive 2.34 times the drain voltage. The trim bench at VCM of 0.5 V is a
       crossing run (Horvik corner crossings, section 2): 34.67 and 33.55 mV at fast, and
       38.18 and 37.01 mV at slow, run alone after the trim bench took its clock edge in
       short steps.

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
     - A complementary current from the gate-source voltage of a weak-inversion device over a
       second rhigh is summed with the PTAT current (bias, CTAT loop). The DAC step now falls
       by 0.5 to 0.9 % from 0 C to 70 C, which offsets the rise of G.
     - Rows drift_span (0.165 mV at most) and drift_residual (0.68 mV at most) in CI, and the
       DAC step at 0, 27 and 70 C at every corner in the README.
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

3 Review of the revised plan
============================

The plan was revised for a temperature-flat trim step, the drift bench and the layout of the
core, and read again against the specification. The cases below were worked through it and the
plan was fixed before the parts were built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Slow corner, 10 us ramp, and the CTAT loop's start-up never fires. Each unit then
       sinks about 1.1 nA and the range falls to about 15 mV, while settle_us still passes,
       because it compares the VCM current with its own final value.
     - serious
     - The start-up bench prints each loop's current at 200 us as a share of its value in an
       operating point started from the running state.
     - Rows loop_share_ptat and loop_share_ctat (at least 0.9, every corner) and the planted
       fault that wires the CTAT start-up to the wrong net, which fails loop_share_ctat.
   * - T2
     - With R_C open the step ratio from 0 C to 70 C returns to 1.28, and a drift row over a
       few seeds passes such a bias about half the time.
     - serious
     - A drift figure without mismatch, the change of trip(k) - trip(mid) between 0 C and
       70 C for k at both ends, held to 1.2 mV at every corner. The seeded run of the whole
       sequence stays as a check.
     - Rows drift_span (every corner) and drift_residual (three seeds a corner), drift bench.
   * - T3
     - Four-vote searches and two bisections make a drift run 4.3 to 4.7 core-minutes, and a
       model bench that bisects every code exceeds 30 minutes a run.
     - serious
     - The benches' own searches take one decision a bit on one clock edge, the model takes
       its steps from the DC code sweep, and one extracted slicer run was timed before rows
       on the extracted core were added.
     - CI wall time and core time, recorded in the README.
   * - T4
     - A 0.7 % load difference between SB and RB after layout gives 20 mV of systematic
       offset at slow. The trim ranges are measured from the mid-code trip point and stay met,
       while only 10.5 mV of range is left for random offset.
     - serious
     - A row holds the offset at mid code without mismatch to 11.5 mV at every corner, on the
       extracted core. SB and RB are drawn as a mirrored pair.
     - Row offset_systematic, offset bench on the extracted core.
   * - T5
     - One unit a device in a quad with M1 and M4 on one diagonal puts each branch's two
       devices in one column, so a linear threshold gradient g gives (1 + G) g of offset.
     - moderate
     - The offset is (Vt1 - Vt4) + G (Vt2 - Vt3), so M1 with M2 and M3 with M4 each sit on
       one diagonal, which leaves (1 - G) g.
     - Placement in layout/horvik_layout.py and the layout picture. Extraction has no
       gradients, so no run covers it.
   * - T6
     - A model fed with every code's trip point only checks that two searches agree, so a
       miswired DAC group reaches both sides and code_error stays 0.
     - moderate
     - The model takes offset, mean step and G, delay and current, and is compared with a
       transistor search.
     - Row model_code (met), and the planted fault dac_load_length, which moves the model's
       step and fails the trim range.

4 Review of the first cut
=========================

The first cut was read again, run by run, against the specification and the revised plan. The
findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Whole-circuit runs stop with 'timestep too small' at a clock edge (slow sample 6 at
       485.002 us, cause unrecorded), so three rows lose a run.
     - serious
     - The stops 2 ns into an edge came from a step of about 1.8 ns across the clock
       buffer's switching and the decision. Its Newton iteration failed, and ngspice starts
       every retry of a compiled Verilog-A device from the failed iterate, so no smaller step
       recovered. The slicer bench sets a breakpoint every 0.5 ns through the first 10 ns of
       every clock edge, and the offset and trim benches every 0.25 ns and then every 0.5 ns on
       to 40 ns, for decisions near the trip point, and they no longer need a step cap. MIM, rhigh and the shunt were ruled out on 18 runs
       each. The slicer keeps a step cap, 100 ns since the held bisections were appended
       (50 ns before), because without one two tt samples stop at the first step of an edge,
       for a reason not known (Horvik design failures, section 5.6).
     - Rows residual_offset, cal_cycles and function, all 18 samples and the nominal run.
   * - B2
     - Offset bisections stop at a clock edge (tt samples 8 and 23, node vcm), and a stopped
       run still printed a figure (sample 8 read 32.03 mV).
     - serious
     - A run that stops before its end now voids the figure. The offset bench takes its
       clock edge in short steps like the trim bench (B1) and has no step cap, and all 30
       samples finish. The 100 GOhm shunt stays.
       Offset and trim decisions now take one clock edge each, which halves the edges that a
       bisection crosses.
     - Row offset_sigma, 30 samples.
   * - B3
     - The trim step grew with temperature (1.070, 1.182 and 1.373 mV at 0, 27 and 70 C), so a
       part trimmed cold missed the residual limit hot.
     - serious
     - CTAT loop in the bias, summed with the PTAT current.
     - Rows drift_span and drift_residual, and the DAC step at 0, 27 and 70 C in the README.
   * - B4
     - The trim range at slow had 0.5 mV of margin (30.52 mV).
     - moderate
     - The CTAT loop raises the step at 0 C, and the loop was resized when fast MOS with
       high-resistance passives missed the range (Horvik corner crossings, section 3).
     - Rows trim_range_neg and trim_range_pos, and the crossings.
   * - B5
     - The largest step with mismatch ran only in a make target, so no row held it.
     - moderate
     - Row trim_lsb_mismatch, six samples at every corner, with G taken as 1.
     - Row trim_lsb_mismatch.
   * - B6
     - A failed meas keeps its old value, so the delay bench's falling run could print the
       rising run's times as a small false delay.
     - serious
     - Every measure that a figure uses is set to a mark before its run and checked after it,
       and a figure whose measure failed prints as failed.
     - The delay, offset, trim, dac_step and start-up benches.
   * - B7
     - The slicer and start-up benches reached their operating point only through the
       transient fallback.
     - moderate
     - Slicer: CALN and CALP floated at VDD = 0 because the detector common mode sat at 0.6 V
       under a 0 V supply and forward-biased the PMOS switch wells, so it now ramps with VDD.
       Start-up: VBN, VC and Z reach only gates and zero-biased weak-inversion diodes at
       VDD = 0, and the shunt that the sign-off options put on every node holds them.
     - No fallback note in the slicer and start-up runs of ``signoff run``.
   * - B8
     - The start-up bench said its supply current alternates by about 10 % between time
       points, while a run with a 10 ns step showed it flat.
     - minor
     - The comment was wrong and is gone. The bench prints the spread of the supply current
       over 300 to 400 us (idd_spread_pct).
     - Start-up bench, at most 1e-4 % at every corner.
   * - B9
     - The start-up row passes a bias that never left zero, because it compares the VCM current
       with its own final value.
     - serious
     - Each loop's current at 200 us as a share of its running value, as T1.
     - Rows loop_share_ptat and loop_share_ctat, and the planted start-up fault.
   * - B10
     - A part trimmed to code -18 at fast kept +1.23 mV, 0.9 of a step, because kickback onto
       CINP and CINN develops behind the 100 kOhm sources in operation but not through the
       shunt gates in calibration.
     - serious
     - 1 pF of MIM on CINP, CINN, REFP and REFN. The kick at the pins fell from about 0.1 V to
       9 mV. Parts with XM1 or XM4 widened by 11 % trim 20 to 31 codes from mid scale and
       keep at most 1.15 mV (trim-ends bench in CI at tt, slow and fast, extracted core).
     - Row residual_trim_ends (a part with XM1 or XM4 widened by 11 %, every corner, extracted
       core).
   * - B11
     - The offset before trim had a heavy positive tail (samples 6, 9, 10 and 14 at +12.7 to
       +15.0 mV).
     - moderate
     - Per-pair runs of sample 9 (+15.0 mV) in the whole circuit give +6.8 mV from the
       triode quad and +6.9 mV from M5/M6, and under 0.5 mV from every other pair. Swapping
       the draws within a pair mirrors its share within 0.06 mV, so no pair refers its
       mismatch with a gain that depends on the sign. The tail samples are those in which both
       large shares have the same sign. M5/M6 refers to the input with a gain of about 1.5
       behind the source impedances, so it is the pair to size against, and the MIM
       decoupling of B10 lowered the sigma from 6.17 to 4.05 mV, with the 30 samples between
       -7.0 and +10.5 mV (offset bench in CI, tt, extracted core). Wider or longer M5/M6
       raised the offset (design failure 1.1), so no size was changed, and the range of
       +/-30 mV holds a +15 mV part with half of it to spare.
     - Row offset_sigma, and the trim range, which holds the tail.

5 Review of the completed macro
===============================

The macro with its model, controller bench and flow was read against the specification once
more. The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The fast corner draws more than 1.5 uW (1.53 uW for the analog blocks alone), close to
       the limit that the specification sets at tt only, and the integrator has no breakdown.
     - moderate
     - No change to the circuit, because the row binds at tt, where the macro draws 0.56 uW.
       The datasheet gives the supply current of every block at each corner. At fast the
       comparator draws 525 nA against 118 nA at tt, mostly leakage of its wide latch
       devices at 70 C, and the clock buffer 163 nA against 54 nA.
     - Power bench (``make datasheet``) and the datasheet's section 6.
   * - C2
     - The kickback at the input pins behind 100 kOhm reached about 66 mV differential and
       90 mV common mode within 10 ns of the rising edge, and settled in about 70 ns.
     - moderate
     - The 1 pF of MIM on each comparator input (finding B10) holds it to 6.9 mV
       differential and 8.5 mV common mode at the rising edge at tt, settling within 0.05 mV
       in 187 ns, well inside the 5 us half period.
     - Kickback bench at every corner (``make datasheet``) and the datasheet's section 7.
   * - C3
     - The model's code lies one above the transistors' in two of nine samples (tt and slow
       sample 2), because its offset is taken with the inputs released and the search sees
       them shorted by the shunt gates, and the trip of code +4 lies within 0.1 mV of zero.
     - minor
     - None. The row allows one code, and the model takes its offset at the released inputs
       on purpose, so that it stands for operation.
     - Row model_code.
   * - C4
     - The half-unit cell moves REFP - REFN by 0.61 of a step instead of 0.5 (0.76 against
       1.24 mV at tt), so the residual is centred 0.13 mV above zero.
     - minor
     - None yet. The residual budget holds it, and the model carries the measured figure.
     - Model bench parameter half_mv at every corner.
   * - C5
     - The controller's supply current came from a transistor copy that was functionally
       wrong. The netlist of synthesis alone drove all 21 flip-flops from one nor2b_1, whose
       2 ns edge let data race through them, so the copy never left its wait; and the copy
       stopped with 'timestep too small' at clock edges, where restarts from a nodeset left
       it at code 100000.
     - major
     - The copy takes the routed netlist after clock-tree synthesis, its CLK, RST_N and DOUT
       carry a point every 0.5 ns through each edge, and a copy whose CAL_DONE or final code
       differs from the bench's prints no power (design failures 4.4 and 5.7). The tt copy
       now ends at the bench's CAL_DONE and code without a restart, and the fast copy did with
       two restarts on the waves of commit e1c6eb5. The slow copy still stops during the supply
       ramp, and the fast copy on the waves of commit f260214 stops 5 us after CAL_DONE, which
       the pending list keeps open.
     - Row power at tt, with controller_cal_na, controller_idle_na and controller_restarts
       beside it.
   * - C6
     - The controller's standard cells leak 901 nA after CAL_DONE at fast (ff, 1.32 V, 70 C)
       against 66.5 nA at tt, more than the analog blocks together, so the macro draws about
       2.7 uW hot at the fast corner. The specification's power row binds at tt only.
     - moderate
     - None in the circuit yet. The datasheet gives the controller's current by corner. The
       routed netlist holds 26 buf_1, 11 buf_4 and 3 hold delay cells besides the logic, so a
       flow setting with fewer buffers, or code registers held by the DAC's own latches with
       the rest of the controller's supply switched off after CAL_DONE, would cut it.
     - ``make controller_corners`` on the sign-off's slicer runs, and the datasheet's sections 6
       and 10.3.
   * - C7
     - The trim DAC's unit-sink drains have no DC path during start-up, while VC is still
       below a threshold and every steering switch is off. In simulation the quasi-static
       charge partition of the long sinks then pushes them far above the supply (DH at
       3.0 V near 16 us in a slicer run at tt), which a real drain would not follow.
     - minor
     - The half unit is two unit-length devices in series, because the single 180 um device
       pumped its drain while VBN rose. A 1 pF capacitor from VDD that held VC up during the
       ramp was tried and removed, because it coupled the supply moves into the held trim.
     - A start-up deck of the bias and both arrays at slow, in which every unit drain and DH
       stay at or below 0.39 V (Horvik design failures, sections 7.1 and 7.2), and the startup
       row in CI.

6 Third round: threshold mode, power at every corner, whole macro
==================================================================

The signed-off macro was read once more against the extended plan (Horvik architecture,
sections 11 to 13), and the cases below were worked through it. The comparator half of section
12 and the threshold array of section 11 are built now. The controller's power gating and the
drawing of the remaining blocks are later parts of the plan, and each finding names the part
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At slow with VCM of 0.5 V and THR and trim both at +31, REFN sits 88 mV below the VCM
       source, and the reference pair's overdrive falls to 1.94 times its drain voltage
       against the 2 that the plan requires.
     - margin
     - M1 to M4 are checked at REFN 88 mV below VCM at slow, and the crossing configuration
       gets a corner with VCM of 0.5 V at slow.
     - Corner slow_vcm05 of signoff/crossing.toml: rows threshold_range_pos_slow_vcm05 and
       threshold_range_neg_slow_vcm05 (34.4 and 35.5 mV against 30 mV, CI run of commit
       27d1bbb) and reference_triode_margin, which misses. REFN sits 93.8 mV below the source
       there, and the reference device's drain reaches 0.42 V at the clock edge and about
       0.14 V while the decision develops, against an overdrive of about 0.13 V, so the
       overdrive is 0.31 times the peak drain voltage. G falls to 0.79 and the range still
       holds. The row stays open in signoff/pending (Horvik design failures, section 7.4).
   * - U2
     - A THR change from -32 to +31 at slow draws 55 to 90 fC from VC, which drops by about
       0.2 V, and both arrays lose current for 7 to 11 us.
     - serious
     - VC gets a reservoir of at least 2 pF of MIM or a buffer.
     - A 2 pF reservoir on VC, over the arrays. A THR move from -32 to +31 or back at slow
       now drops VC by 6.9 mV and leaves REFP - REFN 0.14 steps from its end value after
       2.5 us (rows threshold_move_vc and threshold_move_settle, threshold_move bench). Row threshold_setup moves THR 2.5 us
       before a rising edge in the slicer runs of seeds 1 and 2 at every corner.
   * - U3
     - The controller's transistor copy stops at slow and fast, so whole-circuit rows there
       would lose their figures if the copy replaced the co-simulation.
     - serious
     - The controller stays in d_cosim in every whole-circuit run.
     - Held now: every slicer run at every corner co-simulates the controller, and the
       transistor copy runs at tt only, for the power row. The gated domain's short
       transistor run belongs to the power-gating part (architecture, section 12).
   * - U4
     - The threshold array, its bisections and controller copies would take CI to 290 to 340
       core-minutes against 200.
     - serious
     - New cases are appended to runs that CI makes anyway.
     - In this part the supply and VCM moves are appended to the slicer runs, and the decision
       noise is a short command bench. A slicer run at slow now costs 332 s alone against
       345 s before, but the whole CI run measured 229.3 core-minutes on a machine that ran
       the earlier commit's slicer about 20 % slower than when its 174 core-minutes were
       recorded, so signoff/pending keeps the CI time open (README, section 8.5). The
       threshold range and step join the DAC bench's existing runs, every slicer run holds THR
       at +31 through the search, and the THR +16 bisection and the set-up decisions run only
       in the slicer runs of seeds 1 and 2. Each group of units is one device with a finger a
       unit. The second array still adds its decoder and drivers to every whole-circuit run,
       and a slicer run at slow takes 996 s against 611 s before on this machine (README,
       section 8.5).
   * - U5
     - RST_N low after CAL_DONE with the controller's supply off lets CAL float mid-rail while
       the gated supply ramps.
     - moderate
     - RST_N forces the always-on latches to their reset values, and the flag clears only on
       a power-good.
     - Not built: the power-gating part (architecture, section 12), with a whole-circuit case
       that pulses RST_N after CAL_DONE.

7 Review of the signed-off macro
================================

The signed-off macro was read as at a design review, with runs of the extracted comparator and
latch and of the analog top. V1 to V3 are repaired in the comparator described in the README,
section 8, and V4 belongs to the threshold part.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A part with a one-sigma M5/M6 threshold mismatch (3.1 mV) trimmed at 1.32 V reads
       3.43 mV at 1.08 V, because M5's trip shift is 1.64, 1.05 and 0.64 times its threshold
       shift at 1.08, 1.2 and 1.32 V, while M1's is 0.99. Every residual row trimmed and
       measured at one supply and VCM.
     - serious
     - The slicer run bisects its held code again after a 5 % supply move and after a 25 mV
       VCM move. The balanced method's sizing step runs at both supply ends with the trip
       change in its objective, and M5/M6, M7/M8, M10/M11 and the clock buffer's last stage
       were re-sized and redrawn common-centroid (README, section 8).
     - Rows residual_supply_move and residual_vcm_move at every corner over six seeds, rows
       offset_sigma_resized and analog_power, and ``make hold_range`` (outside CI, recorded
       in the README, section 8, and the datasheet, section 3.1). Over 24 seeds the trip
       change from 1.08 V to 1.32 V fell from 2.52 to 1.11 mV rms, and M5's threshold gain
       now reads 1.05, 0.69 and 0.47 at 1.08, 1.2 and 1.32 V.
   * - V2
     - The bit-error rows run on noiseless transients, and the datasheet's noise bound
       (1.96 mV rms at slow) would give about 1.6 % errors on a 5 mV bit.
     - open
     - The kit's noise densities are integrated along the balanced trajectory with the
       adjoint weights (Horvik decision noise, section 1).
     - Row decision_noise at every corner (an estimate), with the error rate at 5 mV printed
       beside it, and ``make noise_check`` (seeded transient noise, outside CI, recorded).
   * - V3
     - The delay bench drove the comparator without the four 1 pF capacitors of the analog
       top, which take the delay at slow from 10.90 ns to 11.52 ns.
     - margin
     - The capacitors are in benches/delay.sp.
     - Row delay at slow: 10.82 ns with the capacitors and the re-sized comparator, and the
       README's and datasheet's delay figures.
   * - V4
     - During the supply ramp at slow the half cell's drain reaches 2.98 V in simulation,
       because VC and the unit drains float.
     - minor
     - VC gets a defined level during the ramp.
     - As C7. The drain that rose above the supply was the half unit's, which is now two
       devices, and VC stays near 0 V until the bias starts, with every drain below 0.4 V.
