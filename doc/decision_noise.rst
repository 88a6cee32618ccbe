.. ------------------------------------------------------------------------------
.. decision_noise.rst : noise of one decision, estimate and transient check
.. ------------------------------------------------------------------------------

=========================
Horvik decision noise
=========================

1 Estimate along the trajectory
===============================

ngspice's transient carries no device noise, so the bit-error rows of the slicer bench run on
noiseless decisions. The noise of one decision is therefore estimated on the trajectory of the
balanced method (Horvik data slicer, section 5). The decision-noise bench runs the extracted
comparator and SR latch with the schematic clock buffer behind the sources of the analog top,
finds the trip point without mismatch and runs one trajectory there. Along it, the kit's white
drain-noise density (sid of the PSP model) and its flicker density at 1 Hz (sfl) are saved for
every finger and summed by role.

The white density of each SB-side role is integrated with the square of its adjoint weight. A
white current of one-sided density S through a constant weight w for a time T gives an output
variance of w^2 S T / 2. Every role has an R-side twin of the same density, so each pair counts
twice the variance of its SB-side device. The sum is referred to the input by the input's own
weight. The integral starts at the trajectory's first point with the outputs precharged, because
the spread that precharge leaves on SB and RB at the clock edge is amplified by the decision like
any other. It ends where SB and RB are 50 mV apart.

The four 1 pF nodes carry their own kT/C noise, which is taken from a .noise analysis of CINP less
CINN and of REFP less REFN with the clock low. The reference pair enters through G, the method's
threshold gain of M2. The white figure of the row is the root-sum-square of the comparator and
the kT/C line. The error rate at a 5 mV bit takes the worst residual after calibration, 0.78 mV,
against the bit and a Gaussian tail.

At every corner the bench also simulates one NMOS in saturation, one in triode and one PMOS at a
fixed bias, and holds sid + sfl / f against the drain-current spectrum of a .noise run from 1 Hz
to 1 GHz. A difference above 3 % fails the bench. The induced gate noise, the shot noise of gate
and junction currents, the clock buffer and the supply are left out.

The figures below come from ``signoff sim signoff/horvik.toml decision_noise --corner
tt,slow,fast --samples 0`` on commit 950bf56 (extracted comparator and latch, no mismatch). Every
figure is an estimate from the kit's noise densities along the trajectory.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Figure
     - tt
     - slow
     - fast
   * - Decision noise, comparator and kT/C (mV rms)
     - 0.487
     - 0.545
     - 0.465
   * - Comparator alone (mV rms)
     - 0.471
     - 0.534
     - 0.444
   * - M1/M4 (mV rms)
     - 0.229
     - 0.264
     - 0.210
   * - M2/M3 (mV rms)
     - 0.223
     - 0.255
     - 0.205
   * - M5/M6 (mV rms)
     - 0.075
     - 0.117
     - 0.047
   * - M7/M8 (mV rms)
     - 0.020
     - 0.028
     - 0.019
   * - M9/M12 (mV rms)
     - 0.259
     - 0.317
     - 0.233
   * - M10/M11 (mV rms)
     - 0.216
     - 0.188
     - 0.232
   * - kT/C, inputs and references through G (mV rms)
     - 0.124
     - 0.112
     - 0.139
   * - Capacitance of each sampled node (pF)
     - 1.055
     - 1.155
     - 0.952
   * - Error rate at 5 mV against 0.78 mV
     - 2.2e-18
     - 5.0e-15
     - 5.7e-20
   * - Flicker, 1 Hz to 50 MHz (mV rms)
     - 0.080
     - 0.084
     - 0.084
   * - Largest density error against .noise (%)
     - 0.76
     - 1.92
     - 0.73

M9/M12 is the largest pair, and almost all of it is the spread that precharge leaves. With the
integral started where CLKI reaches 5 % of VDD, as the offset method starts, M9/M12 reads
0.058 mV and the comparator 0.370 mV at tt. The flicker part drifts slowly between decisions,
adds 0.029 mV rms for each decade of the band and is left out of the error rate. The bench takes
about 23 s of core time a corner.

1.1 Re-sized comparator
-----------------------

The comparator re-sized for the trip change over supply (M5/M6 12/0.5, M7/M8 8/2, M10/M11 32/0.71,
Horvik data slicer, section 8) gives the figures below, from the decision-noise bench in the
sign-off run of commit 4459a49 (extracted comparator and latch, no mismatch), in mV rms. They
are estimates from the kit's noise densities along the trajectory.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Figure
     - tt
     - slow
     - fast
   * - Decision noise, comparator and kT/C
     - 0.501
     - 0.518
     - 0.532
   * - Comparator alone
     - 0.485
     - 0.506
     - 0.514
   * - M1/M4
     - 0.214
     - 0.231
     - 0.216
   * - M2/M3
     - 0.209
     - 0.223
     - 0.211
   * - M5/M6
     - 0.048
     - 0.075
     - 0.035
   * - M7/M8
     - 0.063
     - 0.066
     - 0.076
   * - M9/M12
     - 0.277
     - 0.304
     - 0.285
   * - M10/M11
     - 0.250
     - 0.225
     - 0.291
   * - kT/C, inputs and references through G
     - 0.123
     - 0.112
     - 0.139
   * - Error rate at 5 mV against 0.78 mV
     - 1.7e-17
     - 1.9e-16
     - 1.1e-15

The wider M10/M11 adds noise at tt and fast, and the longer M7/M8 adds a little, while M5/M6 and
the input pairs lose some. The estimate rises by 3 % at tt and 14 % at fast and falls by 5 % at
slow, and every corner keeps its 5 mV bit more than 7.9 sigma from the trip point. The
transient check of section 2 was run again on this comparator at tt (``make noise_check`` on a
clone of commit 849651a, 26.6 core-minutes). Its S-curve gives 0.488 mV with a 95 % interval of
0.447 to 0.538 mV, against an estimate of 0.478 mV for the held sequences and 0.485 mV white,
and the fitted trip point shifts by -0.032 mV.

2 Check by transient noise
==========================

``make noise_check`` runs the noise-check bench outside CI. It writes a copy of the comparator
with a current source from drain to source beside each of the twelve devices. Each source is a
seeded trrandom sequence times the envelope sqrt(sid) of that device along the trajectory, taken
from its SB-side role. A Gaussian sequence held for a step h with standard deviation s has the
two-sided density s^2 h well below 1 / h, so a unit one-sided density needs s = 1 / sqrt(2 h).
The step is 100 ps, and the noise runs from 1.5 ns before CLKI reaches 5 % of VDD until 0.5 ns
after the split. Each decision is a transient of its own from the operating point, so every one
starts from a full precharge.

The bench decides 200 times at each of seven inputs, from -2 to +2 sigma of the estimate about
the trip point, with seeds 101 to 107, two ngspice runs at a time. The fraction of high decisions
is fitted with the erf by maximum likelihood, and the 95 % interval of the sigma follows from that
of the slope. The estimate beside it is taken for the held sequences as simulated, and differs
from the white estimate by about 1 %. The resistors are silent in the transient, so neither
figure holds kT/C. The bench ran at slow on commit 950bf56, and at tt on the files of commit
1dd6b72 before its fit halved steps that lower the likelihood (extracted comparator and latch).
The fit of commit 950bf56 gives the same figures from the logs of both runs, listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - Figure
     - tt
     - slow
   * - Sigma of the fitted S-curve (mV)
     - 0.492
     - 0.508
   * - 95 % interval (mV)
     - 0.450 to 0.543
     - 0.465 to 0.560
   * - Estimate for the held sequences (mV)
     - 0.466
     - 0.527
   * - White estimate, comparator alone (mV)
     - 0.471
     - 0.534
   * - Shift of the fitted trip point (mV)
     - -0.029
     - -0.018
   * - Core time (min)
     - 33.6
     - 39.9

The estimate lies inside the interval of the check at both corners.
