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
     - ``canceller`` bench prints the nominal codes; ``search`` row (model, not built yet).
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
     - ``model_error`` row (model not built yet).
   * - R9
     - The model error compared a held code with a dithering mean and read 6.7 dB off.
     - moderate
     - The ``cancel`` bench runs 16 steps, adds two held clocks and compares at the held code.
     - ``model_error`` row (model not built yet).
   * - R10
     - A warm start at -64 loads magnitude 0 with the sign set, and the next step wraps to +63.
     - moderate
     - ``init`` is saturated to +/-63 and the bounds are inclusive.
     - Logic bench (not built yet).
   * - C1
     - No input tells the search a cold start from a warm one, so a second transmission without
       reset starts in the low range at -17 dBm, the detector saturates and ``done`` is asserted
       on wrong codes.
     - serious
     - A ``warm`` input is sampled when ``en`` rises. A cold start begins at code 0 in the high
       range whatever ``init`` holds.
     - Logic bench, with a second cold start without reset at +6 dB (not built yet).
   * - C2
     - Gain and noise figure were judged at one unstated leakage phase, although the reflected
       resistance roughly doubles between the two bisectors when the I and Q vectors are 70
       degrees apart.
     - moderate
     - ``rx`` trims in each sign quadrant at the leakage phase that puts the null on the bisector
       and reports the worst gain, noise figure, penalty and S11. The ``cancel`` phase is stated
       in the datasheet.
     - ``rx`` rows ``gain``, ``nf``, ``nf_penalty`` at every corner.
