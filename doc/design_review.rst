Design review of the plan
=========================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had not written it, working concrete
cases through it. A second reading of the plan added cases C1 and C2. The table below gives each
failing case, its severity, the change made and the bench or part that covers it. Severity is
serious where a limit of the specification fails, moderate where a figure is misjudged.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With each divider returning to ground, a leakage at 135 degrees (I positive, Q negative)
       shorts L3 through the two reversers, so only 5 to 11% of each array's current reaches L3
       and the best code leaves about 3 dB.
     - serious
     - Each divider is a floating source with a matched 63-unit reference array on ``ref``, and
       the two are placed in parallel across L3, so every sign state loads L3 alike.
     - ``canceller`` bench in all four sign states; ``cancel`` runs with opposite I and Q signs;
       ``rx`` trims in all four quadrants.
   * - R2
     - A loaded RC-CR with code-dependent load gives code 63 only 1.1 to 1.6 times the current
       of the nominal code, and the I/Q angle spreads from 55 to 145 degrees.
     - serious
     - A complementary dummy per bit holds the load on ``in`` constant, L3 is at least L1/2, and
       the loop is sized on its own AC bench against code-63 range and angle targets.
     - ``canceller`` rows ``canceller_range`` and ``canceller_angle`` at every corner.
   * - R3
     - The reflected resistance at the null is R_loop (V_ind / V_oc)^2, 5 to 33 ohm rather than
       under 2 ohm, which costs 0.22 to 0.65 dB of noise figure.
     - serious
     - The loop is sized for the largest drive at the nominal code and the smallest loop
       resistance. The conflict with the amplitude range is real and is recorded in the design
       notes with its best figure.
     - ``canceller_r_reflected`` row; ``rx`` row ``nf_penalty`` at every corner.
   * - R4
     - A nominal of 32 LSB leaves no room for +6 dB on the weaker axis, and the toggle between 62
       and 63 leaves 15.4 dB.
     - serious
     - The search ends each axis on the better of its last two codes and holds from clock 304;
       the nominal code is kept within 17 to 27 LSB.
     - ``canceller`` bench prints the nominal codes; ``search`` row (``model`` bench).
   * - R5
     - A square law giving 1 mV between -45 and -44 dBm clips above about -22 dBm at 1.62 V, so a
       search from reset at +6 dB walks on the comparator's offset.
     - serious
     - The detector has a switched attenuator, high range for the first 80 steps of a cold start.
     - ``rank`` row ``rank_high`` (-17 against -17.15 dBm in the high range).
   * - R6
     - With 0.1 mA in the detector at ss_hot, one LSB is 2.8 sigma of noise, a 40% chance of an
       error in 200 decisions.
     - serious
     - About 0.4 mA in the detector, and a seeded noise source sized from .noise in the rank
       bench.
     - ``rank`` row at every corner under mismatch.
   * - R7
     - The tapped drain tank's coil loss was left out of the gain, leaving 11.1 to 11.4 dB at
       ss_hot.
     - serious
     - Drain load near 800 ohm differential, coil loss counted, 13.5 dB targeted at ss_hot.
     - ``rx`` row ``gain`` at every corner.
   * - R8
     - Per-divider weights miss the joint vector by 4 to 17%, because the I weight moves with the
       Q code.
     - moderate
     - The model solves the canceller network for each code pair.
     - ``model_error`` row (``cancel`` at tt) and the ``fit_error`` row of the ``model`` bench.
   * - R9
     - The model error compared a held code with a dithering mean and read 6.7 dB off.
     - moderate
     - The ``cancel`` bench runs 16 steps, adds two held clocks and compares at the held code.
     - ``model_error`` row (``cancel`` at tt).
   * - R10
     - A warm start at -64 loads magnitude 0 with the sign set, and the next step wraps to +63.
     - moderate
     - ``init`` is saturated to +/-63 and the bounds are inclusive.
     - ``logic`` bench, the case with ``init`` at -64.
   * - C1
     - No input tells the search a cold start from a warm one, so a second transmission without
       reset starts in the low range at -17 dBm, the detector saturates and ``done`` is asserted
       on wrong codes.
     - serious
     - A ``warm`` input is sampled when ``en`` rises. A cold start begins at code 0 in the high
       range whatever ``init`` holds.
     - ``logic`` bench, with a second cold start without reset at +6 dB (a listed miss, 7.3 of
       the design notes).
   * - C2
     - Gain and noise figure were judged at one unstated leakage phase, although the reflected
       resistance roughly doubles between the two bisectors when the I and Q vectors are 70
       degrees apart.
     - moderate
     - ``rx`` trims in each sign quadrant at the leakage phase that puts the null on the bisector
       and reports the worst gain, noise figure, penalty and S11. The ``cancel`` phase is stated
       in the datasheet.
     - ``rx`` rows ``gain``, ``nf``, ``nf_penalty`` at every corner.

2. Findings on the first cut
----------------------------

The first cut was read as at a design review, with AC and transient runs of its cells at tt and
ss_hot and CI from a clean clone. The table below gives each finding in the same form as above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The ``cancel`` bench placed the leakage 32 degrees ahead of the coupler sample, where both
       axes share the work. At ss_hot a leakage on the I axis was cancelled by 14.3 dB at best.
     - serious
     - ``cancel`` trims at 16 leakage phases (both axes, the four bisectors and the midpoints
       between them) and runs the transient at the phase whose AC optimum suppresses least, and
       prints ``phase_deg``.
     - ``cancel`` at every corner.
   * - F2
     - The ``rank`` bench left L3 open, which drives the detector 3 dB harder than the search does
       (24.5 dB from the antenna port to the drains against 21.5 dB with L3 closed).
     - serious
     - L3 is closed through the canceller at the trimmed code with the coupler port terminated.
     - ``rank``, ``rank_high``.
   * - F3
     - The canceller delivered 2.8% of the available power to L3. Code 63 gave 1.04 mA against
       0.93 mA for the nominal leakage.
     - serious
     - The canceller levers worked in order, each attempt recorded with I3^2/R_r, range, angle
       and noise figure in the design notes.
     - ``canceller_range``, ``cancel`` at the worst phase, ``search``.
   * - F4
     - The divider's input moved from 2.04 pF to 1.47 pF plus 17 ohm with code and turned the RC
       arm, so the I and Q vectors closed to 54 degrees apart at codes 63/63.
     - serious
     - Each load dummy is two units in series with a bleed on the middle node, so it stands
       for the load that ``top`` puts on an on unit. The RC arm now turns by 1 degree over the
       I code at tt. The dummies now sit beside their switches as two plates of their bit's
       area (design notes 8.10).
     - ``canceller_angle`` at every corner.
   * - F5
     - The closed loop reflected 18 - j31 ohm into L2. Its resistance made the 1.65 dB penalty, and
       cancelling its reactance recovered only 0.23 dB.
     - serious
     - The match is centred for the closed loop, the loop is judged by I3^2/R_r, and ``rx`` prints
       the noise figure with the primary open beside the penalty.
     - ``rx`` rows at every corner, ``canceller_r_reflected``.
   * - F6
     - A clone under a folder with capitals hung ``cancel`` for 30 minutes, because ngspice
       lowercased the path of the logic image.
     - serious
     - The bench links the image under a lower-case name in its run folder, checks that it opens,
       and every ngspice run that a bench starts has a time-out that fails plainly.
     - CI from a clone whose path holds capitals; ``tests/test_trim.py`` (link and time-out).
   * - F7
     - The detector's 300 ns memory spans the search, and the rank bench gave it 5 and 13 steps
       to settle.
     - moderate
     - The first judged comparison comes right after a 20 dB drop, and the detector's gate
       bias and coupling were reworked so that it recovers within that clock.
     - ``rank``.
   * - F8
     - Decision noise entered through a source and a resistor in series between the detector and
       the comparator.
     - moderate
     - A seeded noise current into ``det``, and a row of the project's own on ``margin_sigma``.
     - ``rank``.
   * - F9
     - Smaller points: the reflected resistance taken in one sign state; the cancel operating
       point found with ``az`` low; clock-synchronous kicks inside the one-period DFT; the
       detector cascode near 0.14 V at ss_cold; L3's geometry.
     - moderate
     - ``canceller`` takes R_r at the calibrated pair in all four sign states. The logic holds
       ``az`` high in reset, so the operating point has the autozero loop closed. ``make
       clock-kicks`` bounds the kicks. The cascode's operating point and L3's geometry are
       recorded in the design notes.
     - ``canceller``; ``make clock-kicks``; design notes.
   * - F10
     - At ss_hot with the nominal leakage at 150 degrees the trim stopped at I -1, Q +63 with
       18.7 dB, while I +15, Q +62 gives 45.3 dB.
     - serious
     - Three probes in each sign quadrant place that quadrant's null, and every quadrant whose
       prediction is within 12 dB of the best is refined inside its own bounds.
     - Two-basin tests in ``tests/test_trim.py``; ``make trim-basin``.
   * - F11
     - Gear integration at a 20 ps step read the residual 5 to 11 dB low near the null, and the
       search was steered by it.
     - serious
     - The trapezoidal rule at a 5 ps largest step, chosen by a run at a fixed code against a
       1 ps run.
     - ``make convergence``; ``cancel``; ``model_error``.
   * - F12
     - At ss_hot with the leakage at the +Q end, the search leaves 16.4 dB. Each reverser's two
       states differ at code 0 by the ground-switch resistance.
     - serious
     - L3 4.85 nH and 2% more LNA current give the axis ends the reach (design notes 2.14).
     - ``axes`` at ss_hot.
   * - F13
     - Slow, 1.62 V, 85 C, passives low: the Q axis is shortest, and its full-scale phases can
       fall between the 16 of ``cancel``.
     - serious
     - The ``circle`` row runs the two phases of least AC optimum there: 18.4 dB.
     - ``circle``, ``make crossings``.
   * - F14
     - At ss_hot near the +Q end the held code left 16.0 dB; the step back across the crossing
       ranked worse.
     - serious
     - Faster comparator second stage recovers from the crossing's kick (design notes 3.28).
     - ``axes_held``, ``cancel_held``, ``circle_held``.

3. Findings on the plan for the corners, the layout and the model
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At a 36.7 dB null, 2 dB of model agreement allows about 0.3% of the leakage of model
       error, below what a 1% fit and Gear's damping give.
     - serious
     - The fit is held to a fifth of the transistors' residual at the held code pair, and the
       held clocks are rerun at a 2 to 5 ps step.
     - ``model_error`` and the project's ``held_fit`` row (``cancel`` at tt). The held clocks
       run at the 4.9 ps largest step of the whole transient.
   * - R12
     - The ``search`` row fails with or without a fault, so a fault aimed at it cannot count.
     - serious
     - A row of the project's own on the model at the nominal amplitude over every phase at tt,
       19 dB, with the fault aimed at it.
     - The ``nominal`` row of the ``model`` bench and the planted slip in ``quad_split``
       (``tests/faults/quad_split_cr_slip.patch``), which cannot count while that row fails.
   * - R13
     - With L3 closed the detector step at ff_hot falls to about 0.7 mV against 0.44 mV of
       decision noise, and current alone cannot buy it back under the power limit.
     - serious
     - The detector has 1 mW at most, and the step comes from conversion gain per microampere
       and storage capacitors sized against kT/C.
     - ``rank``, ``rank_high``, ``margin_sigma``, ``power``.
   * - R14
     - A canceller chosen at the noise-figure limit on the schematic fails once drawn, at about
       0.01 dB an ohm.
     - serious
     - ``lna_core`` is drawn first and the canceller is chosen with an allowance (noise figure at
       most 5.35 dB, range 1 dB above need at the worst corner).
     - ``nf`` and ``cancel`` on the extracted core.
   * - R15
     - Smaller points: the search grid, a negative penalty under a lone maximum, short tests for
       every new measurement, and the cost of the rank bench.
     - moderate
     - The ``rx`` bench lists ``nf_penalty_db`` in ``as_printed``. Each new measurement has its
       tests in ``tests/``.
     - ``rx``; ``tests/``.
