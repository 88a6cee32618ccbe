.. ------------------------------------------------------------------------------
.. design_failures.rst : design failures met and how each was fixed
.. ------------------------------------------------------------------------------

========================
Horvik design failures
========================

Each note gives what failed, its cause and the fix. Figures come from schematic runs of the
bench named in the note, except where a note says the drawn core was extracted.

1 Comparator and latch
======================

1.1 First-cut offset over its target
   Inputs of 8/1, M5 and M6 of 16/1 and M7 of 16/0.5 gave 7.66 mV of offset sigma over 30
   seeds of the comparator alone, against the 6 mV target. M5 and M6 had an offset gain of 4.6
   per mV of threshold. M5 was shortened to 0.5 um, the inputs narrowed to 4/2 and M7 widened to
   32/0.5, which gave 3.77 mV. A longer M5 (16/2) gave 14 mV and a longer M7 gave 7.1 mV.

1.2 Balanced method against per-pair Monte Carlo
   The method was held against Monte Carlo of one pair at a time on the extracted comparator
   (balanced bench at tt, 12 seeds a pair, sources of the analog top). Three forms were tried.

   Solved at the DC balanced state, it put 92 % of the variance in M5 and M6 (22.95 mV against
   3.01 mV in a schematic Monte Carlo) and steered towards a longer M5, which gave 14 mV. The
   decision forms while the common mode falls from VDD, which a DC state does not hold.

   Along the trajectory of a run without mismatch, with square-law devices fitted to the kit,
   it read 31.4 % off for M5/M6 (3.997 mV against 3.042 mV). Its threshold part was the one in
   error: 1.357 of the input against 1.045 measured by a +/-5 mV delvto step on M5 on the same
   bench, while the current-factor part (0.78 mV) was small. A forward run of the square-law
   half circuit against ngspice with 0.5 mV steps showed M5's own response right to 2 % and the
   input's 19 % short, because the square law, fitted in saturation between 0.45 V and 0.85 V,
   loses the input's transfer in the first nanosecond after the clock edge. It also had M7/M8 at
   0.11 of the input against 0.39 and M10/M11 at 1.37 against 0.65. The sources of the analog
   top do not raise M5's gain, since the kick that a differential at XS leaves on CINP and REFN
   behind 1 pF is about 3 % of it.

   The method now takes each device's conductances and charge derivatives from the kit's own
   operating-point data along the same trajectory, adds the extracted capacitors of the inner
   nets, and counts the charge that a threshold shift moves through its time derivative, from
   CLKI at 5 % of VDD. The charge term carries the channel of M7 forming on the clock edge and
   that of M10 as it turns on. Every measured threshold gain is now met to 2 % except M10's
   (0.72 against 0.65), the current-factor gains of M1, M2 and M5 to 4 %, and the bench reads
   6.37 % (M2/M3 2.084 against 1.960 mV, M5/M6 3.121 against 3.042 mV).

   The sizing step, which scales the kit's data with width on one trajectory, made the
   comparator worse in Monte Carlo (M5/M6 2.11 to 3.88 mV over the same 12 seeds), because the
   trajectory moves with the sizes. Rerun with a trajectory for every candidate, the step
   gained about 10 % (M5/M6 3.21 to 2.81 mV over 36 seeds), but the method read the sized
   M5/M6 19 % low although its gains there match the measured ones (Horvik data slicer,
   section 5.1). Sizes from the method must be confirmed by Monte Carlo.

1.3 Output load balance
   Widening M5 by 1 % moved the trip point by 29 mV on the first cut, because the gate load on
   RB changed. SB and RB must carry equal loads, in the schematic and in the layout.

1.4 Kickback moved the trip point with the trim code
   A part trimmed to code -18 at fast kept +1.23 mV, 0.9 of a step, and the offset before trim
   read high. Each clock edge kicked about 0.1 V of gate charge into CINP and CINN behind
   100 kOhm and into REFP and REFN behind 236 kOhm and about 15 fF. The shunt gates tie the
   inputs together only in calibration, so the kick acted on the trip point in operation
   alone, in proportion to the reference imbalance. 1 pF of MIM on each of the four nodes cut
   the kick to about 9 mV. Parts with XM1 or XM4 widened by 11 % now keep at most 1.1 mV at
   either end of the trim range, and the offset sigma before trim fell from 6.17 to 4.05 mV
   (30 samples at tt, extracted core).

2 Bias and trim DAC
===================

2.1 Drain dependence of weak-inversion sinks
   The kit's NMOS current rises about 5 % per 100 mV of drain voltage even at L = 15 um. A plain
   mirror with unit drains at 0.58 V and the diode at 0.08 V drew 250 nA from VCM at tt and
   600 nA at fast instead of 158 nA. The steering switches now cascode the units and their gate
   level VC comes from a replica, so every unit drain sits at VBN like the bias diode.

2.2 Beta-multiplier offset
   The source node sat at 70 mV instead of 54 mV because M1 and M2 had unequal drain voltages.
   Diode cascodes in the K ratio equalise them, and R_B is sized for the remaining 16 % excess
   over UT ln K.

2.3 Switch drivers at the fast corner
   PMOS inverters supplied from VC never turned on at ff, where VC is 0.17 V. NMOS pass gates
   select VC or VSS instead.

2.4 VC collapse at ff and 70 C
   Off pass devices of L = 0.5 um and more leaked 1.5 to 3 nA each, more than the 2.5 nA that
   feeds VC. Stacked 0.13 um pass devices and a 5 nA replica fixed it.

2.5 Slow VBN start-up
   About 25 pF of unit gates on 50 nA took over 100 us to charge. A source-follower boost
   overshot VBN to 0.7 V and drew 4.8 uA from VCM. A bounded boost of ten times the core
   current, switched off by a unit-size sensor, replaced it.

2.6 Units drawn as one device with m
   The kit draws one width error a device, so a group written as one device with m shared one
   draw of 0.8 % across the whole group. Each unit is now its own instance, which lowered the
   sigma of the major-carry step from 0.29 mV to 0.12 mV at fast.

2.7 Leakage on the cascode level VC
   With 20 mismatch samples at fast, the step from 3 to 4 units gave 1.08 mV at code 3 and
   1.72 mV at code 59. Each switch-gate net had one off 0.15u x 0.13u shunt, which leaks about
   0.15 nA at ff and 70 C, and the code decided which of them loaded VC, a weak-inversion node.
   VC moved by up to 24 mV and shifted every unit drain. Every shunt is now a stacked pair and VC
   is fed by four units, which holds VC within about 2 mV.

2.8 Longer pass devices leak more
   Pass devices of 0.15u x 1u collapsed VC to 27 mV at fast, because an off device of that
   length leaks 2.8 nA at ff and 70 C against 0.14 nA at 0.13 um, and its gate leaks too. The
   pass devices stay at 0.13 um.

2.9 A flat DAC step did not give flat trip points
   With R_C of 91 segments the DAC step stayed within 0.4 % from 0 C to 70 C, but the drift
   bench found the reference-to-input gain G rising with temperature, by 3.7 % at slow, 1.3 %
   at tt and 0.2 % at fast. The change of trip(k) - trip(mid) from 0 C to 70 C was then 1.49 mV
   at slow against 1.2 mV. R_C was cut to 77 segments, so the DAC step falls 1.6 to 2.7 % over
   the range and offsets G. The spans became 0.21, 0.74 and 0.84 mV at tt, slow and fast.

2.10 A CTAT loop that starts without its start-up
   The CTAT loop leaves its zero-current state from the supply ramp alone, through the
   leakage of its PMOS mirror, at every corner. A start-up left unconnected therefore still
   gave loop shares of 0.99 to 1, so it could not serve as a planted fault. The start-up was
   kept, because nothing in the kit's models bounds that leakage, and the planted fault wires
   it to the wrong net instead, which holds the loop dead at slow and fast.

2.11 Start-up operating point at zero supply
   The start-up bench converged only through the transient fallback at slow. At VDD = 0 the
   nodes VBN, VC and Z reach only gates and zero-biased weak-inversion diodes, so no DC path
   is above the solver's tolerance. The shunt that the sign-off options put on every node
   gives them one. The ramp from 0 V then defines every later state.

2.12 CTAT loop collapse at fast MOS with high-resistance rhigh
   The trim range at ff, 1.32 V, 70 C with wcs passives was 29.69 and 28.76 mV, with a DAC
   step of 0.94 mV. The gate-source voltage of the CTAT sensing device (then 2/8) fell to
   0.061 V there, close to n UT, where the loop gain of about V(G1) / (n UT) nears one and the
   loop current collapses. The sensing device became 1.5/16, R_C 101 segments, the CTAT mirror
   1.5 loop currents and the VBN diode 37 units. V(G1) is 0.096 V at that crossing and the
   ranges are 31.69 and 30.71 mV (signoff/crossing.toml, drawn core extracted). A sensing
   gate of 64 um2 or more made the loop ring.

3 Layout
========

3.1 Latch delay after the first routing
   Every net with several channels first ran across the whole cell to Metal3 spines outside
   the rows. That put 13 to 24 fF on the latch's inner nets, and the latch delay at slow rose
   from 1.44 ns (schematic without wire loads) to 4.11 ns extracted, against 3 ns. The spines
   now run over the rows near each net's terminals, and a pair that stays on its own half
   shares one track. The delay is 2.08 ns at slow, extracted.

3.2 Unequal SB and RB load from the crossings
   The first crossings always carried RB over on Metal3, which left the latch's SB and RB
   wiring at 5.10 and 5.36 fF. At about 29 mV for 1 % of load that is about 2.5 mV of
   offset. The net on Metal3 now alternates from one channel to the next. The latch is equal
   and the comparator's outputs differ by 0.10 fF in 33 fF.

3.3 NBL.a at the N-taps of the PMOS row
   NWell only 0.4 um around the PMOS row let the kit's generated buried layer of the row merge
   with that of the N-tap cell into a piece 0.84 um wide. The NWell now reaches 1.3 um beyond
   the row.

4 Controller and co-simulation
==============================

4.1 Double clock edges through the bridge
   CAL_DONE rose at 315 us instead of 605 us in the first co-simulation. The adc_bridge sends X
   while CLK is between its thresholds, so each falling edge reached the flops as two. The
   slicer logic top holds each input at its last known level.

4.2 First input values missed
   The co-simulation writes the first input values before any process waits on them, so a
   block sensitive to DOUT never saw it high, and the search ended at 000000. The input holders
   are latches, which also run once at time zero.

4.3 Unknown test of the model on a concatenation
   The first real-number model set its decision to X whenever $isunknown({cal, half, code})
   was 1, and every decision of the controller bench came out X. Icarus 13 returns 1 for
   $isunknown of a concatenation even when every bit is known (a four-line deck shows it). The
   model tests a reduction XOR of the same bits for X instead. The reset test applies
   $isunknown to one bit of a packed vector, which Icarus answers correctly.

4.4 Clock of the controller copy without a tree
   The first transistor copy of the controller took its netlist from synthesis alone, where
   one nor2b_1 drove the clock of all 21 flip-flops. Its edge took about 2 ns, data raced
   through the flops (count bits changed on rising edges and missed falling ones), and the copy
   never left its wait: TRIM stayed at 100000 and CAL_DONE never rose, so the controller
   currents of those runs belong to a wrong state. The copy now takes the netlist of the stock
   flow after clock-tree synthesis (165 instances, 11 buf_4 in the tree).

5 Benches and solver
====================

5.1 Timestep too small at clock edges
   With the gear method and reltol = 1e-4, the slicer stopped at a clock edge (450 us at tt,
   280 us on one mismatch sample) and the trim bench at 17.5 us at slow, with 'timestep too
   small'. Raising the transient iteration limit to 100 (itl4) cured the trim bench, and every
   bench now runs with method=gear, reltol=1e-4 and itl4=100.

5.2 Outputs of the co-simulation in the past
   The whole sign-off run still lost 6 of 18 slicer runs with mismatch to 'timestep too small'
   at a clock edge, most of them with 'cause unrecorded' and all at whole nanoseconds. The
   Icarus side of d_cosim advances in whole time units rounded down from the SPICE time of an
   input event, so an output made in the same unit lands before the analog step that caused it,
   and d_cosim then forces a breakpoint just after that step. The outputs of the slicer logic
   now follow their flops by 1 ns, and the slicer bench holds its step to 20 ns. Changing
   solver options alone (trapezoidal, KLU, first-order gear, rshunt, tighter abstol, looser
   reltol, more iterations) only moved the failure to another edge.

5.3 Lost control-language vectors
   Vectors made after one transient belong to that run's plot and were lost after the next
   run, which voided a delay figure and the trim figures. Vectors that outlive a run are now
   made before the first run.

5.4 Stopped runs printed figures
   A bisection that stopped on 'timestep too small' still read DOUT from its last time point,
   so offset sample 8 printed 32.03 mV, and a failed meas kept the value of an earlier run.
   Every run is now checked for its end time and every measure for a mark set before it, and a
   figure whose run or measure failed prints as failed.

5.5 Slicer operating point at zero supply
   The slicer bench reached its operating point only through the transient fallback. With
   the detector common mode held at 0.6 V under a 0 V supply, CALN and CALP floated at 0.18 to
   0.23 V on gate leakage and the PMOS switch wells were forward-biased. The detector common
   mode now ramps with VDD, and the operating point converges directly.

5.6 Timestep too small at clock edges
   Runs stopped with 'timestep too small' 0 to 2.5 ns into a clock edge, and the start-up
   bench once stopped during the supply ramp. With debug output the failing step's Newton
   solution is NaN, and ngspice starts each smaller retry from that iterate, so no step size
   recovers (an iteration limit of 20000 stopped at the same time point). The kit's PSP model
   returns NaN once a gate or a PMOS drain is driven to about 1e8 V, and rhigh stops holding
   its node once its current saturates near 0.1 A above about 1e4 V. The node that ngspice
   names is only the first to fail the convergence test.

   Tried without removing the stops: 1 pF of MIM on CINP, CINN, REFP and REFN (which cut the
   kick at REFP from 96 to 9 mV), KLU, trapezoidal integration, breakpoints every 0.5 ns along
   the clock edge, an iteration limit of 20000, and offset and trim decisions on one clock edge
   instead of two. Ideal load resistors in place of the rhigh loads removed the NaN from the
   operating-point Newton of the offset bench and ran a 1 MHz clock for 15 minutes without a
   stop, but one run of each variant proves little. Without the step caps 5 of 20 offset runs
   stopped, against 1 of 30 with them, so the caps stay. A shunt of 100 GOhm on every node in
   place of 1 TOhm let the trim bench at tt and fast and the start-up bench at slow finish
   where they had stopped, and all 30 offset samples at tt finished, while 2 of 6 slicer
   samples at slow still stopped. Without the slicer's 20 ns step cap a slow run took about
   3.6 core-minutes instead of 6.5, but slow samples 1 and 2 stopped in place of 3 and 4, and
   tt samples 1 and 2 stopped at 260 and 410 us (node vcm), so the cap stays. The rows that
   lose a run are listed as unmet.

   The mechanism that keeps a NaN alive lies in the simulator. ngspice evaluates a compiled
   Verilog-A (OSDI) device at its previous Newton iterate even when it predicts the first
   iterate of a retried step, where built-in devices predict from the accepted states, and
   the kit's PSP source bounds no Newton step with $limit. One NaN iterate at a regenerating
   node therefore poisons every retry at every smaller step. This was inferred from the source
   of both, and the runs below bear it out.

   A clock written as a PWL with a point every 0.5 ns through each edge and 10 ns after it,
   which cured the controller copy (5.7), made slow samples 1 and 5 of the slicer stop exactly
   at the start of a rising edge (20 and 70 us, node vcm and cause unrecorded), where the 20 ns
   step cap had let them finish. The co-simulation's own breakpoints (5.2) meet the PWL's there,
   so the slicer keeps its pulse clock and its step cap.

   The stops 2 ns into an edge come from the length of the step that meets the comparator's
   decision. In slow sample 3 the step doubled from 9 ps to 0.91 ns over the first 1.85 ns of
   the rising edge at 120 us, while CLK rose to 0.40 V, so the next step of about 1.8 ns spanned
   the clock buffer's switching and the decision. Its Newton iteration failed, and ngspice's
   loader of compiled Verilog-A models evaluates each device at the last iterate, with no
   prediction from the accepted states for a retried step, so every retry down to the minimum
   step started from the failed iterate and failed as well. The run reached the same point
   with a 1 ns adc_bridge delay or narrower bridge thresholds, and passed it with a breakpoint
   every 0.25 ns through the edge. With such a breakpoint from 0.5 ns to 10 ns after the start
   of every clock edge, all 18 mismatch samples of the slicer bench finished (the sign-off
   netlists run outside signoff, 357 to 386 s of core time each against about 390 s before),
   and slow samples 3 and 4 gave a residual of 0.23 and 0.78 mV. The trim bench at slow then
   stopped 13 ns after its edge, in a decision near the trip point, which regenerates from a
   smaller imbalance and takes longer, so the trim bench takes its edge in steps of at most
   0.25 ns up to 10 ns after its start and of 0.5 ns on to 40 ns.

   The sign-off run of the slicer with a breakpoint every 0.25 ns (commit 7a3a968) ended
   SIGNOFF PASS, but took 209 core-minutes against a budget of 200, and its slicer runs spent
   half their time points inside the windows. The slicer bench now sets a breakpoint every
   0.5 ns from 0.5 ns to 10 ns after the start of every edge, which still keeps each step
   through the decision below about 0.3 ns, and holds its step to 50 ns instead of 20 ns. Its
   19 runs then took about 280 s of core time each instead of 375 s, with the same residuals,
   and the sign-off run of commit f260214 ended SIGNOFF PASS in 171 core-minutes.

   The offset bench then took its clock edge like the trim bench, and both dropped the 10 ns
   step cap that had held their stops down. All 31 offset runs at tt (30 samples and the
   nominal) finished, with a sigma of 4.058 mV against 4.049 mV, and the trim bench at the three
   corners and at the four VCM crossings finished with the same figures as before. The
   sign-off run of commit 364fe3e then ended SIGNOFF PASS in 174 core-minutes. The 100 GOhm
   shunt on every node stays, and no run has tried the benches without it.

   Ruled out on 18 runs of the slicer without the co-simulation and without the 20 ns cap (six
   samples a corner, 400 us, 4 stops): the 55 mOhm series resistor of the MIM model (plain
   capacitors, 4 stops), the rhigh model (ideal resistors of the same value, 4 stops) and the
   shunt (a stop at the same point without it). Without the co-simulation ngspice keeps its
   truncation tolerance at 7 instead of 1, so those runs step differently from the bench.

   A step cap stays. Without one, tt samples 1 and 2 stop at the first step of a rising edge
   (260 and 420 us), where debug output reports a NaN iterate from the first failed iteration
   on, although every node stayed between -0.41 and 1.40 V over the 10 us before. The stop at
   260 us also occurs without the co-simulation, moves to 17 us with plain capacitors in place
   of the MIM model, and its cause is not known. With a 50 ns cap the run without the
   co-simulation passed it, and every sign-off run finished.

   Those runs also showed the trim DAC's sink drains far above the supply during start-up (DH
   at 3.0 V and DT0 to DT6 at 1.55 V near 16 us), while VC is still below a threshold, every
   steering switch is off and the drains have no DC path. A deck of the half unit alone (its
   180 um sink and two switches, both switch drains at 0.6 V, VBN ramped) puts DH at 1.44 V.
   The quasi-static charge partition of the long sink pushes its floating drain, which a real
   drain would not follow. No stop of the sign-off runs has been traced to it.

5.7 Timestep too small in the controller copy
   The standard-cell copy of the controller, on ideal sources, stopped with 'timestep too
   small' 2 to 4 ns into a clock edge under every setting tried in about ten runs: gear at
   reltol 1e-4 and 1e-3, trapezoidal, no shunt, a 1 GOhm shunt, ngspice defaults and an ideal
   pulse clock. The stops fell between 30 and 695 us, at node code5, _054_ or _058_, and debug
   output showed 'node _058_ is nan', as in 5.6. A run restarted with initial conditions 0.5 us
   before a stop passed it, but left the devices' internal nodes at 0 V, which made a 243 uA
   glitch and a wrong state (CAL_DONE at 351.8 us). A restart from an operating point with every
   node of the last quiet instant as a nodeset got past three stops, but the copy then never left
   code 100000 and the run failed its check against the bench.

   Short decks of the copy alone with a 1 us clock showed the cause to lie in the step size
   through the edge: with a 1 ns or 2 ns step cap, a 1 kOhm clock source, no wire loads, a tie
   cell replaced by a resistor or gmin of 1e-10 they stopped at the first rising edges after
   reset, while a 0.1 ns cap or a PWL point every 0.1, 0.25 or 0.5 ns from the start of each edge
   to 5 ns after it ran 24 cycles without a stop, and 70 cycles to the right CAL_DONE and code.
   The copy's CLK, RST_N and DOUT now carry a point every 0.5 ns from 5 ns before to 10 ns after
   each crossing, read from the bench's own waveform, and the tt copy ran to CAL_DONE and 50 us
   beyond without a restart in 633 s of core time. The restart stays in the measurement for a
   stop that still occurs, and a copy that does not match the bench still prints no power.

   The cure is partial. At fast (``make controller_corners``, waves of fast sample 1) the copy
   stopped at 40.0 us and near 300 us and restarted from quiet instants, this time to the
   bench's CAL_DONE and code. At slow it stopped 3.5 us into the supply ramp, before the first
   clock edge, where no quiet instant exists to restart from, so the copy has no slow figure.
   On the waves of the sign-off run of commit f260214, whose slicer bench steps through the
   clock edges (5.6), the fast copy stopped again at 610.003 us, 5 us after CAL_DONE, with no
   quiet instant since 607.2 us, so the fast figures stay those of the earlier waves.

   One of those short decks drove the copy with 20 ns clock edges instead of 5 ns and ran
   without a stop, but raised CAL_DONE three cycles after the release. The datasheet therefore
   gives CLK with 5 ns edges, and slower edges are not characterised.

5.8 A node that hid a control vector
   The first offset bench with the edge breakpoints named their node STEP, the name of the
   bisection's own vector. After the first run the bisection took the node voltage v(step) of
   the new plot in its place, and all 31 runs printed no offset. The node is named EDGES there.

6 Supply, common mode and decision noise
========================================

6.1 Decision noise without the precharge spread
   The first decision-noise estimate started its integral where CLKI reaches 5 % of VDD, as the
   offset method does, and read 0.370 mV for the comparator at tt (decision-noise bench,
   extracted comparator and latch). The noise that M9/M12 leave on SB and RB while they
   precharge is sampled at the clock edge and amplified by the decision like any other, so the
   integral now starts at the trajectory's first point, and M9/M12 went from 0.058 mV to the
   largest pair. The comparator then read 0.471 mV.

6.2 Timestep too small at the first noise step
   The first noise-check deck put the noise sources' PWL corners on the same instants as the
   trrandom steps, and a run stopped with 'timestep too small' where a corner fell within
   a rounding step of a trrandom step. The sources now start half a step after the noise grid.

6.3 Noise sequences that did not repeat
   A seed set by rndseed in the control section did not give the same trrandom sequence from
   one run to the next. Every noise-check deck now sets it with .option seed.

6.4 Noise step too short for the budget
   A 20 ps trrandom step made the 1400 decisions of a corner too slow for the check's budget.
   At 100 ps the estimate for the held sequences differs from the white one by about 1 %, and
   the check runs in about 17 core-minutes a corner.

6.5 .noise without an AC source
   The kit-density check first ran .noise on a source without an ac value, which .noise
   needs as its input. Every .noise input source now carries ac 1.

6.6 Leakage of the re-sized comparator at fast
   The first re-sized comparator drew 1.180 uW in its analog blocks at fast without mismatch
   and up to 1.202 uW over six seeds (power bench at fast), over the 1.2 uW target. Single
   devices at ff, 1.32 V and 70 C showed the cause: an off NMOS leaks 1.1 nA/um at 0.13 um and 5
   to 8 nA/um from 0.5 um to 2 um, a PMOS 2.5 nA/um at 0.13 um and 0.56 nA/um at 0.2 um, and an
   NMOS gate at 1.32 V draws about 4 nA/um2, so the 16 um2 gates of M7 and M8 charge the clock
   buffer's supply with tens of nA while CLKI is high. The first three PMOS of the clock buffer
   went from 0.13 um to 0.2 um, as its last stage had, which took 14 nA from the clock buffer
   and left 1.151 to 1.183 uW over the same seeds.

6.7 Held bisections over the CI budget
   The first held bisections took two settling periods and nine decisions after each move and
   ran the slicer to 1100 us. A slicer run at slow without mismatch then took 438 s of core
   time against 345 s for the run without them (one run alone, this machine), and the whole
   sign-off of signoff/horvik.toml took 218 core-minutes, over the 200 that CI allows. Each
   bisection now takes one settling period and seven decisions from 64 codes, which still
   brackets the trip to 0.1 mV within 6.3 mV of the first trip, the run ends at 1040 us, and the
   step cap went from 50 ns to 100 ns. The quiet stretches held at the cap had made 29 % of the
   points, but the points through the clock edges cost most of the time, so the cap gave about
   4 % and the shorter bisections most of the rest. The same run at slow now takes 332 s.

6.8 Controller copy stopped after CAL_DONE at tt
   In the sign-off run of commit 4459a49 the controller copy at tt stopped at 610.003 us, 3.5 us
   after its restart from the quiet instant at 606.5 us, so the power row had no figure. A rerun
   of that piece with points every 0.25 ns or 0.1 ns through the input edges passed (0.25 ns:
   93 s of core time for the remaining 48 us), while 0.5 ns stopped again at the same instant.
   The copy now reruns such a piece on the finer grids before it gives up, and the post step on
   that run's waves printed 0.6408 uW with one restart and one rerun. On the waves of the CI
   run of commit 849651a, ``make controller_corners`` ran the fast copy to the end without a
   restart, while the slow copy still stops 3.7 us into the supply ramp, before any clock edge,
   where a finer edge grid cannot help.

7 Threshold array
=================

7.1 Half unit of 180 um pumped its drain above the supply
   In a start-up run at slow, bias and both arrays with the 2 pF reservoir on VC, the half
   cell's drain DH rose from 0.25 V to 2.79 V between 35 us and 37 us, while VBN rose from 0.09
   to 0.2 V as the bias started. DH is then reached only by the half unit and two switches that
   are off in both directions. The half unit was one device of 0.5 um by 180 um, and the same
   deck with the half unit drawn as two 90 um units in series kept DH at or below 0.57 V. The
   half unit is now those two units in series, each of the unit's own size.

7.2 A lift of VC from the supply moved the held trim
   With 2 pF on VC, four unit currents charge VC only after the bias has started, so at slow VC
   sits at 6 mV until about 60 us and reaches 0.47 V at 200 us, and the unit drains float with
   their switches off meanwhile. A 1 pF capacitor from VDD to VC lifted VC with the supply ramp
   to about a third of the supply, but it also coupled the 60 mV supply move of the slicer runs
   into VC, whose replica recovers over tens of microseconds. REFP - REFN then moved by 22 to
   94 uV during a held bisection, over the bench's 20 uV, in six of the 18 slicer runs with
   mismatch of the CI run of commit 27d1bbb, and by 85 uV from 10 to 80 us after the move in a
   bias and DAC deck at fast against 3.8 uV without the capacitor. The capacitor is gone. With
   the half unit of section 7.1 the drains stay at or below 0.39 V through the ramp at slow,
   and the reference current settles in 151 us at slow against the 200 us of its row (start-up
   bench).

7.3 Reference-to-input gain with both arrays
   Both arrays sink their currents through the same loads, so the common mode of REFP and REFN
   falls by about 40 mV at mid codes, and the reference pair conducts less than the input pair.
   The gain G over the trim range fell from 0.962, 0.953 and 0.964 to 0.918, 0.898 and 0.921 at
   tt, slow and fast (trim bench without mismatch), and the trim ranges from 37.9 and 36.7 mV to
   36.1 and 35.0 mV at tt. The DAC bench therefore refers the threshold range to the input with
   G = 0.89, not with the 0.95 first written there. At ff and 70 C with wcs passives, the corner
   of the crossing configuration, the trim range fell from 31.45 and 30.42 mV to 29.49 and
   28.61 mV (trim bench, no mismatch), below its 30 mV rows. The load segments are now 19.1 um
   long instead of the 17.8 um of R_B's segments, 7.1 % more resistance, which scales every
   step and range by the same factor. The largest threshold step with mismatch, 1.468 mV before
   over the six seeds at slow, leaves about 2 % to its 1.6 mV row after it, so the loads could
   not grow further. The segments no longer match R_B's in length, so the share of the
   contact heads in R_L and R_B differs slightly between corners, while both keep the same
   material and temperature coefficient.

7.4 Reference pair out of triode at slow with VCM of 0.5 V
   At slow with VCM of 0.5 V and both arrays at +31, REFN sat 88 mV below the VCM source
   (0.412 V) with the first loads, and the reference device's overdrive was 0.135 V. Its drain
   XS peaks at 0.417 V about 1 ns after the clock edge and stays near 0.14 V while the decision
   develops, so the overdrive was 0.32 times the peak drain voltage and about 0.96 times the
   later one, against the 2 that the plan asks for (threshold_ends bench of the crossing
   configuration). With the longer loads of section 7.3 REFN sits 93.8 mV below the source and
   the ratio reads 0.31 (CI run of commit 27d1bbb). G falls to 0.79 there, and the threshold
   range still reads 34.4 and 35.5 mV against 30 mV. The row
   reference_triode_margin stays open in signoff/pending. Raising the common mode of REFP and
   REFN or a lower drain voltage of M1 to M4 would need a change of the loads or of the drawn
   comparator.

7.5 DAC operating points of about 140 Newton iterations
   With the threshold sweep added, the DAC bench took 150 s a run at tt, against about 60 s for
   the trim sweep alone, and 18 runs of it with mismatch are in CI. Every code's operating point
   fell back to dynamic gmin stepping. The same sweep as one DC sweep of a source whose binary
   value sets the code, so that each point starts from the one before, took as long, and so did
   steps of a tenth of a code with the bits moving smoothly between codes. The unit array alone
   with ideal VBN, VC and loads still needed about 138 iterations a point, and its decoder and
   drivers alone 53. A stronger node shunt (1e7 Ohm), a looser reltol and a larger iteration
   limit did not change that, and a transient through the codes cost more iterations than the DC
   sweep. The bench keeps the two DC sweeps, which are the simpler form.

7.6 Analog power at fast with the second array
   With the threshold array's logic at the inverter widths of the trim array, the DAC drew
   76.4 nA at fast against 48.9 nA for the trim array alone, and the analog blocks 1.197 uW
   against the 1.2 uW of their row, whose mismatch spread had reached 0.021 uW over the
   nominal. The logic of both arrays, the half cell's inverters and the sign inverter are now
   drawn at the kit's least width (0.15 um NMOS, 0.3 um PMOS), and the DAC draws 56.7 nA and the
   analog blocks 1.171 uW at fast (power bench, no mismatch).

7.7 Trip span drift at slow with both arrays
   In the CI run of commit 893c710 the drift bench at slow read 1.344 mV for the change of
   trip(k) - trip(mid) from 0 C to 70 C at the low trim end and 1.254 mV at the high end and at
   THR +31, against 1.2 mV rows, where the trim array alone had given 0.467 mV. Both arrays
   sink through the loads, so REFP and REFN sit about 40 mV lower, the reference pair works
   closer to saturation at 0 C, and G changes more with temperature, while the DAC step falls
   by the same 1 % as before. tt (0.466 and 0.499 mV) and fast (0.062 mV) hold. The rows
   drift_span and drift_threshold stay open in signoff/pending. A common mode of REFP and REFN
   back near VCM, by a current that returns the arrays' common share to the loads, would
   answer this and the reference-pair margin of section 7.4 together, and has not been tried.
