Design notes
============

Each note gives a failure met during design, its cause and the fix. Figures name the run that
made them. All are schematic simulations unless stated.

1. Receive path
---------------

1.1 Mirror ratios 30 to 40% off
   Cause: the kit's model bins give a different current per finger when width and finger count
   change together, and one finger behaves unlike two or more. Fix: every ratioed device in
   ``lna_core`` and ``bias`` is one identical unit repeated.

1.2 Core current 4.0 mA instead of 5.0 mA
   Cause: the mirror diode and the input pair sat at different drain voltages. Fix: the diode's
   gate is taken from the top of a one-unit cascode replica, so the diode runs at the pair's drain
   voltage.

1.3 Bias mirror starved at ss_cold and 1.62 V
   Cause: the PMOS threshold is near 1 V there, so a 4 um PMOS diode left 0.38 V for the NMOS
   mirror, which gave 17 uA instead of 25 uA. Fix: 40 um PMOS units and an L 1 NMOS reference and
   mirror (23.8 to 25.1 uA over the corners).

1.4 Stacked-diode cascode bias out of headroom
   Cause: two NMOS gate-source drops need about 1.6 V. Fix: ``vcas`` is the reference diode's
   gate-source voltage plus 0.29 V across a resistor in the same branch, at no extra current.

1.5 Kit model error "Dsub negative"
   Cause: the BSIM bin reached by w 4, nf 2, l 1. Fix: that geometry is not used.

1.6 Stability factor 1.005 at 100 MHz
   Cause: 20 kohm output returns left the output port almost purely reactive below the band.
   Fix: 1.8 kohm returns, which give a least mu of 1.05 and cost about 0.2 dB of gain in band.

1.7 Gain under 12 dB at ss_hot
   The sign-off run on the extracted core gave 11.72 dB at ss_hot (``rx``, worst quadrant), and
   ``lna_core``'s own configuration 11.75 dB there (``lna``, canceller at code 0), against 13.7
   dB and 13.28 dB before the detector rework. Cause: the drain tank had drifted below the band.
   A sweep of the ``lna`` deck from 1.5 to 2.9 GHz put the gain peak at 2.025 GHz at tt and
   1.925 GHz at both ss corners (cap high), where the receive band sits on the skirt. The
   reworked detector, whose 1 pF coupling capacitors load each drain with about 90 fF, and the
   extracted core had added the capacitance that the 50 fF tuning capacitor of ``lna_load`` was
   sized to supply. Fix: the tuning capacitor is removed, which puts the peak at 2.15 GHz at tt,
   2.05 GHz at ss and 2.25 to 2.275 GHz at ff. The table gives the gain at 2.14 GHz against the
   tuning capacitance (``lna`` deck with the frequency sweep, extracted ``lna_core``).

   =========== ======= ======= ======= ======= =======
   Tuning      tt      ss_cold ss_hot  ff_cold ff_hot
   =========== ======= ======= ======= ======= =======
   50 fF       13.93   13.33   11.76   15.76   13.52
   32 fF       14.46   14.03   12.46   15.79   13.56
   16 fF       14.78   14.60   13.03   15.62   13.40
   none        14.95   15.13   13.57   15.28   13.07
   =========== ======= ======= ======= ======= =======

   With no tuning capacitor the least gain is 13.07 dB at ff_hot, the most of the four. The
   ``rx`` bench then gives 13.50 dB at ff_hot, 13.53 dB at ss_hot and 15.07 dB at tt, with the
   noise figure at 5.23, 5.25 and 4.33 dB (``signoff sim signoff/becanto.toml rx``, extracted
   core), and ``stability`` keeps mu at 1.028 or more at ss_hot, ss_cold and ff_hot. The price
   is gain at 1.95 GHz, where the detector works: 1.3 dB less at tt and 1.8 dB less at both ff
   corners, 0.1 to 0.2 dB at ss. ``rank`` at ff_hot with 20 seeds still makes no wrong decision,
   and its least ``margin_sigma`` moves from 1.88 to 1.64 (4.25 to 4.09 at tt), so the margin
   row stays as unmet as before.

2. Canceller
------------

2.1 Code transfer expanding with code
   Cause: the loop resonance walked into the band as the code rose, because the RC-CR outputs are
   not low-impedance nodes and the divider impedance seen from L3 moves with code (about 20%
   from code 0 to 63). Fix: the resonance is checked at codes 0 and 63 on both axes at both
   capacitor corners and kept below 1.8 GHz.

2.2 I and Q arms trading places over the corners
   Cause: the RC product of the split rises about 35% at the ss corners (res_high_po +16.5%, the
   3.1 um MIM unit +18%) and falls about 28% at ff. Once loaded by the divider, the CR arm output
   hardly moves with that product, so the RC arm takes all of it. With 80 ohm in the RC arm the I
   axis reached 0.82 of the nominal current at code 63 at ss_hot and 1.43 at ff_hot, while the Q
   axis stayed between 0.98 and 1.07. Fix: the split is sized for the worst-phase suppression at
   ss_hot (2.10), which puts both axes near the nominal current there.

2.3 Switch capacitance cuts the divider output
   Cause: the channel and junction capacitance of the reverser and array switches shunts ``top``,
   ``ref``, ``cp`` and ``cn`` to ground. 800 um reverser switches lost 14 dB of drive. Fix: small
   switches. The array switches are 1.5 um a unit, because 2.5 um gave 5% less current at code 63
   at ss_hot with the same noise figure, and the reverser switches are 125 um, which sets the
   noise figure at ff_hot against the range at ss_hot (2.10). That leaves about 10 ohm of switch
   resistance in the loop at tt against the 1.5 ohm target.

2.4 Angle between the I and Q vectors up to 52 degrees from quadrature
   Cause: two effects, found with the two-port evaluator of 2.10. The loaded split is in
   quadrature only where the time constants of its two arms are equal, and equal amplitudes at
   every corner need a shorter RC arm, so the axis vectors sit 8 to 26 degrees from quadrature.
   With both codes high, the loop current returns through the on units into both split outputs,
   so each output moves with the other axis's code, and the grid corner at codes 63/63 adds 18
   to 27 degrees (tt and ss_hot). The code-dependent divider input (2.8) turned the RC arm by
   only 7 degrees. Not fixed. The worst-phase suppression, which the angle limits together with
   the current, is what the split is sized for.

2.5 Sizing attempts
   The table below records each sizing of the canceller loop. Rows E are the ideal-element
   estimate (numpy phasor model of the loop with L1, L2 and a stand-in LNA input), rows T are the
   ``canceller`` bench on transistors. Range is the largest leakage, in dB above -23 dBm, that
   code 63 cancels on the weaker axis at the worst corner run.

   ======== ====== ======= =============================== ================== ========== =========
   Attempt  L3     Unit    RC-CR                           Switches           Range      R_r
   ======== ====== ======= =============================== ================== ========== =========
   E1       2.6 nH 52 fF   114 ohm, 0.28 pF, 1.23 pF, 74   0.6 + 0.4 ohm      +6.8 dB    15 ohm
   E2       6.2 nH 30.6 fF 105 ohm, 2.04 pF, 43 ohm        as E1              +3.4 dB    10-12 ohm
   E3       6.1 nH 21 fF   80 ohm, 2.2 pF, 43 ohm          110 um, 2.5 um     +0.9 dB    15-17 ohm
   T1       6 nH   21.1 fF as E3                           as E3              -2.6 dB    13-17 ohm
   T2       5 nH   21.1 fF as E3                           as E3              -0.8 dB    19-28 ohm
   A3       4.4 nH 21.1 fF 70 ohm, 1.9 pF, 44 ohm          125 um, 2.3 um     +1.1 dB    22-37 ohm
   T3       5.5 nH 21.1 fF as E3                           as E3              below 0 dB 15-23 ohm
   ======== ====== ======= =============================== ================== ========== =========

   E1 ignores the resonance rule and lets the loop resonance cross the band. E2 holds the
   resonance out of 1.8 to 2.3 GHz at every code. E3 adds the switch capacitance. T1 resonated
   at 1.32 to 1.62 GHz, which left room to raise it. T2 (5 nH) gained about 2 dB of range at every
   corner and lost 6 to 10 ohm of reflected resistance. A3 relaxed the resonance rule: at ff_cold
   two code corners with the Q code at 63 resonate at 1.80 and 1.84 GHz. It gained about 2 dB of
   range at ss_hot over T2 but left the noise figure at ss_hot at 5.55 dB, over the 5.5 dB limit
   (``rx``, ss_hot); with 140 um reverser switches (A3b) it reached 5.48 dB with +0.9 dB of range.
   Neither comes near the +6 dB and margin that the search row needs on one axis at the worst
   corner, so T2, which keeps more noise-figure margin, stays in the design. The range of A3 at
   tt and ss_hot comes from a transistor-level AC evaluator of the loop that agreed with the
   ``canceller`` bench within 0.15 dB where both were run.

2.6 Noise figure over the limit at ff_hot
   Cause: with T2 (L3 5 nH) the whole sign-off run gave a noise figure of 5.79 dB at ff_hot
   (``rx``, worst quadrant), 3.26 dB with the primary open plus a 2.53 dB penalty. At the fast
   capacitor corner the loop resonance rises towards the band and the loop reflects 29 ohm into
   L2. Fix: L3 5.5 nH (r3 13.82 ohm for Q 5). T1 (6 nH) gave 5.23 dB at ff_hot but only 13.8 dB of
   suppression at ss_hot, with the I code at 63 (``cancel``). 5.5 nH gave 5.48 dB at ff_hot,
   21.0 dB of suppression at ss_hot with the I code at 63 and 29.8 dB at ss_cold. Both limits are
   met with little margin; the range of this loop is the open problem of the design.

2.7 Noise-figure penalty against amplitude range
   Stronger loops buy range at the cost of the resistance they reflect into L2. The table below
   is from the ``canceller`` bench (range) and the ``rx`` bench at tt (the rest), on transistors.
   Range is the largest leakage above -23 dBm that code 63 cancels on the weaker axis at tt.
   S1 and S2 are points beyond A3: S1 has L3 3.6 nH, 62 ohm, 2.0 pF and 45 ohm in the RC-CR,
   140 um reverser switches and 2.25 um a unit; S2 is S1 with a 2.5 um unit switch, whose loop
   resonance (2.02 to 2.34 GHz) crossed into the band.

   ======== ========== ============ ======== ======= ========
   Loop     Range tt   NF penalty   NF       Gain    S11
   ======== ========== ============ ======== ======= ========
   T1       -0.6 dB    1.49 dB      4.25 dB  15.3 dB -10.8 dB
   T3       +0.3 dB    1.65 dB      4.41 dB  15.1 dB -10.8 dB
   T2       +1.4 dB    1.87 dB      4.63 dB  14.8 dB -10.9 dB
   A3       +2.0 dB    2.15 dB      4.91 dB  14.5 dB -10.9 dB
   S1       +2.9 dB    2.77 dB      5.53 dB  13.7 dB -11.3 dB
   S2       +0.5 dB    3.12 dB      5.87 dB  13.2 dB -12.2 dB
   ======== ========== ============ ======== ======= ========

   Up to S1 each decibel of range costs about 0.35 dB of noise-figure penalty, and S1 already
   misses the 5.5 dB noise figure at tt and ss_hot. No loop reaches the 19 dB search over +6 dB
   of leakage, and none comes near the 0.3 dB penalty. The best penalty is that of T1, 1.49 dB.
   The A3 range at tt is from the evaluator described above. T3, the loop of the first cut, is
   described in 2.6; its nominal code is 63 on both axes at ss_cold and ss_hot, so the nominal
   leakage is cancelled there only where both axes contribute.

2.8 Divider input moving with code
   Cause: an on unit reaches ground only through ``top`` and the loop, and at full scale ``top``
   carries about half of ``in``, so the unit loads ``in`` with about half its capacitance. The
   dummy that replaced it when off was one unit to ``vss``, so the input fell from 2.04 pF at code
   0 to 1.47 pF plus 17 ohm at code 63 and turned the RC arm by 7 degrees. Fix: each dummy unit
   is two units in series, with a 55 kohm bleed on the middle node. The RC arm now turns by 1
   degree over the I code at tt (two-port evaluator of 2.10, schematic).

2.9 Match centred with the loop closed
   Scaling L1 by 0.85 to 1.08 with the 2:4 ratio kept moved the noise figure at the calibrated
   code by less than 0.02 dB at tt and ff_hot, and the closed-loop S11 at tt is already -10.9 dB.
   A smaller gate-source capacitor in ``lna_core`` (12 um instead of 14.7 um) lowered the noise
   figure by 0.1 dB at ff_hot, but it moves the match away from centre (S11 -8.1 dB at tt), so it
   was not taken and ``lna_core`` is unchanged. The 0.2 dB that a centred match was expected to
   free is not available from the lumped elements (rx small-signal deck at code 35/25,
   schematic).

2.10 Range attempts
   The attempts below start from the first cut (T3 of 2.5) and are judged at the two corners
   that bound the design: ss_hot for range and ff_hot for the noise figure. Each row changes the
   one before it, except the X rows, which are branches that were not kept. The columns are:

   - FOM: I3^2/R_r in mA^2/ohm, at tt.
   - I63 tt, I63 ss_hot: the L3 current at code 63 over the current that cancels the nominal
     leakage, weaker axis. This ratio is not rounded to a code, so it can fall below 1.
   - Angle: worst distance of the I and Q vectors from quadrature over the axis sweeps and the
     code grid, at tt and at ss_hot.
   - NF, pen.: noise figure and its penalty over the open primary, at tt and at ff_hot.
   - Supp.: worst AC suppression of the nominal leakage at the load over 16 phases at ss_hot,
     the worst corner of every row, each phase at the best code of a scan of the whole code
     plane followed by a local search.

   ==== =============================== ===== ====== ====== ======= ========== =========== =====
   Row  Change                          FOM   I63 tt I63 ss Angle   NF tt      NF ff_hot   Supp.
   ==== =============================== ===== ====== ====== ======= ========== =========== =====
   A0   first cut (T3)                  0.053 1.07   0.82   35, 46  4.41, 1.65 5.48, 2.22  14.5
   A1   dummy of two units in series    0.055 1.10   0.82   37, 48  4.35, 1.59 5.45, 2.19  14.7
   A2   RC arm 80 to 50 ohm             0.054 1.05   0.94   38, 47  4.34, 1.58 5.44, 2.18  20.0
   A3   unit switch 2.5 to 1.5 um,      0.060 1.06   0.95   40, 50  4.31, 1.55 5.34, 2.08  19.4
        reverser 110 to 125 um
   A4   split 65 ohm, 1.8 pF, 70 ohm    0.066 1.12   1.00   43, 52  4.32, 1.56 5.35, 2.09  25.8
   X1   A2 with L3 5 nH                 0.059 1.18   1.04   36, 46  4.59, 1.83 5.77, 2.51  40.3
   X2   A2 with reverser 150 um         0.053 0.90   0.83   37, 45  4.12, 1.36 5.13, 1.87  --  
   X3   A2 with split 35 ohm, 3.2 pF,   0.068 1.17   0.99   50, 56  4.34, 1.58 5.44, 2.18  16.4
        50 ohm
   ==== =============================== ===== ====== ====== ======= ========== =========== =====

   FOM, current ratios and angles come from a two-port AC evaluator that joins the Thevenin
   source of the canceller network at L3 (every code pair) to the L2 side seen from L3, both on
   the kit models, and agreed with the ``canceller`` bench's I3 within 1% and its angle within
   0.3 degrees where both were run. Its R_r is taken at a code near the nominal current on the I
   axis. The suppression uses the same two-port with the whole receive path, which agreed with
   direct AC of the whole front end within 0.3% of the load voltage. The noise figures of A0,
   A3 and A4 come from the ``rx`` bench (worst of the four quadrants' trimmed codes), the others
   from the same small-signal deck at codes 35/25. The suppression of X2 was not run, since its
   current at ss_hot is that of A0. All figures are schematic.

   A4 is the design. The ``canceller`` bench gives it an I3^2/R_r of 0.064 at tt and 0.061 at
   ss_hot (R_r 16.3 and 15.1 ohm at the calibrated pairs), against 0.057 on the first cut and
   the 0.39 that 2.6 times the nominal current would need. Its code-63 current over the nominal
   is 1.09 at tt and 1.00 at ss_hot, where the nominal code is 63 on both axes, so the range
   row's 2.6 is far out of reach. Every lever moved range and noise figure together at about
   the 0.35 dB a dB of 2.7: the reverser width (X2 against A2), L3 (X1) and the RC-CR level.
   X1 shows what range costs. L3 at 5 nH holds 40.3 dB at ss_hot but puts the noise figure at
   ff_hot at 5.77 dB, over the limit.
   What did pay was the balance of the corners. The RC arm was the weak axis at ss_hot and the
   loop reflects most resistance at ff_hot, so a split that gives both axes equal current at
   ss_hot (A2, A4), and narrower array switches (A3), bought 11 dB of worst-phase suppression at
   ss_hot with the noise figure at ff_hot 0.13 dB lower. The split of X3 had more current on both
   axes but put the vectors 56 degrees from quadrature at ss_hot and lost 4 dB of suppression,
   so the angle, not the current alone, sets the worst phase. A4 holds 25.8 dB at ss_hot, 32.7
   dB at ff_hot, 33.3 dB at ff_cold, 39.9 dB at tt and 40.7 dB at ss_cold. The AC trim of the
   ``cancel`` bench, at its own 16 phases, gives 23.8 dB at ss_hot (leakage at 57.2 degrees,
   codes 63/-28), so the worst phase lies between the evaluator's phases, and the whole circuit
   with the search logic holds 22.8 dB at that phase (``cancel``, ss_hot). The noise figure at
   ff_hot, 5.345 dB, is at the 5.35 dB allowance for the layout. The loop resonance stays between
   1.36 and 1.66 GHz over the five corners, with each axis at code 0 and 63. The range allowance (1 dB above
   need at the worst corner) is not met.

2.11 Range lost to the drawn cells
   Cause: the drawn ``cap_dac`` carries about 200 fF of wiring on ``top`` and up to 130 fF on a
   bottom-plate net, against the 20 fF and 12 fF that the schematic estimated, and the drawn
   ``lna_core`` raises the noise figure with the primary open by 0.26 dB at ff_hot. With the
   three drawn cells extracted and A4 otherwise unchanged, the worst-phase AC suppression at
   ss_hot falls from 25.8 to 12.9 dB (evaluator of 2.10), the code-63 current at tt is the
   nominal (``canceller``, tt: ratio 1.00, nominal codes 62 and 63, I3^2/R_r 0.052), and the
   noise figure at ff_hot is 5.23 dB (``rx``, ff_hot), because the weaker loop reflects less.
   L3 at 5.2 nH gave 15.2 dB at ss_hot, and L3 at 4.8 nH gave 20.5 dB with a noise figure of
   5.55 dB at ff_hot (small-signal deck at codes 35/25), so no L3 holds both rows on the
   extracted cells. Less wiring on ``top`` and the bottom plates of ``cap_dac`` is the
   cheapest recovery, since every femtofarad there is lost from the divider.

   The whole circuit on the extracted core with A4 (``signoff sim signoff/becanto.toml
   cancel``, all five corners, merged extraction of 4.8) gave the figures below, each at the
   worst of the 16 leakage phases. One code ends at full scale at every corner, so the residual
   there is the range shortfall, not the search.

   ======== ========= =========== ============= ========== =========
   Corner   Phase     Final code  AC optimum    Held       cancel
   ======== ========= =========== ============= ========== =========
   tt       358 deg   31, -63     17.6 dB       17.4 dB    16.9 dB
   ss_cold  45 deg    63, -28     16.0 dB       15.8 dB    15.2 dB
   ss_hot   47 deg    63, -28     12.5 dB       12.4 dB    12.0 dB
   ff_cold  11 deg    25, -63     25.8 dB       25.5 dB    23.8 dB
   ff_hot   193 deg   -27, 63     18.6 dB       18.4 dB    17.6 dB
   ======== ========= =========== ============= ========== =========

   The attempts below start from A4 with the three drawn cells extracted (B0). Each row changes
   the one before it, except the X rows, which are branches that were not kept. Top is the
   wiring capacitance of ``top`` in the merged extraction of ``cap_dac``. NF is the ``rx`` bench
   at ff_hot (worst of the four quadrants' trimmed codes). Supp. is the worst AC suppression over
   the 16 leakage phases of the ``cancel`` bench at ss_hot, from its AC trim alone
   (``trim.trims_at_phases`` through a scratch command bench, ``signoff sim``). Every figure is
   from the extracted core, with the cells that are not drawn on their schematics.

   ==== ======================================= ======== ========= ========
   Row  Change                                  Top      NF ff_hot Supp.
   ==== ======================================= ======== ========= ========
   B0   A4 with the drawn cells                 198 fF   5.23 dB   12.6 dB
   B1   signal bits in the four middle rows     143 fF   --        --
   B2   ``top`` on metal5 straps (5.9)          129 fF   5.27 dB   14.4 dB
   B3   L3 5.5 to 5.2 nH                        129 fF   5.42 dB   17.1 dB
   X4   B2 with L3 5.0 nH                       129 fF   5.53 dB   --
   X5   B3 with RC arm 68.6 to 56.7 ohm, CR     129 fF   5.41 dB   16.1 dB
        arm 1.8 to 2.2 pF and 56.9 to 60.4 ohm
   X6   B3 with RC arm 68.6 to 75.5 ohm         129 fF   --        15.8 dB
   ==== ======================================= ======== ========= ========

   B1 was only extracted. The noise figure and suppression of B2 come from its first draw with
   the strap 0.5 um lower (131 fF on ``top``, 5.10), and the suppression of X4 was not run,
   since its noise figure is over the limit. The resistances of X5 are the kit model's at tt.
   Two scratch runs on B0 bounded the layout alone: scaling the wiring of ``top`` to everything but its own bottom
   plates by 0.3 (70 fF less) gave 13.6 dB at ss_hot, and scaling the wiring of ``in`` and of
   every bottom-plate and dummy net to all but its own plates by 0.3 (350 fF less) gave
   14.5 dB.

   The drawn wiring was worth 1.9 dB at ss_hot (B2), and the noise figure it freed bought 2.7 dB
   more through L3 (B3). L3 cannot go lower, since 5.0 nH puts the noise figure at ff_hot over
   the limit (X4). A split with more drive (X5) strengthened both axes, so the phases on the
   axes gained about 4 dB at ss_hot, but it turned the RC arm towards the Q vector, and the
   worst phases, which lie in the opposite-sign quadrants with one code at 63 and the other
   near 31, lost 0.9 to 1.4 dB. A scan of the split on the fitted code that each axis and bisector needs
   at ss_hot and ff_hot (the trim's probes, ``trim.null_phases``) had ranked X5 best, so that
   fit does not predict the worst phase and is not recorded as a figure. Turning the RC arm the
   other way (X6, 75.5 ohm interpolated from the kit model's values at tt) cost the I axis more
   amplitude than the angle gained, with the worst phase at 48 degrees and the I code at 63, so
   the RC arm of B3 lies near the best for ss_hot. B3 is the design.

   B3 on the extracted core gives the figures below, each at the worst of the 16 leakage phases.
   The AC optimum comes from the scratch AC bench at each corner, and the last two columns from
   the whole ``cancel`` bench with the search logic (``signoff sim signoff/becanto.toml cancel
   --corner ss_hot`` and ``--corner tt``), which was run at those two corners. The noise figure is 5.42 dB at ff_hot and
   5.37 dB at ss_hot, and the gain 13.27 dB at ff_hot and 13.40 dB at ss_hot (``rx``). The
   supply power is 11.17 mW at tt and 9.63 mW at ss_hot (``cancel``). The ``canceller`` bench gives I3^2/R_r of
   0.061 at tt and 0.057 at ss_hot (R_r 15.3 and 14.5 ohm), against 0.052 at tt for B0, with
   nominal codes 58 and 63 at tt, so its current ratio is still 1.00.

   ======== ========= =========== ============= ========== =========
   Corner   Phase     Code        AC optimum    Held       cancel
   ======== ========= =========== ============= ========== =========
   tt       2 deg     27, -63     31.3 dB       30.5 dB    27.5 dB
   ss_cold  351 deg   29, -63     24.5 dB       --         --
   ss_hot   50 deg    63, -29     17.1 dB       16.9 dB    16.2 dB
   ff_cold  73 deg    42, -16     34.6 dB       --         --
   ff_hot   100 deg   46, 3       34.8 dB       --         --
   ======== ========= =========== ============= ========== =========

   The codes at tt and ss_hot are the search's final codes (the AC optimum at ss_hot is 63,
   -30), and at the other corners the AC optimum. ss_hot still misses the 18 dB row by 1.8 dB with the I code at full
   scale, so the range shortfall at ss_hot is not fixed. The other corners hold 24.5 dB or more
   by AC. The noise figure at ff_hot leaves no room to lower L3 further, and the worst phases
   at ss_hot lie where the I and Q vectors subtract, so the next lever is the angle between
   them at ss_hot (2.4), not the drive. L3 at 5.0 nH, paid for by the LNA bias of 2.13,
   later brought ss_hot over the row.

2.12 Noise figure over the limit at ff_hot_low
   The crossing run (``make crossings``, doc/crossings.rst) gives a noise figure of 5.55 dB at
   ff_hot_low (ff, 85 C, 1.62 V) against the 5.5 dB limit, and 5.60 and 5.68 dB with the two
   mismatch samples. Cause: fast transistors at the low supply and 85 C give the least gain,
   and L3 at 5.2 nH (B3 of 2.11) reflects more resistance into L2 than the 5.5 nH before it,
   which gave 5.37 dB at that corner with the earlier ``cap_dac``. Cancellation at ss_hot needs
   the lower L3 and the noise figure at ff_hot_low the higher, so no L3 holds both with a fixed
   LNA current. Fix: the LNA current rises with temperature (2.13), which pays for L3 at 5.0 nH.

2.13 Noise-figure margin from the LNA bias
   The LNA core current was mirrored from the fixed 100 uA reference, so gm fell at 85 C and the
   hot fast corners set the noise figure. The attempts below buy noise-figure margin in ``bias``
   and spend it on a lower L3. Each row changes the one before it, except the X row, which is a
   branch that was not kept. The columns are:

   - Core: current of the LNA core at its operating point, at tt and at ff_hot.
   - Power: supply power at tt, the ``cancel`` figure of C0 (10.85 mW) plus the change of the
     operating-point supply power at tt.
   - NF: ``rx`` at ff_hot and at ff_hot_low (the crossing of ``make crossings``), worst of the
     four quadrants' trimmed codes.
   - Gain: least ``rx`` gain over the corners run.
   - Supp.: worst AC suppression over the 16 leakage phases of the ``cancel`` bench at ss_hot,
     from its own AC trim.

   ==== ================================ ========== ======== ========== ========== =========== ====== ========
   Row  Change                           Core       Power    NF ff_hot  NF         Gain        L3     Supp.
                                                                        ff_hot_low
   ==== ================================ ========== ======== ========== ========== =========== ====== ========
   C0   B3 of 2.11                       5.13, 5.71 10.85 mW 5.42 dB    5.55 dB    12.76 dB    5.2 nH 17.1 dB
   X7   xp1 16 to 17 units (106 uA)      5.45, 6.05 11.42 mW 5.35 dB    5.48 dB    13.06 dB    5.2 nH --
   C1   LNA current from a loop of its   5.12, 7.41 10.91 mW 5.24 dB    5.37 dB    13.11 dB    5.0 nH --
        own (xn3 to xp5, xr3 13 um)
   C2   xr3 13 to 12.4 um                5.35, 7.75 11.34 mW 5.19 dB    5.32 dB    13.38 dB    5.0 nH 19.85 dB
   ==== ================================ ========== ======== ========== ========== =========== ====== ========

   The core currents and the power change come from the operating point of the whole front end
   (scratch command bench through ``signoff sim``), the rest from ``signoff sim`` with ``rx`` and
   ``cancel``, on the extracted core. The figures of X7 come from the ``rx`` procedure run by a
   scratch command bench on an edited copy of the netlist; on C1 that procedure and the ``rx``
   bench agreed to the third decimal. The gain column of C0 is ff_hot_low from the crossing run,
   of X7 ff_hot_low, and of C1 and C2 ss_hot.

   X7 spends the power allowance on a fixed current. Six percent more current bought 0.07 dB at
   both hot fast corners, the slope of 0.01 dB a percent that a sweep of the mirror ratio gave
   (25% more current, 0.25 dB), which is just enough for the 5.35 dB allowance at ff_hot with L3
   unchanged, and leaves nothing to pay for a lower L3.

   C1 takes the LNA current from a beta-multiplier loop in ``bias``: xn3 and four times its width
   in xn4 at the same gate voltage, with the Vgs difference across xr3, and a PMOS mirror that
   closes the loop. The branch current is near kT/q over xr3 in moderate inversion, so it rises
   with temperature and falls with the resistor corner. The core current rises by 30% at ff_hot and
   28% at ff_hot_low against C0, because the fast corners take the low resistor, and falls by 24%
   at ss_cold (3.63 mA). L3 at 5.0 nH costs 0.12 dB at ff_hot (small-signal deck at codes 35/25),
   which C1's current more than repays: 5.24 dB at ff_hot and 5.37 dB at ff_hot_low. C1 left ss_hot
   at 5.49 dB against the 5.5 dB limit. Cause: ss_hot takes the high resistor, so the loop gave
   3.4% less core current there than the fixed mirror (4.77 against 4.94 mA), while L3 at 5.0 nH
   reflects more resistance into L2.

   C2 shortens xr3 to raise the current by about 4% at every corner, within the power
   allowance, which puts the noise figure at ss_hot at 5.42 dB. The LNA bias hardly moves the
   cancellation: L3 at 5.0 nH with C0's fixed mirror gave the same worst phase, codes and
   suppression at ss_hot as C2 (52.7 degrees, codes 63 and -30, 19.85 dB) and within 0.1 dB of
   it at every other phase, so C1 was not trimmed on its own. C2 is the design.

   C2 gives the figures below (``signoff sim benches/crossings.toml rx``, extracted core). The
   crossings config holds the five sign-off corners and ff_hot_low.

   ============ ======== ======== ========== ========= ==========
   Corner       Gain     NF       NF open    S11       Core
   ============ ======== ======== ========== ========= ==========
   tt           15.03 dB 4.48 dB  2.98 dB    -14.1 dB  5.35 mA
   ss_cold      13.69 dB 3.91 dB  2.74 dB    -15.8 dB  3.79 mA
   ss_hot       13.38 dB 5.42 dB  3.92 dB    -16.2 dB  4.98 mA
   ff_cold      15.69 dB 3.48 dB  2.10 dB    -10.9 dB  6.05 mA
   ff_hot       14.60 dB 5.19 dB  3.25 dB    -12.4 dB  7.75 mA
   ff_hot_low   14.02 dB 5.32 dB  3.34 dB    -13.1 dB  7.22 mA
   ============ ======== ======== ========== ========= ==========

   The whole ``cancel`` bench at ss_hot (``signoff sim signoff/becanto.toml cancel --corner
   ss_hot``, extracted core) holds 18.3 dB at the worst of the 16 leakage phases (52.7 degrees,
   final codes 63 and -29), 19.4 dB at the held code and 19.85 dB by AC, against 16.2 dB with C0,
   and draws 9.58 mW there. The model error is 0.31 dB and the held fit 0.029. The I code still
   ends at full scale at that phase, so the 0.3 dB over the 18 dB row is range bought by L3, not
   search margin. The least mu is 1.028 at ss_hot and the autozero phase margin 102 degrees or more
   (``stability`` at all five corners). IIP3 is -4.66 dBm at ss_cold, where the loop gives the
   least current, -5.16 dBm at ss_hot and -7.21 dBm at ff_cold (``iip3``). The AC trim of the
   ``cancel`` bench at tt holds 33.8 dB at its worst phase (266 degrees, codes -54 and 0), and the
   whole bench there 23.6 dB (final codes -51 and -1, 22.6 dB held) at 11.34 mW. With the
   two mismatch samples of ``make crossings`` the noise figure reaches 5.39 dB at ff_hot_low and
   5.25 dB at ff_passive_high, where the gain falls to 13.0 dB (``rx``). The gain at ff_hot is 1.3
   dB above C0 at 2.14 GHz, so the level at the detector moves too; ``rank`` and ``curves`` were
   not rerun.

   The clean-clone run of ``make check`` on commit 3ab6a74, with C2 and the comparator of 3.26,
   gave the ``cancel`` figures below at the worst of the 16 leakage phases of each corner
   (extracted core). The supply power at tt is 11.52 mW, 0.17 mW above the run above, which is
   the comparator's larger tail.

   ======== ========= =========== ============= ========== =========
   Corner   Phase     Final code  AC optimum    Held       cancel
   ======== ========= =========== ============= ========== =========
   tt       266 deg   -51, -1     33.8 dB       22.6 dB    23.6 dB
   ss_cold  83 deg    62, -1      30.6 dB       22.0 dB    24.3 dB
   ss_hot   53 deg    63, -29     19.9 dB       19.4 dB    18.3 dB
   ff_cold  276 deg   -35, -3     35.5 dB       26.0 dB    24.9 dB
   ff_hot   278 deg   -44, -1     31.2 dB       27.3 dB    28.2 dB
   ======== ========= =========== ============= ========== =========

   The row is met at every corner, with 0.28 dB to spare at ss_hot, where the I code ends at
   full scale. At tt, ss_cold and ff_cold the search ends 3 to 9 dB short of the AC optimum, and
   at ff_cold it ends on I -35, the flat step of 8.8.

2.14 Suppression lost at the reverser crossing with the other axis at full scale
   Cause: at code 0 a divider's ``top`` reaches vss through the ground switches of its 63 units
   (500 ohm a unit, about 8 ohm together at tt), while ``ref`` is 63 units straight to vss. With
   the other axis at full scale the loop nodes swing, and the reverser moves that resistance from
   one loop node to the other, which changes the other axis's full-scale vector. At ss_hot a step
   of I from 0 to -1 with Q at 63 moves the residual by 3.9 LSB against 0.65 LSB from 0 to +1, and
   a step of Q from 0 to -1 with I at 63 by 6.7 LSB against 1.0 (scratch AC, extracted core). The
   schematic gives 3.9 and 7.2 LSB, so the cause is the circuit, not the layout. Where the
   leakage lies at the end of an axis, the search dithers across the crossing and leaves several
   decibels less than the AC optimum. None of the ``cancel`` bench's 16 phases fell there.

   The ``axes`` bench (4.10) runs the whole circuit at ss_hot with the leakage at the worst phase
   near each axis end whose AC optimum lies at the other axis's crossing. With L3 at 5.0 nH it gave
   16.35 dB at 159.8 degrees, where the search ends on I 0, Q 63 and the AC optimum is 20.3 dB.

   The attempts below start from that design (A0). Each row changes A0, or the row it names. The
   columns are:

   - Gap: the steps of 2.14's first paragraph, I then Q, in LSB.
   - Reach: code-63 transmit part over the leakage part at code 0, +I and +Q axes.
   - Edge: worst AC optimum at ss_hot over the leakage phases whose optimum lies on the edge of
     the code plane away from the axes, from a scratch scan of the 3585 codes within 3 of an edge
     or of a crossing, every 0.5 degrees. At A0 it is the I -63, Q +22 to +24 corner of the
     opposite-sign quadrant, where the two vectors subtract.
   - Axes: the ``axes`` bench at ss_hot, run on the edited netlist.
   - NF: the ``rx`` bench at ss_hot.

   ==== ======================================= ========== ========== ======== ======== ========
   Row  Change                                  Gap        Reach      Edge     Axes     NF
   ==== ======================================= ========== ========== ======== ======== ========
   A0   L3 5.0 nH                               3.9, 6.7   0.94, 0.95 19.6 dB  16.35 dB 5.406 dB
   A1   ``ref`` units to vss through an         1.3, 1.8   0.91, 0.92 16.8 dB  17.72 dB --
        always-on 96 um NMOS
   A2   A1 with the split driving both axes      --         --         15.4 dB  --       --
        harder (xri l 2.4, xcq 33 um,
        xrq l 2.4)
   A3   ground switches xmsg and xmdg twice     1.8, 3.6   0.91, 0.93 17.2 dB  18.44 dB --
        as wide
   A4   A1 with L3 4.8 nH                       --         --         19.0 dB  --       5.517 dB
   A5   A3 with L3 4.8 nH                       1.8, 3.6   0.95, 0.97 20.3 dB  22.94 dB 5.474 dB
   A6   A3 with L3 4.9 nH                       --         --         18.6 dB  --       5.438 dB
   A7   L3 4.8 nH                               3.9, 6.7   0.98, 0.99 24.1 dB  20.07 dB 5.475 dB
   A8   A7 with xr3 12.4 to 11.9 um             3.9, 6.7   0.98, 0.99 24.1 dB  20.06 dB 5.414 dB
   A9   A8 with L3 4.85 nH                      3.9, 6.7   0.97, 0.98 22.7 dB  18.77 dB 5.393 dB
   A10  A8 with L3 4.9 nH                       --         --         --       17.94 dB --
   A11  A9 with xr3 12.15 um                    --         --         --       18.77 dB 5.424 dB
   ==== ======================================= ========== ========== ======== ======== ========

   Every figure is from the extracted core with ``cap_dac`` edited in its merged extraction
   (A1 to A6, not drawn) and the other cells as in the design. A1 and A3 close the gap, but the
   switch in the reference leg adds its resistance to the loop, and the wider ground switches
   load the divider input, so both lose 3 to 4% of reach and 2.4 to 2.9 dB at the opposite-sign
   edge, which falls under the row. Driving the axes harder from the split (A2) turns the vectors
   further apart and loses more at that edge, as X5 of 2.11 did. Reach from L3 pays for either
   loss. A5 closes the gap and holds the axes by 4.9 dB, but its edge is 3.8 dB below that of
   A7, which keeps the gap and holds the axes by 2.1 dB with its edge 4.5 dB higher. A5 would
   also need ``cap_dac`` redrawn.

   A7 left 0.025 dB on the noise figure at ss_hot, and A8 bought it back with about 4% more LNA core
   current (2.13). A8 then failed ``model_error`` at tt: the ``cancel`` bench at tt ended on I -4, Q
   -56, where the transistors' transient left 2.1 dB less than their own AC, and the row gave 2.43
   dB against 2 dB. 0.39 dB of that difference is the detector, which is off in the held clocks and
   on in the AC runs. The rest is the difference of 8.10, whose cause is not found. A9 and A10 raise
   L3 to 4.85 and 4.9 nH, and A10 misses the axes row. A11 is A9 with half of A8's extra current,
   which holds the supply power at 11.77 mW at tt against 11.97 mW for A9 (``cancel``, tt), with
   ``model_error`` 0.35 dB (0.33 dB for A9).

   A11 is the design: L3 4.85 nH (r3 12.19 ohm for Q 5) and xr3 12.15 um. The ``axes`` bench at
   ss_hot gives 18.77 dB, at the +Q end again (159.8 degrees, final code 0, 63, AC 24.05 dB), so
   the gap is not closed and the row is met by the reach that L3 leaves at the axis ends. The
   ``rx`` bench gives a noise figure of 5.424 dB at ss_hot, 5.266 dB at ff_hot and 5.395 dB at
   ff_hot_low, and the ``canceller`` bench a reflected resistance of 21.57 ohm at ff_hot for A9
   (20.22 for A0).

   The clean-clone run of ``make check`` on commit f615ba2 gave the same ``axes`` figure (18.76
   dB at ss_hot, final code -1, 62) and ``cancel`` 34.75 dB at tt, 35.28 dB at ss_cold, 21.21 dB at
   ss_hot, 26.85 dB at ff_cold and 25.89 dB at ff_hot, with ``model_error`` 0.356 dB and 11.71 mW
   at tt, a noise figure of 5.43 dB at ss_hot and a penalty of 2.01 dB at ff_hot. The model's
   ``nominal`` row fell from 22.33 to 20.57 dB at tt, and the planted slip in the CR arm of
   ``quad_split`` now leaves it at 20.71 dB, so that fault is not caught.
   A fault that the model rows catch on this design was not found in this work, and the slip
   stands in ``signoff/pending``. The other figures are in the README.

2.15 Suppression at slow transistors, 1.62 V and 85 C with the passives low
   Cause: with resistors and capacitors low, the RC arm of ``quad_split`` gains and the loaded CR
   arm does not (2.2), so the Q axis is the shorter one at slow transistors, 1.62 V and 85 C
   (``ss_hot_low`` in ``benches/crossings.toml``). The phases that need Q at full scale form two
   narrow bands half a turn apart (on the design, 181 to 192.5 and 2 to 8 degrees lie within 0.5
   dB of the worst AC optimum), which a fixed set of 16 phases can miss, and the crossings ran
   the passives-low case only cold. With L3 at 5.0 nH the row was missed there.
   Fix: the ``circle`` row (4.11) holds the whole circuit at the two leakage phases of least AC
   optimum over the whole circle at ``ss_hot_low``. The design of 2.14 (L3 4.85 nH) gives the Q
   axis a code-63 reach of 0.963 (+Q) and 0.945 (-Q) of the leakage there against 1.358 and 1.341
   for I, and the row gives 18.40 dB (leakage at 185.5 degrees, AC optimum I -11, Q 63 at 20.01 dB,
   search started below the optimum; 18.55, 18.55 and 18.51 dB for the other three searches;
   ``circle``, ss_hot_low, on the files of commit 84392f8). At the rail the search dithers Q
   between 62 and 63, which costs about 1.3 dB; the held code leaves 19.7 dB, against 20.0 dB on
   AC.

   The attempts below change the balance of the split from the design (A11 of 2.14). The AC
   columns are the worst AC optimum over the whole circle in 0.5 degree steps where the best code
   lies at full scale or at a reverser crossing (scratch scan of the codes within 2 of full scale
   or 1 of a crossing, extracted core), with that code. Reach is the code-63 transmit part over
   the leakage at code 0 at ``ss_hot_low``, +I then +Q. NF is the ``rx`` bench at ss_hot
   on the edited netlist.

   ==== ================================ =================== =================== ============= =========
   Row  Change                           AC ss_hot_low       AC ss_hot           Reach         NF ss_hot
   ==== ================================ =================== =================== ============= =========
   A11  design                           20.00 dB (-11, 63)  20.90 dB (0, -63)   1.36, 0.96    5.424 dB
   B1   ``xcq`` 30 to 31.5 um (+10%)     22.63 dB (-15, 63)  20.17 dB (-63, 24)  1.33, 1.00    5.422 dB
   B2   B1 with ``xri`` 62 to 59 ohm     21.80 dB (-17, 63)  19.25 dB (-1, 63)   1.35, 1.00    --
   B3   ``xcq`` 30 to 30.75 um (+5%)     21.27 dB (-13, 63)  18.65 dB (0, -63)   1.34, 0.98    --
   ==== ================================ =================== =================== ============= =========

   A larger CR capacitor lengthens the Q axis at ``ss_hot_low`` by about 4% for 10% of capacitance
   and leaves the noise figure at ss_hot where it was, but it loads the transmit input, shortens
   the I axis at ss_hot by 2% and moves the worst phase there onto the I edge (B1) or onto a
   reverser crossing (B2, B3), where the step of 2.14 makes the figure move by more than 2 dB for
   a 5% change. The design holds the two corners within 0.9 dB of each other on AC, and no change
   of the split's balance raised the lesser of the two, so it is unchanged. In the same scan of
   the design, no phase has its best code at full scale at tt, at the fast corners or at the fast
   crossings, and at ss_cold and ``ss_passive_low`` the worst such phase leaves 38.6 and 31.9 dB
   on AC.

3. Detector and comparator
--------------------------

The detector is a pair of weak-inversion NMOS squarers on the LNA drains, one for each range, AC
coupled with 4.6 Mohm gate bias. Both pairs always conduct, and ``range`` steers their
cascoded currents either into a 2.7 kohm load at ``det`` or to vdd, so ``det`` falls as the
residual grows. The comparator buffers ``det`` with a source follower, stores the preamplifier
offset on 2 pF in unity feedback during ``az``, and decides with a second gain stage, a
StrongARM latch and an SR latch. The table below gives the main sizes as they stand.

=================================== =============================================
Element                             Value
=================================== =============================================
detector bias                       75 uA from ``bias``
low-range pair                      2 x 96 um, L 0.15, about 225 uA at tt
coupling, low range                 1 pF, 0.91 of the drain swing at the gate
high-range attenuator               27 fF into 25 fF and the gate, about 9 dB
gate bias                           4.6 Mohm from a filtered bias node
load and filter at ``det``          2.7 kohm and 0.6 pF, tau near 2 ns at tt
cascode gate ``casc``               two thirds of vdd, held by 4 pF
input followers                     2 x 40 um, 100 uA each
storage capacitors                  1 pF each side
preamplifier                        2 x 160 um, 200 uA tail, 3 kohm loads
autozero switches                   6 um PMOS, outputs 0.3 V below vdd
second stage                        2 x 80 um at L 1, 50 uA tail, 20 kohm loads
=================================== =============================================

3.1 Detector step too small
   Cause: a single pair behind a series range switch, whose switch added about 55 fF at the gate,
   gave 0.44 to 0.87 mV for a 1 dB step. Fix: two pairs that always conduct, one for each range,
   with the range steering their currents to the mirror.

3.2 Detector noise too high, and the drains loaded
   Cause: 0.7 kohm gate-bias resistors gave 470 uV of decision noise and loaded each LNA drain
   with 1.4 kohm. Fix: 0.93 Mohm gate bias and a 93 kohm, 9.8 pF filter on the bias node, so the
   resistor noise is nearly equal in two samples 20 ns apart and cancels. The bias resistors are
   now 4.6 Mohm (3.14).

3.3 High range dead
   Cause: the two pairs shared a tail, and the low pair's rectified current raised the shared
   source by 12 mV. Fix: a tail for each pair.

3.4 Range change kicking the gates
   Cause: the pair drains jumped when the steering switches moved and coupled through Cgd. Fix:
   cascodes on both pairs.

3.5 Comparator never settled in autozero
   Cause: 1 um autozero switches, and a first operating point with ``az`` open. Fix: wider
   transmission-gate switches, and benches start with ``az`` high.

3.6 Offset left after autozero
   Cause: the storage capacitors saw ``det`` on one side and ground on the other, so switch charge
   settled differently. Fix: the reference side carries a copy of the detector's output impedance.
   Both sides now see a source follower instead (3.13).

3.7 Comparator always gave one answer
   Cause: the SR latch loaded the two StrongARM outputs unequally. Fix: a buffer on each output.

3.8 Wrong decisions under mismatch
   Cause: 4 um latch inputs, 7 of 20 seeds failed at tt and the latch stuck at ff_hot. Fix: 32 um
   at L 0.5 latch inputs and 8 um at L 0.5 cross-coupled pairs.

3.9 Thin comparator margin at the hot corners
   Cause: the preamplifier gain is about 7, the stored preamplifier offset reaches the latch at
   unity gain, and the latch inputs sit near 1.3 V where gm/Id is low. At ff_hot the latch input
   difference was of the wrong sign while the decision was right. Reworked in 3.15 to 3.19.

3.10 Wrong decisions under mismatch at ff_hot, ss_cold and ss_hot
   The whole sign-off run gave wrong decisions in 9 of 20 seeds at ff_hot, 4 at ss_cold and 1 at
   ss_hot (``rank``), none at tt and ff_cold. Two causes were found. At ss_cold the preamplifier
   outputs sit near 0.95 V, where both halves of the autozero transmission gate barely conduct,
   so the end of ``az`` still held 30 to 44 mV of the previous decision. At ff_hot the detector
   step is only about 1.4 mV against 436 uV of decision noise, and a systematic offset of about
   0.4 mV referred to ``det`` remains with no mismatch; its source was not found. A reworked
   comparator was tried: 6 kohm preamplifier loads and 10 um PMOS autozero switches, a second gain
   stage and output offset storage into the latch at two thirds of vdd. It cleared seed 14 at
   ss_cold (a scratch deck) but still failed 10 of 20 seeds at ff_hot, so it was not taken. Its
   autozero loop had a phase margin of 103 degrees at tt and 101 at ss_hot (loop broken at the
   preamplifier drains, scratch AC run). Reworked in 3.12 to 3.19.

3.11 Scratch decks disagreed with the sign-off runs
   Cause: signoff runs ngspice with ``ngbehavior=hsa``, and the same mismatch seed gave another
   answer without it. Fix: scratch decks use the same start-up file.

3.12 Rank bench drove the detector 3 dB too hard and gave it time to settle
   Cause: the first ``rank`` deck left L3 open, let the detector settle for 5 to 13 steps after
   each level change, and added its noise through a source and a resistor in series with
   ``det``. Fix: ``benches/rank.py`` trims the codes by AC at the nominal leakage, closes L3 at
   that code with the coupler port terminated in 50 ohm, and makes the first one-decibel
   comparison right after a 20 dB drop (-25 to -45 dBm, then -44 dBm, the order that the
   detector's recovery works against). The decision noise is a ``trrandom`` current from ``det``
   to ground, one draw a step, sized from ``.noise`` of the same circuit (3.20).

3.13 Comparator kicked ``det`` after a large step
   Cause: after a 20 dB step the input capacitor holds about 0.4 V of the old level. When ``az``
   closes, the switch pulls the sample node back and the charge goes into ``det``, which could
   not recover within the 10 ns of ``az`` (1.9 kohm with about 1.7 pF). On the repaired bench
   at tt (seeds 1 and 2) ``det`` moved 4 to 6 mV the wrong way in the first comparison after a
   drop, against a 1.4 mV step, and 3 of 22 decisions were wrong. Fix: a 100 uA source follower
   on ``det`` inside the comparator, and a matched follower on the reference side whose gate
   sits on a filtered divider.

3.14 Detector memory after a strong tone
   Cause: at -25 dBm the pair gates swing about 0.2 V, and their nonlinear capacitance shifts the
   gate level by about 12 mV. What the bias resistors restore while the tone lasts is left as a
   drift once it drops, and this drift goes as the exposure over the square of the gate time
   constant. Under the same tone ``det`` collapses to about 0.1 V, which kicked the cascode gate
   (44 kohm with 0.8 pF), and the pair drains then drifted back through the pair's gate-drain
   capacitance. With the 4 kohm load of 3.16 the two drifts moved ``det`` about 2 mV between
   hold and strobe after a drop, at tt (scratch transient). Fix: 4.6 Mohm gate bias and 1 pF
   coupling, and 4 pF on the cascode gate. The four one-decibel comparisons of a run then agree
   within 0.1 mV.

3.15 Autozero switch off at ss_cold
   Cause: as in 3.10, preamplifier outputs near 0.95 V leave both halves of a transmission gate
   with little overdrive at ss_cold and 1.62 V. Fix: the loads drop only 0.3 V, so the outputs
   sit near vdd and a PMOS switch alone conducts at every corner.

3.16 Mirror noise at the detector output
   Cause: the PMOS mirror that copied the pair current into ``det`` added about as much noise as
   the pair itself. Fix: the steered current goes straight into a resistor load (4 kohm in R1
   and R2, 2.7 kohm with 75 uA of bias in R3). ``det`` now falls
   as the residual grows, so the preamplifier's sample side drives ``outp`` and ``cmp`` still
   goes high when the later sample is larger.

3.17 High range with little step
   Cause: the 14 dB attenuator left the -17 against -17.15 dBm step at 1.0 to 1.3 mV at ff_hot
   with the 4 kohm load, and the high range set the least margin. Fix: the attenuator's lower
   leg is 25 fF instead of 60 fF (R2, about 12 dB), and its upper leg 27 fF instead of 18 fF
   (R3, about 9 dB). At -17 dBm the high range is not compressed (``det`` near 1.5 V at tt in
   R2, 1.56 V with no tone).

3.18 Latch offset with its inputs near vdd
   Cause: with the preamplifier outputs 0.3 V below vdd (3.15) the StrongARM inputs have little
   gm/Id, and its cross-coupled pairs' mismatch is hardly divided down. In the R2 sweep at tt,
   seed 7 decided the wrong way on a preamplifier difference of 10.5 mV in the right direction.
   Fix: a second gain stage of about 10 (80 um pairs at L 1 into 20 kohm) between the
   preamplifier and the latch, whose outputs sit 0.5 V below vdd. Its own offset is not stored,
   and is under 1 mV at its input. The same seed then decided right with 12.3 mV of margin.

3.19 Rework attempts
   The table below gives each attempt on the ``rank`` bench (schematic, mismatch seed 1 unless
   stated). Steps are the least ``det`` step from hold to strobe in the right direction, and the
   noise is the decision noise of the low range.

   ======== ============================================ ========= ========= ======== ========
   Attempt  Change                                       Step tt   Step ff   Noise ff Margin
                                                         low/high  hot       hot      sigma ff
                                                                   low/high           hot
   ======== ============================================ ========= ========= ======== ========
   R0       first cut on the repaired bench              -5.8/-1.7 not run   not run  not run
   R1       4 kohm load, followers, 2 pF storage, PMOS    4.4/2.0   2.0/1.0   684 uV   1.5
            switches, 0.5 pF coupling, 4.6 Mohm bias
   R2       R1 with 1 pF coupling, 12 dB attenuator,      6.5/2.9   3.7/1.6   733 uV   3.4
            120 um tail switch, 100 uA preamplifier
   R3       R2 with a second stage, 9 dB attenuator,      4.6/4.1   3.2/2.6   618 uV   4.1
            75 uA bias into 2.7 kohm and 0.6 pF
   ======== ============================================ ========= ========= ======== ========

   R0 is the first cut at tt, seeds 1 and 2, whose steps went the wrong way after a drop (3.13);
   its margin was -3.5 sigma at tt.
   R1 at ff_hot is from seeds 1 and 2 of the first sweep, with the margin worked out by hand
   from each range's own noise. The sweep of R2 was stopped after 14 seeds at tt, which gave one
   wrong high-range decision (seed 7, 3.18) and a least margin of 4.99 sigma. R3 at tt is seed 7.
   R3 is the design in the cells, and its sweep is in 3.21.

3.20 Decision noise of the rank bench
   ngspice devices are silent in transient, so the noise is an estimate from ``.noise`` with the
   autozero loop closed and the controls static, in each range. The noise at ``det`` is weighted
   by 4 sin^2(pi f 20 ns), the difference between the held and the strobed sample. The noise
   stored across the preamplifier inputs is counted twice, once as sampled when ``az`` opens and
   once for the open preamplifier at the strobe, whose input noise in its own bandwidth is no
   more than what the closed loop stores. The current into ``det`` carries the total over
   sqrt 2 divided by the resistance at ``det``, since each comparison sees two independent draws,
   and takes the larger of the two ranges. ``.noise`` is linear about the operating point with no
   tone, so the beat of the LNA's noise with the tone at the drains is not included. The
   preamplifier gain that refers the margin to ``det`` is an AC run at 1 MHz with ``az`` open
   (3.3 at tt, 2.8 at ff_hot); the transient steps agree with it within 10%.

   A 20 ps largest step was checked once against 10 ps on R1 at tt, seed 1: the least low-range
   step was 4.424 mV against 4.427 mV. A 40 ps step gave 3.17 mV and is not used.

3.21 Sweep of the design
   The table below gives the ``rank`` bench on R3 with 20 mismatch seeds at each corner
   (``signoff sim signoff/becanto.toml rank --samples 20``, schematic). Runs with errors count
   the seeds with any wrong decision. The margin is ``margin_sigma``, the least preamplifier
   margin referred to ``det`` over that range's decision noise.

   ======== ============ ============ ============= ============ ============ ============
   Corner   Runs with    Least        Least margin  Low-range    High-range   Noise, low
            errors       margin       at the        step         step         range
                                      preamplifier
   ======== ============ ============ ============= ============ ============ ============
   tt       0 of 20      5.24 sigma   9.1 mV        4.2-5.8 mV   3.7-4.9 mV   534-571 uV
   ss_cold  0 of 20      6.70 sigma   11.9 mV       4.5-6.5 mV   3.7-5.5 mV   454-497 uV
   ss_hot   0 of 20      0.85 sigma   1.6 mV        2.5-3.5 mV   2.3-3.0 mV   563-593 uV
   ff_cold  0 of 20      8.72 sigma   10.8 mV       5.3-7.0 mV   4.1-5.4 mV   513-558 uV
   ff_hot   0 of 20      2.45 sigma   3.8 mV        2.6-3.2 mV   2.1-2.6 mV   598-621 uV
   ======== ============ ============ ============= ============ ============ ============

   One run took 67 to 128 s on one core (mean 99 s at tt, 101 s at ss_cold, 83 s at ss_hot,
   106 s at ff_cold and 86 s at ff_hot), of which the transient took 61 to 74 s on average and
   the AC trim about 20 s. The 100 runs took 158 minutes of one core. The sweep ran before the
   resized reverser and cap_dac were merged. After them, tt seeds 1 and 2 gave no wrong decision
   and a least margin of 6.26 sigma, at the trimmed code I 38, Q -46 (schematic).

   Seed 11 has the least margin at tt, ss_cold, ss_hot and ff_cold, and seed 5 at ff_hot. At
   ss_hot the least margin of a run is that of the first comparison after the drop in 18 of 20
   seeds (3.22); at the other corners it is mostly that of the first high-range comparison. The stored offset (``offset_mv``) moved from -2.3 to +2.3 mV over the seeds, which
   shows that each sample's mismatch reaches the bench.

3.22 Autozero loop not settled after a 20 dB drop at the hot corners
   At ss_hot the preamplifier output difference kept moving after ``az`` opened in the first
   comparison after the drop, by about -3.8 mV in 10 ns on seed 2, while ``det`` held still and
   the comparisons that followed did not drift. The drift takes the margin of that comparison in
   one direction only, which is why the rising comparison after the drop had the least margin at
   ss_hot.

   Cause: the common mode of the two stored inputs had not settled at the hold. A scratch rerun
   of the ``rank`` transient at ss_hot, seed 2 (code I 63, Q -52, the comparator and detector as
   in 3.21, extracted core), with every comparator node written out, gave the sequence below.

   * At -25 dBm ``det`` sits at 0.21 V, below the follower's threshold, so ``fin`` falls to
     5 mV. When the tone drops ``det`` rises to 0.93 V and ``fin`` to 0.24 V, which lifts
     ``sample`` by 200 mV while ``az`` is open. ``ref`` moves by 8 mV.
   * Once ``az`` closes, ``sample`` - ``ref`` settles with a time constant of 2 to 4 ns (84 mV
     0.5 ns after the close, 0.2 mV at the hold). The common mode of the two gates has no loop,
     because the tail is a current source (the ``stability`` bench gives a common-mode loop gain
     under 0.04), and relaxes only through the switches into the 6 kohm loads, with a time
     constant near 20 ns. At the hold both gates still sat about 33 mV above their level and
     fell by 1.6 and 1.5 mV/ns, which drove about 4 uA through each switch into the loads.
   * When ``az`` opens these currents stop. The outputs fall by 29 mV in common mode within
     about 5 ns, and their difference moves from -0.4 to -4.3 mV, since the two switch currents
     differ by about 10%. Over the same 10 ns ``sample`` - ``ref`` stays within 0.3 mV (switch
     charge injection), and ``det``, ``fin`` and ``frr`` hold still.

   The follower and the switch charge injection are therefore not the cause, and the
   preamplifier's own output settles within a few nanoseconds once the switch currents stop.
   Fix: 1 pF storage capacitors and a 200 uA tail into 3 kohm loads. Each gate then carries
   about 1.3 pF instead of 2.3 pF into half the load, so the common mode should settle about
   four times faster (an estimate, not measured). The attempts are in 3.26.

3.23 Operating point and loop checks
   The detector cascode has a drain-source voltage of 0.48 V at ss_cold and 1.62 V in the low
   range and 0.49 V in the high range (scratch operating point, seed 1, schematic). The autozero loop of the preamplifier is
   broken at both feedback switches (``xsap`` between ``sample`` and ``outp``, ``xsrp`` between
   ``ref`` and ``outn``) by a voltage source in series at the drain side of each switch, driven
   in antiphase, with ``az`` closed. Its phase margin is 107 to 113 degrees over the five corners
   (scratch AC, seed 1, schematic), with unity gain between 210 and 500 MHz. The ``stability``
   bench, which breaks the loop at the same switches, gave 110.25 degrees at tt in differential
   mode and a common-mode loop gain under 0.04. At tt the detector draws 376 uA including its bias branch
   (0.68 mW) and the comparator 416 uA (0.75 mW), from the operating point. These figures
   predate the comparator of 3.26, which gave 106.51 degrees at tt. The whole front end
   draws 0.19 mA more at its operating point than the first cut, about 0.34 mW.

3.24 Detector enable
   The search logic drives ``den``. It follows ``en`` without a register, so the detector's tails
   turn on at the edge of ``en``, and it falls with ``en`` or once ``done`` is asserted. The first
   hold of a search comes 40 ns after ``en`` rises (the load on the next falling edge, then clock
   A), while the pair gates, which sit on 4.6 Mohm, take up the charge moved by the tail turn-on
   over several microseconds. Every comparison of a search therefore falls inside that settling.
   In a scratch run at tt (schematic detector, extracted core before the redraw of ``cap_dac``, no
   tone, codes 0, low range, ``den`` rising at 100 ns) ``det`` fell from 1.80 V to 1.405 V within
   10 ns, then by 26 mV more in the first microsecond, and it was still falling at 8 us (1.250 V).
   Over the 20 ns from a hold to its strobe ``det`` fell by 0.73 mV in the first comparison and
   0.56 mV in the sixteenth. With the tone of the ``cancel`` bench at its start code (I 33, Q -59,
   leakage at 358 degrees) and the codes held, it fell by 0.87 mV in the first comparison and 0.66
   mV in the sixteenth. A falling ``det`` reads as a larger residual, so each comparison early in
   a search is biased toward ``cmp`` = 1 by about half of one LSB step near the trim (1.1 to 1.6
   mV at ``det``, estimated from two I steps of the ``cancel`` transient at tt less this drift),
   and by about the whole step between -45 and -44 dBm. Far from the null the code step outweighs
   the drift. Near it the bias makes an axis turn back after a step that helped, which costs steps
   but not the end code, because the search ends on the better of its last two codes. A search
   that must rank one LSB at -45 dBm from its first comparison needs ``en`` high for several
   microseconds first, or tails that stay on while ``den`` gates the comparator only. The
   ``cancel`` bench at tt, with ``den`` from the logic and the resting ``az`` of 3.25, gave 27.14
   dB at I 26, Q -63 (leakage at 2 degrees, 29.8 dB in the last held clock, ``signoff sim
   signoff/becanto.toml cancel --corner tt``, extracted core with the redrawn ``cap_dac`` and L3
   at 5.2 nH), against 27.5 dB with ``den`` held high (2.11). With the earlier ``cap_dac`` it gave
   16.54 dB at I 30, Q -63 both with and without the resting ``az``, along the same path of codes,
   against 16.9 dB with ``den`` held high.

3.25 First comparison after den decided by the comparator's recovery
   Cause: when ``den`` rose the tails turned on and ``det`` swung from 1.80 V down to 0.16 V and
   back to 1.31 V within 30 ns. The autozero switches were open from reset to the first ``az``
   window, so the preamplifier sat saturated (598 mV between its outputs) until ``az`` closed at
   130 ns. In its 10 ns the outputs came back to -0.7 mV, but the input capacitors were still
   charging through the switches (``sample`` 10.8 mV below ``ref`` at the hold, against under 0.3
   mV at later holds), and after ``az`` opened the outputs ran 64 mV positive within 10 ns with no
   code step, so the first comparison read a larger residual whatever the step did (scratch rerun
   of the ``cancel`` transient to 340 ns at tt, extracted core before the redraw of ``cap_dac``).
   Fix: ``az`` rests closed from reset, and from the fall of ``en``, until the first hold of a
   search, so the comparator follows ``det`` through the swing. In the same rerun the first hold
   then had ``sample`` 0.08 mV from ``ref``, like the later holds, and the outputs moved 1.1 mV in
   the 10 ns after it, as in the later comparisons. The step timing is unchanged, and ``az`` stays
   open once ``done`` is asserted.

3.26 Attempts on the drift after the drop
   The table below gives each attempt on the cause of 3.22, run through the ``rank`` bench in a
   scratch folder with the sign-off header of each corner and seed (schematic comparator and
   detector, extracted core). Seed 8 gave the least margin at ss_hot in the last sign-off run,
   and seed 5 the least at ff_hot in the sweep of 3.21. The drift is the first comparison's
   margin at the preamplifier over the preamplifier gain, less its ``det`` step, so it is the
   part of the margin that the step does not explain (negative where it works against the
   step). The supply change is the mean over 40 to 80 ns of the ``rank`` fixture at tt
   (scratch transient, seed 1).

   ======== =============================== ======== ======== ======== ======== ==========
   Attempt  Change                          Margin   Drift at Margin   Noise    Supply at
                                            ss_hot 8 ``det``  ff_hot 5 ss_hot   tt
                                            (sigma)  ss_hot 8 (sigma)
   ======== =============================== ======== ======== ======== ======== ==========
   D0       design of 3.21                  0.98     -1.97 mV 2.31     582 uV   reference
   D1       1 pF storage capacitors         2.96     -0.83 mV 2.76     576 uV   unchanged
   D2       200 uA tail, 3 kohm loads       2.96     -0.86 mV not run  571 uV   as D3
   D3       D1 and D2                       3.43     -0.59 mV 2.92     567 uV   +0.17 mW
   ======== =============================== ======== ======== ======== ======== ==========

   The margins are ``margin_sigma``, and each run made no wrong decision. At ff_hot the drift
   was already small (-0.45 mV with D0 and -0.13 mV with D3), and the margin is set by the
   step itself, 1.82 mV against 580 uV of noise in the low range. Without any drift the least
   margin would be near 4.5 sigma at ss_hot and 3.1 sigma at ff_hot, the low-range step over
   its noise, so the comparator alone cannot reach 5 sigma at the hot corners. D3 is the design
   in the cells. It draws 385 uA in the comparator against 292 uA in the same transient. D2
   has the same tail and loads as D3 and was not run for supply on its own.

   The table below gives the ``rank`` bench on D3 (``signoff sim signoff/becanto.toml rank
   --corner ss_hot,ff_hot --samples 20`` and ``--corner tt,ss_cold,ff_cold --samples 2``,
   schematic comparator and detector, extracted core). No run made a wrong decision. tt and
   the cold corners were run with two seeds each.

   ======== ======= ============= ============= ============ ============ ============
   Corner   Seeds   Least         Least margin  Low-range    High-range   Noise, low
                    margin        at the        step         step         range
                                  preamplifier
   ======== ======= ============= ============= ============ ============ ============
   ss_hot   20      3.33, seed 15 5.17 mV       2.46-3.85 mV 2.27-3.60 mV 548-592 uV
   ff_hot   20      2.08, seed 15 2.10 mV       1.74-2.45 mV 1.48-2.13 mV 579-608 uV
   tt       2       5.99, seed 2  8.74 mV       3.31-3.72 mV 3.03-3.48 mV 519-529 uV
   ss_cold  2       9.49, seed 2  14.15 mV      4.46-5.10 mV 4.13-4.79 mV 440-451 uV
   ff_cold  2       7.54, seed 2  8.41 mV       3.83-4.19 mV 3.13-3.61 mV 496-507 uV
   ======== ======= ============= ============= ============ ============ ============

   At ss_hot the first comparison after the drop still has the least margin in 14 of 20 seeds,
   and the falling low-range comparison in the other 6. Seed 15 is the least at both hot
   corners, where the falling low-range comparison loses 0.54 mV (ff_hot) to 0.57 mV (ss_hot)
   referred to ``det`` to the seed's residual offset, and the rising one gains 0.51 and 0.28 mV
   in spite of what is left of the drift. The least margin at ff_hot was 1.64 sigma before D3
   (last sign-off run). The ``stability`` bench gave an autozero phase margin of 97.16 degrees
   at ss_cold, 103.74 at ss_hot, 106.51 at tt, 108.02 at ff_cold and 112.9 at ff_hot, and mu
   from 1.028 (ss_hot) to 1.044. One ``rank`` run took about 3 minutes on one core with two
   runs side by side, and the 40 hot runs took 61 minutes.

3.27 Attempts on the detector's step at the hot corners
   The margin of a ranking decision referred to ``det`` is its step less the offset that the
   autozero leaves, over the decision noise. With ``az`` closed each preamplifier input device is a
   diode, so the outputs differ by A/(1+A) of the input offset, and that difference stands at the
   outputs when ``az`` opens. Referred to ``det`` it is ``offset_mv`` over the preamplifier gain,
   1.07 mV at ff_hot and 0.90 mV at ss_hot on seed 2 (2.47 mV over 2.30 and 2.67 mV over 2.98), and
   no change in the detector moves it. On the same seed the low-range step at ff_hot was 2.65 mV
   against 592 uV of decision noise, of which 544 uV is the noise at ``det``. Three quarters of the
   noise power at ``det`` is the channel noise of the low-range pair (``xm1``, ``xm2``), 5% that of
   the load, about 9% that of the LNA's devices and 3% that of the cascode (scratch ``.noise`` at
   ff_hot, seed 2, each device's spectrum weighted as in 3.20).

   In weak inversion a pair's step is its current times (a / n Ut)^2 / 4 for a gate amplitude a,
   and its noise at ``det`` goes as the square root of its current times the load over the
   capacitance at ``det``. The drop across the load is held by the follower's headroom at ss_hot
   (``det`` at 0.96 V and ``fin`` at 0.27 V), so at a given current density the step over its own
   noise goes as the square root of the pair current times the time constant at ``det``. M1
   lengthens the time constant, M2 raises the current at the same current density, and M3 raises it
   at the same width.

   The table below gives each attempt, run through the ``rank`` bench at the sign-off header of
   each corner and seed (schematic comparator and detector, extracted core). Steps and noise are
   the low range's on seed 2. The detector current includes its bias branch and is from a scratch
   operating point at tt, seed 1.

   ======== ============================= ============= ============= ========= ========= ========
   Attempt  Change                        Margin ss_hot Margin ff_hot Step      Noise     Detector
                                          seed 2 / 15   seed 2 / 15   ss_hot /  ss_hot /  at tt
                                          (sigma)       (sigma)       ff_hot    ff_hot
   ======== ============================= ============= ============= ========= ========= ========
   M0       design of 3.26                2.85 / 3.76   2.79 / 3.93   2.55 /    552 /     354 uA
                                                                      2.65 mV   592 uV
   M1       ``xcd`` 0.9 pF                2.83 / 2.84   3.05 / 4.37   2.10 /    478 /     354 uA
                                                                      2.60 mV   518 uV
            ``xcd`` 1.2 pF                -0.08 / not   3.12 / not    0.29 /    432 /     354 uA
                                          run           run           2.50 mV   472 uV
   M2       pairs, couplings, attenuator, 3.69 / 4.66   5.02 / 6.01   2.73 /    478 /     492 uA
            tails, cascodes and steering                              3.50 mV   517 uV
            1.5 times wider, load 1.8
            kohm, ``xcd`` 0.9 pF
   M3       M2 with the pairs, couplings  2.92 / 3.88   2.60 / 3.79   2.44 /    501 /     534 uA
            and attenuator of M0, ``xmb``                             2.35 mV   536 uV
            at 40 um
   ======== ============================= ============= ============= ========= ========= ========

   M0 at seed 2 is from ``signoff sim signoff/becanto.toml rank --corner ff_hot,ss_hot --samples
   2``, and every other figure from the bench run alone in a scratch folder with the sign-off
   header of that seed, which gave 3.691 sigma for M2 at ss_hot, seed 2, as did the sweep below. No
   run made a wrong decision except M1 at 1.2 pF. There the first comparison after the drop at
   ss_hot had a step of 0.29 mV, because ``det`` was still recovering from the -25 dBm level of 30
   ns before when ``az`` opened, and the recovery worked against the step. At 0.9 pF the same
   comparison lost 0.45 mV of its 2.55 mV, so the gain in noise is spent at ss_hot, where the load
   is largest. M3 raised the pair current by about 1.5 at the same width, which moved the pairs
   toward moderate inversion, and the step per microampere fell by as much as the noise: the steps
   fell by 4 to 11% and the margins moved by under 0.2 sigma.

   M2 is the only attempt that raises the margin at both hot corners. Its couplings are scaled with
   the pair gates, so each LNA drain carries about 53 fF more, which moves the tank down toward the
   1.95 GHz tone of the ``rank`` bench. The drain swing at 1.95 GHz rose by 1.16 dB at ff_hot and
   0.31 dB at ss_hot, and the output at 2.14 GHz fell by 0.84 dB at ss_hot (scratch AC, seed 2).
   The step's 32% rise at ff_hot is nearly all this swing. At ss_hot the step rose by the same 7%
   as the square of the swing and the noise fell by 13%. The cascode keeps 0.475 V of drain-source
   voltage at ss_cold and 1.62 V (scratch operating point, seed 1).

   The table below gives the ``rank`` bench on M2 (``signoff sim signoff/becanto.toml rank --corner
   ff_hot,ss_hot --samples 20 -j 3`` and ``--corner tt,ss_cold,ff_cold --samples 2``, schematic
   comparator and detector, extracted core). No run made a wrong decision.

   ======== ======= ============= ============ ============ ============
   Corner   Seeds   Least margin  Low-range    High-range   Noise, low
                                  step         step         range
   ======== ======= ============= ============ ============ ============
   ss_hot   20      3.69, seed 2  2.42-4.45 mV 3.03-5.31 mV 478-509 uV
   ff_hot   20      5.02, seed 2  3.19-4.68 mV 3.18-4.72 mV 517-545 uV
   tt       2       7.97, seed 2  4.31-5.12 mV 5.16-5.74 mV 456-465 uV
   ss_cold  2       7.40, seed 2  3.52-4.50 mV 4.45-5.38 mV 382-391 uV
   ff_cold  2       11.95, seed 2 5.65-6.48 mV 5.43-6.48 mV 443-455 uV
   ======== ======= ============= ============ ============ ============

   At ss_hot seeds 2, 11, 15 and 7 stay under 5 sigma (3.69, 4.57, 4.66 and 4.66), and every ff_hot
   seed meets it. The other rows that M2 touches were run once each on the extracted core. The
   ``rx`` bench gave a gain of 12.54 dB and a noise figure of 5.497 dB at ss_hot, against 13.38 and
   5.42 dB in the clean-clone run, so the noise figure keeps 0.003 dB of its limit (``signoff sim
   signoff/becanto.toml rx -j 2``; S11 -11.22 dB at ff_cold, penalty 1.94 dB at ff_hot). The
   ``stability`` bench gave mu of at least 1.0279 (ss_hot) and an autozero phase margin from 97.1
   degrees (ss_cold) to 112.85 (``signoff sim signoff/becanto.toml stability``). The ``cancel``
   bench gave 28.69 dB at tt, 18.38 dB at ss_hot and 24.32 to 24.75 dB at the other three corners,
   against 23.58 dB at tt and 18.28 dB at ss_hot in the clean-clone run. It gave 11.63 mW of supply
   power at tt against 11.52 mW, the model within 1.02 dB of the transistors at tt against 0.14 dB,
   and a held-code fit ratio of at most 0.051 (``signoff sim signoff/becanto.toml cancel --corner
   tt,ss_hot -j 2`` and ``--corner ss_cold,ff_cold,ff_hot -j 3``). The ``iip3`` bench gave -9.43
   dBm at ff_cold and -7.59 dBm at tt, against -7.21 and -6.33 dBm, so the stretch row keeps 0.57
   dB (``signoff sim signoff/becanto.toml iip3 --corner ff_cold`` and ``--corner
   tt,ss_cold,ss_hot,ff_hot -j 3``). The ``rank`` bench beyond two seeds at tt, ss_cold and
   ff_cold, and the ``model``, ``canceller`` and ``startup`` benches were not run on M2. M2 holds
   every row that was run, but it was not kept in the cells. It leaves the noise figure at
   ss_hot 0.003 dB inside its limit before mismatch, it takes 2.2 dB of the stretch IIP3 at
   ff_cold, and at ff_hot most of its gain in step comes from detuning the LNA tank toward the
   transmit tone at the cost of gain in the receive band. The detector in the cells is M0.

   Out of reach. At ss_hot, seed 2, M2 leaves 478 uV of decision noise and 0.90 mV of offset
   referred to ``det``, so 5 sigma needs a 3.29 mV step against 2.73 mV. Holding the step, it needs
   366 uV of decision noise, and with the comparator's share (213 uV) unchanged the noise at
   ``det`` must fall from 428 to 298 uV. At a fixed current density that noise goes as one over the
   square root of the pair current, so it takes about twice the pair current of M2. The pair
   current could grow by about 1.5 within the detector's 1 mW and the ``power`` row, and M2 takes
   that (492 uA against 354 uA at tt). Twice as much again is beyond 1 mW, and would load each
   drain with about 90 fF more where the noise figure has no margin left. A longer time constant at
   ``det`` is spent on the recovery from the drop at ss_hot (M1), and more current at the same
   width is spent on the pair's inversion level (M3). What remains is the comparator's residual
   offset, which takes 0.9 to 1.1 mV of the step on seed 2 at the hot corners. It goes as the
   preamplifier's input offset over one plus its gain, and the gain is held near 3 by the 0.3 V
   that the loads may drop for the PMOS autozero switches (3.15). Within 1 mW for the detector and
   the ``power`` row, the row is therefore out of reach at ss_hot with this detector and
   comparator.

3.28 Held code after a step across the reverser crossing
   In the ``axes`` bench at ss_hot the search at the +Q axis end (159.75 degrees, AC optimum I 0, Q
   63, 24.05 dB) ended on I -1, Q 62, and the codes held after ``done`` left 16.01 dB, while the
   mean of clocks 25 to 32 gave 18.76 dB (``signoff sim signoff/becanto.toml axes --corner ss_hot``,
   schematic comparator and detector, extracted core). The search reached 0, 63 at clock 24 and
   stepped I to -1 and Q to 62, both worse. I's step back to 0 at clock 30, which took the residual
   from 2.86 to 0.46 uW, was ranked worse, and so was Q's last step, from 62 to 63 at 750 ns (0.46
   to 0.39 uW), so both axes stepped back after the last step.

   Cause: a step of one axis between codes 0 and -1 reverses that divider across L3, and the loop
   answers with about 1.5 ns of residual far above that of either code. In a scratch transient at
   ss_hot (schematic, leakage at 159.8 degrees, Q at 63, I stepped from -1 to 0 and back by sources)
   the tone at the load rose from 30 mV to 70 and 88 mV, and ``det`` fell by 90 and 140 mV before it
   settled 39 mV lower and 28 mV higher; with the reverser extracted it fell by 150 mV. The burst
   comes from reversing the divider on the loop, not from the drivers: drivers four and eight times
   stronger still gave 100 to 106 mV in one direction, and a break-before-make driver (each switch
   gate a NOR of the sign and the other gate) gave 580 to 610 mV, since the divider is then off the
   loop until the other gate has risen. The reverser was kept as it is. ``det`` comes back with its
   2.7 ns time constant and stands on the correct side at the strobe, 10 ns after the step, but the
   comparator did not come back in time. In a scratch rerun of the search at 159.8 degrees with
   every comparator node written out, the preamplifier output crossed zero 1.8 ns after its inputs,
   and the second stage (an 80 um, L 1 pair into 20 kohm) 2.3 ns after the preamplifier, about when
   the latch fired. The 80 um x 1 um gates on the preamplifier outputs and the 20 kohm loads set
   those delays, and both stages had saturated.

   The attempts below were run on a replay of ``det`` into the comparator alone (scratch, ideal 50
   uA bias): ``det`` falls by 130, 260 or 400 mV in 1 ns and settles with 2.7 ns to a level 4, 8
   or 16 mV above or below its stored level at the strobe, 18 comparisons, each followed by a 1 mV
   step without a fall. Every 1 mV step was ranked right in every run.

   ======== ====================================== ========== ================================
   Attempt  Change                                 Wrong of   Wrong at ss_hot
                                                   18, ss_hot
   ======== ====================================== ========== ================================
   C0       first cut                              9          every +S, from +16 mV after 130
   C1       second-stage pair 40 um at L 0.5       8          every +S but +16 after 130
   C2       C1, 10 kohm loads, 100 uA tail, latch  5          +4 after 130; +4 and +8 after
            inputs 16 um                                      260 and 400
   C3       C2 with 6.7 kohm loads and 150 uA      3          +4 after 260; +4 and +8 after 400
   ======== ====================================== ========== ================================

   Follower sinks of 25 uA in place of 100 uA on the first cut gave 9 wrong, since the follower then
   settles more slowly. C2 with the preamplifier pair halved to 80 um gave 4 wrong; it was not taken
   further, since the preamplifier's noise is part of the decision noise of the ``rank`` rows and
   the second stage's is not. C3 is the design in the cells. At ss_hot_low, ss_cold, tt, ff_hot and
   ff_cold it leaves 2, 3, 3, 2 and 1 wrong, all at +4 mV after 260 or 400 mV or at +8 mV after 400
   mV, where ``det`` at the strobe still carries several millivolts of the fall. With C3 the
   ``axes`` bench at ss_hot held I 0, Q 63 at the +Q end (24.60 dB), and its least held suppression
   was 22.75 dB at the -I end; at ss_hot_low (``signoff sim benches/crossings.toml axes --corner
   ss_hot_low``) it held 0, 63 at the +Q end (21.76 dB) and least 21.31 dB at the -Q end. The means
   of clocks 25 to 32 were those of the first cut at ss_hot. The ``rank`` bench over 20 seeds made
   no wrong decision, with a least margin of 3.39 sigma at ss_hot (seed 15) and 3.29 at ff_hot (seed
   8), against 3.23 and 3.26 before (``signoff sim signoff/becanto.toml rank --corner ss_hot
   --samples 20 -j 3``, and the same at ff_hot).

   The ``circle`` bench at ss_hot_low (``signoff sim benches/crossings.toml circle --corner
   ss_hot_low``) gave the same searches as before, 18.40 dB at least, and its held codes left
   19.52 dB at least. The whole sign-off run on C3 (``signoff run signoff/becanto.toml`` on commit
   1cecc2a) gave the same search figures of ``cancel`` at every corner and of ``axes``, with the
   codes held after the search leaving 35.72 dB at tt, 22.68 dB at ss_hot, 36.32 dB at ss_cold,
   34.75 dB at ff_cold and 34.81 dB at ff_hot (``cancel_held``) and 22.75 dB at least near the axis
   ends (``axes_held``). The supply power at tt rose from 11.71 to 11.88 mW with the 100 uA more of
   the tail, the autozero loop's least phase margin from 97 to 102 degrees (ss_cold), and the
   ``rank`` rows over 20 seeds a corner made no wrong decision, with a least margin of 3.29 sigma
   (ff_hot, seed 8). The comparator is not drawn, so these figures hold it on its schematic.

4. Benches
----------

4.1 Whole-circuit transient stopped on a time step too small
   Cause: not found. With the trapezoidal rule the ``cancel`` transient stopped at 510 ns at tt,
   and with Gear integration and a 10 ps largest step it still stopped at ss_hot, at 510 ns and,
   with a 5 ps step, at 240 ns. Both times fall on clock edges, where the bridges, the logic and
   the comparator latch all move. A series resistor on the detector enable and a shunt on every
   node changed nothing. Fix: Gear integration with a 20 ps largest step (25 points a period of
   1.95 GHz), which ran at all five corners.

4.2 Trim failed to settle
   Cause: a window search that moved two codes a round from a global linear fit could not reach
   an optimum 12 codes away. Fix: each round refits the line on the window around the estimate
   and moves to its null.

4.3 Trim settled in a wrong basin
   Cause: each sign state of the reversers has its own transfer, so the residual is a different
   near-linear surface in each quadrant of the code plane. The trim fitted one line through five
   probes around code 0 and walked from its null, so a basin across code 0 was never visited.
   At ss_hot with the nominal leakage at 150 degrees it stopped at I -1, Q +63 with 18.7 dB,
   while I +15, Q +62 gives 45.3 dB (first-cut canceller, scratch run with both trims on the
   ``trim`` bench's ss_hot netlist). Fix: three probes in each quadrant place that quadrant's
   own null, and every quadrant whose predicted residual is within a factor of 4 of the best is
   refined by a descent held inside its bounds. The same case then ends at I +15, Q +62 with
   45.3 dB (``make trim-basin``). It costs 53 AC points against 20 for that case. The
   ``cancel`` bench trims at 16 phases and took 621 AC points at tt, about 3.5 minutes, with the
   12 probes run once as transmit and leakage parts and turned for each phase.

4.4 Integration moved the null
   Cause: Gear integration damps each resonator a little every period, and near a null the
   residual is the small difference of two large signals. Fix: the method and step were chosen
   by ``make convergence``, which holds the codes 2 and 1 LSB off the AC optimum (49, -45 at tt,
   leakage at 32 degrees) and compares the residual over one clock with a 1 ps trapezoidal run.
   The table below gives the error of each setting (schematic, tt).

   ========== ======= ======= ======= ========
   Method     2 ps    5 ps    10 ps   20 ps
   ========== ======= ======= ======= ========
   trapezoid  -0.02   -0.19   -0.82
   Gear       -0.12   -0.81   -3.65   -2.97
   ========== ======= ======= ======= ========

   AC read 0.23 dB below the 1 ps run. The ``cancel`` transient now uses the trapezoidal rule at
   a 5 ps largest step, which costs about four times the Gear run at 20 ps.

4.5 Logic image not found under a path with capitals
   Cause: ngspice lowercases the strings of a ``.model`` line, and d_cosim then waited on a lock
   for the image it could not open. Fix: the bench links the image into its run folder under a
   lower-case name, checks that it opens as a vvp image, and passes the bare name. Every ngspice
   run that a bench starts has a time-out (10 minutes for AC, 50 for a transient) that fails.

4.6 Comparator found its operating point with the autozero loop open
   Cause: the logic holds ``az`` low in reset, so the whole-circuit operating point left the
   preamplifier inputs wherever the solver put them. Fix: ``az`` is asserted while ``rst_n`` is
   low.

4.7 Clock-synchronous kicks
   1.95 GHz is the 39th harmonic of the 50 MHz clock, so kicks synchronous with the clock fall
   inside the one-period DFT. ``make clock-kicks`` silences both ports, forces the trimmed code
   and clocks the comparator with the search's ``az`` and ``strobe`` phases. On the schematic at
   tt the tone at the load stayed at 3e-32 W with no mismatch and at most 6e-25 W over three
   mismatch samples, more than 160 dB below the residual at the null. That run used the
   first-cut detector and comparator. The comparator's kicks reach the load only back through
   the detector and the LNA drains, and arrive there in common mode. Code steps during the
   search are not part of this bound; they belong to the measured residual.

4.8 Extracted core six times slower than the schematic
   Cause: Magic writes every finger and every MIM unit as a device of its own, so the three
   drawn cells came to about 1,400 devices against 190 on the schematic, and a 60 ns slice of
   the ``cancel`` transient took 306 s against 48 s (scratch runs at tt). The whole sign-off run
   would have outlasted CI. Fix: ``make extracted`` takes Magic's extraction of each drawn cell
   (``signoff extract``) and merges devices with the same model, nets and parameters into one
   with ``m``, a MOSFET counting the same with drain and source exchanged along with their
   junctions (``becanto/extraction.py``). Shorted dummies are dropped and every parasitic
   capacitor is kept. The three cells come to 108 devices and the same slice took 60 s. The
   merge is exact for the nominal corners. Under mismatch the merged fingers share one draw,
   which overstates the mismatch of a device drawn as many units.

4.9 Trapezoidal transient stopped at 240 ns
   Cause: with a 5 ps largest step the steps were uniform, and the logic's events (adc_bridge
   50 ps plus d_cosim 100 ps) fell on a time point within rounding, so ngspice stopped on a step
   of 6e-24 s ("trouble with node vden#branch") at the same time with and without trapezoid
   damping or ``minbreak``. Fix: a 4.9 ps largest step, which divides none of the delays. The
   transient then ran to its end at tt in 14 minutes.

4.10 Axis ends not run by the cancel bench
   Cause: the ``cancel`` bench runs the transient only at the phase whose AC optimum suppresses
   least, and the AC optimum does not rank the phases by what the search leaves near a reverser
   crossing (2.14). Fix: the ``axes`` bench places the leakage, near each axis end, at the phase
   whose AC optimum lies within one code of the other axis's crossing and suppresses least. It
   takes those phases from the transmit and leakage parts of the codes about each axis null (41
   by 9 codes, turned in 0.1 degree steps over 15 degrees either side), trims each by AC and runs
   the four whole-circuit searches side by side. It runs at ss_hot, about 10 minutes.

4.11 Phases between the 16 of the cancel bench
   Cause: the ``cancel`` bench trims at 16 fixed phases, and where an axis runs out at a corner
   the phases that it cannot cancel form bands about 12 degrees wide that can fall between them
   (2.15).
   Fix: the ``circle`` bench of ``benches/crossings.toml`` runs the transmit and leakage parts of
   the 3808 codes within 4 of full scale or of a reverser crossing (eight run folders), takes the
   best of them at each phase in 0.5 degree steps, leaves out a phase whose best code has a
   neighbour inside the plane (its null lies inside a sign quadrant), and picks the two phases
   of least AC optimum a quarter turn or more apart. Each is trimmed by AC, and the whole circuit
   runs from 4 LSB above and from 4 LSB below the optimum on both axes, four searches side by
   side. It runs at ``ss_hot_low``, about 25 minutes, outside CI (``make crossings``).

4.12 make crossings passing when signoff failed
   Cause: each ``signoff sim`` line of ``make crossings`` was piped into ``tee``, and the shell
   takes a pipe's status from its last command, so a failed run still ended the target with
   success. Fix: each line writes its log, prints it and exits with signoff's own status.

5. Layout
---------

5.1 Gate jumpers 0.09 um from the via landings
   Cause: in ``lna_core`` the metal1 jumper that joins the top and bottom gate pads of a unit sat
   0.14 um from the bare drain and source stripes, but a via1 landing widens a stripe to 0.36 um,
   which left 0.09 um. Magic reported 408 met1.2 errors. Fix: the jumper moved out to 1.3 um from
   the centre of a pair unit and 0.85 um from that of a cascode unit, and the cascode pitch grew
   from 1.9 to 2.0 um.

5.2 First pair row drawn with 49 units
   Cause: the loop that writes the A B pattern of the upper pair row counted units where it meant
   pairs, so the row held 24 units a side. The track lengths in Magic's log gave it away before
   extraction. Fix: the pattern counts pairs, (units - 1) / 4 a side.

5.3 cap_dac ports top and vss shorted
   Cause: the top-plate spines were reordered to put vss nearest the array, but the port labels
   still took the first two spine positions, so ``top`` was written on the vss spine. Fix: each
   label is placed on the spine of its own net.

5.4 Coupling of 207 fF between top and ref in cap_dac
   Cause: the top and ref tracks ran side by side on metal3 across the full width of every
   channel. Fix: vss runs between them and every track stops at the last unit of its net, which
   gave 31 fF between top and ref and 232 fF from top to vss (``signoff run
   signoff/cap_dac.toml --only drc,lvs,pex``, extracted).

5.5 cap_dac out of range at the ss corners
   Cause: the first placement spread every group over the whole 18 x 18 grid, so each row
   carried a metal2 track for almost every bottom-plate net. ``bot5`` gathered 389 fF of wiring
   and ``top`` 385 fF, the trimmed codes reached the end of the range, and the extracted
   suppression fell to 13.7 dB at ss_hot and 16.7 dB at ss_cold (``signoff run
   signoff/cap_dac.toml``). Fix: mirrored pairs fill whole rows from the centre outwards, one
   group after another, vss leaves each row on the near side, and each spine spans only its own
   rungs. ``bot5`` fell to 127 fF, ``top`` to 198 fF, the area from 52766 to 29522 um^2, and the
   worst suppression rose to 38.7 dB (tt). The Q code at ss_hot is 62, against 53 on the
   schematic, so the wiring still takes most of the divider's spare range.

5.6 reverser net pneg shorted to vss
   Cause: the 12.5 um switch fingers put the gate pads 0.75 um further from the row centres, so
   the gate buses moved out by the same step, and the lower bus (pneg) came to run over the via
   stack of the lower substrate tap at x = 8.5 um. LVS found pneg merged into vss (``signoff run
   signoff/reverser.toml``). Fix: the lower tap strip moved from y = -15.5 to -16.25 um. Moving
   the upper tap out by the same step put the vss rail 0.25 um from the pneg jog on metal3 (one
   KLayout m3.2 and four Magic met3.2 errors), so the upper tap stays at 16.5 um.

5.7 Metal2 spacing of 0.10 um in the bit-0 slice of cap_dac
   Cause: the drain and source stripes of a 1.5 um finger end 0.75 um from its centre, so the
   four switch tracks of bit 0 were packed 0.41 um apart at 0.26 um width. The kit's via1 and
   via2 procedures widen the metal2 pad by 0.05 um on both sides across a horizontal track, which
   left 0.10 um to the next track. KLayout reported 13 m2.2 errors and Magic 52 met2.2 errors
   (``signoff run signoff/cap_dac.toml``). Fix: on the bit-0 tracks the via pads widen along the
   track instead.

5.8 Figures of the resized switches
   The reverser switches are 125 um (ten 12.5 um fingers) and the cap_dac bottom-plate switches
   1.5 um a unit. The table below gives the suppression at the trimmed code (``trim``, worse of
   the two opposite-sign quadrants) from ``signoff run signoff/reverser.toml`` and ``signoff run
   signoff/cap_dac.toml`` on the extracted layouts, each run on one core. Both cells passed with
   zero DRC errors and an LVS match.

   ========== =========== ======= ======= ======= ======= ======= ==========
   Cell       Area        tt      ss_cold ss_hot  ff_cold ff_hot  Run time
   ========== =========== ======= ======= ======= ======= ======= ==========
   reverser   2084 um^2   45.1 dB 42.0 dB 46.8 dB 39.9 dB 38.6 dB 5 min 15 s
   cap_dac    29522 um^2  47.9 dB 41.4 dB 53.0 dB 40.9 dB 38.1 dB 6 min 0 s
   ========== =========== ======= ======= ======= ======= ======= ==========

   Neither area changed, because the bleed resistors bound the reverser and the unit array and
   the slice widths bound cap_dac. At ss_hot the extracted cap_dac trims to I code -59 and Q code
   63, the end of the range, against -52 and 54 on the schematic (``signoff sim
   signoff/cap_dac.toml trim --corner ss_hot --schematic``), so the wiring takes all of the
   divider's spare range at that corner.

5.9 Top wiring of cap_dac taking the divider's range
   Cause: the signal bits sat between the load dummies over rows 1 to 16, so ``top`` ran a
   metal3 track in eight channels, each beside a vss track, and a metal4 spine over 16 rows.
   Every femtofarad from ``top`` to ground is lost from the divider (2.11). Fix: the signal bits
   are placed first, so the 63 signal units and the input half of the bit-0 dummy fill the four
   middle rows, with the reference array in the two rows on either side. ``top`` leaves its units
   on metal5, a strap over each signal row, where the bottom plates shield it from the
   substrate, with one via4 a unit just above the plate contact (Magic does not stack a via4 on
   the MIM contact), and one metal5 spine over the last inner column. ``top`` keeps no metal3
   track and no metal4 spine, so the vss track of 5.4 no longer runs beside it. The area fell
   from 29522 to 27216 um^2.

   The table below gives the wiring capacitance of each divider net from the merged extraction
   (``signoff extract signoff/cap_dac.toml``, then ``becanto.extraction``), before and after.
   Of the 129 fF on ``top``, 103 fF couples to its own bottom plates, about 1.6 fF a unit, and
   scales with the unit, and 22 fF goes to vss (62 fF before). The bottom-plate nets of bits 0
   to 3 now share the channels of two rows, so ``bot0`` gained 10 fF of coupling to ``bot1``.

   ======= ========= =========
   Net     Before    After
   ======= ========= =========
   top     198.3 fF  128.7 fF
   ref     157.1 fF  158.2 fF
   in      86.9 fF   86.9 fF
   bot0    25.8 fF   35.6 fF
   bot1    56.2 fF   48.4 fF
   bot2    64.3 fF   55.2 fF
   bot3    71.2 fF   65.1 fF
   bot4    87.5 fF   85.1 fF
   bot5    115.8 fF  117.6 fF
   dum0    34.6 fF   22.1 fF
   dum5    124.9 fF  127.3 fF
   dmid5   162.7 fF  164.4 fF
   ======= ========= =========

5.10 Metal5 slivers at the top straps
   Cause: the first strap was centred 0.5 um below the via4 row to keep it over the plates, and
   the via4's own metal5 pad stood 0.41 um above the strap. KLayout reported 61 m5.1 errors and
   Magic 120 met5.1 errors (``signoff run signoff/cap_dac.toml --only drc,lvs``). Fix: the
   strap is centred on the via4 row, which left the capacitance of ``top`` within 3 fF.

   With this layout and L3 at 5.2 nH (2.11, B3), ``signoff run signoff/cap_dac.toml`` passed
   with zero DRC errors and an LVS match, in 3 min 15 s. The ``trim`` suppression on the
   extracted ``cap_dac`` is 34.4 dB at tt, 39.4 dB at ss_cold, 41.5 dB at ss_hot, 33.5 dB at
   ff_cold and 40.2 dB at ff_hot. At ss_hot the trimmed codes are 54 and -58, against -59 and 63
   before, so the opposite-sign quadrant of that bench is back inside the range. ``signoff run
   signoff/reverser.toml`` with L3 at 5.2 nH also passed, with 38.4 dB at tt, the least of its
   five corners.

6. Stability, linearity and start-up
------------------------------------

6.1 Stability
   The ``stability`` bench finds the least Edwards-Sinsky mu of the receive path from 0.1 to
   10 GHz, with the primary closed at code 0 and open, from two AC runs that drive each port in
   turn through its reference (50 ohm antenna port, 100 ohm differential load). With the
   extracted core it gave 1.027 to 1.043 over the five corners, least at ss_hot, each at
   10 GHz (``signoff sim`` before the detector rework, which moves the drain load). The
   autozero loop is broken at both switches (xsap, xsrp) by Middlebrook's voltage and current
   injections through a copy of the comparator. Driven differentially it has a DC gain near 4.8
   and a phase margin of 110 degrees at tt. Driven in common mode its gain stays under 0.04,
   because the two sides share a current tail, so it has no crossover. With the 1 pF storage
   capacitors and 3 kohm loads of 3.26 the phase margin is 106.51 degrees at tt (``signoff sim
   signoff/becanto.toml stability --corner tt``), where mu is 1.0361.

6.2 Linearity
   The ``iip3`` bench drives two tones of -30 dBm at 2.13 and 2.14 GHz into the antenna port,
   with the canceller at code 0 and the coupler port terminated, and takes one-period DFTs over
   100 ns. On the schematic at tt it gave +1.2 dBm. A scratch rerun at a 2 ps step agreed within
   0.01 dB, and tones of -24 dBm raised the products by 12.2 dB against the fundamentals'
   6 dB, so the products are third order.

6.3 Start-up
   The LNA bias loop of ``bias`` (xn3, xn4, xp4, xp5 and xr3, 2.13) is the one self-biased
   block. Its zero-current state is stable, so xp6 feeds about 1 uA from the reference mirror
   into the loop's diode. The detector and comparator take their currents from the 100 uA
   reference, and the detector's cascode gate and the comparator's reference level come from
   resistor dividers across the supply. The latches of the comparator are reset by ``strobe``
   every step, and their first decision is not judged by any bench.

   The ``startup`` bench ramps the supply, the reference and the static controls from zero over
   1 us, with both tones off and the codes at 0, and compares the loop's branch current (the
   voltage across xr3) over the last microsecond of an 8 us run with the operating point at
   full supply. The row ``startup`` asks for 0.95 or more. At tt, ss_cold and ff_hot the loop
   reaches its operating point within 2% by 0.9 to 1.2 us, as the supply ramp ends, and holds
   it (``signoff sim signoff/becanto.toml startup --corner tt,ss_cold,ff_hot``). With xp6
   removed from a copy of the cells, the same run at tt left the loop at 2 uV against 55 mV and
   the supply at 1.27 mA, while the operating point still found the on state, so the bench fails
   where the start-up device is missing. The supply current at the end of the run is 1.5 to 4.4%
   above that of the operating point, because the detector's 4.6 Mohm gate bias is still
   settling, and is printed but not judged.

7. Search logic
---------------

The logic bench (``benches/logic_tb.sv``) runs ``rtl/search.sv`` against the real-number model
``model/frontend_model.sv`` with its built-in typical values in Icarus Verilog. A reference in
the testbench follows every step of each search from the comparator's decisions, and each search
must end within 1 dB of the model's best code or below -45 dBm at the antenna port, where the
detector need not rank one LSB. The cold starts of 80 to 84 steps are too short to reach the best
code and are judged on their steps alone. The table below gives the cases.

=============================== =====================================================================
Case                            What it holds
=============================== =====================================================================
reset                           every input unknown during reset, then released: no unknown output
quadrant + +, - +, - -, + -     cold start at the phase whose best code lies deepest in the quadrant
warm start                      ``init`` from the last result, low range from the load
through zero                    warm start at +6, +6 toward the - - quadrant, both codes cross 0
full scale + -, - +             +6 dB, ``init`` of +63 and -64 (loaded as -63), both codes at +/-63
en falling                      ``en`` low after 60 clocks, codes cleared, then a cold start
second cold start at +6 dB      no reset, stale ``init``, must load code 0 in the high range
reset mid-search                asynchronous reset after 40 clocks, then a cold start
crossing at the end, Q and I    warm start at a best code with one axis at 0, where -1 leaves 6.4 dB
                                (Q) or 9.0 dB (I) more, and 5 to 9 steps, so that axis crosses to
                                -1 on its last or second-to-last step and must hold 0
cold start of 80 to 84 steps    the range changes only with the four steps of the tail to follow,
                                so up to 83 steps the search stays in the high range
=============================== =====================================================================

7.1 Known concatenation reported unknown
   Cause: Icarus Verilog 13 returned 1 from ``$isunknown`` on a concatenation of outputs that
   were all 0 or 1, so the reset test failed on every sample. Fix: the outputs are packed into
   one vector by a continuous assignment and tested by its XOR reduction.

7.2 Unknown outputs at the start of reset
   Cause: ``rst_n`` was declared with the value 0, which gives no falling edge, so the
   asynchronous reset acted only at the first falling clock edge and the outputs were unknown
   for 10 ns. Fix: ``rst_n`` starts unknown and is driven low at time 0, as a reset pin that
   falls at power-up. The logic itself needed no change.

7.3 Cold start at +6 dB ends short of the best code
   Cause: with the model's typical values the canceller's best code for the nominal leakage is
   near full scale at most phases (-58, 61 at 170 degrees), so +6 dB cannot be cancelled there.
   After the 80 steps of the high range the residual is still near -20 dBm at the antenna port,
   where the low range is compressed and its comparisons follow the noise, so the search wanders
   in the low range. At 170 degrees it ended at -44, 41 with 3.8 dB against 6.7 dB at -63, 63.
   A sweep of cold starts at +6 dB in 30 degree steps (scratch run of the same testbench) missed
   at 8 of 12 phases, ending 1.0 to 4.1 dB short of the best code. At 60 and 240 degrees it ended
   on the best code (10.1 dB), and at 90 and 270 degrees, where the best code reaches 56.7 dB, it
   ended 3 LSB away with 41.6 dB, below -45 dBm. The canceller's range (``canceller_range``)
   leaves no code that cancels +6 dB at most phases, and the switch after step 80 assumes the
   residual is below -27 dBm by then. Fix: with the steps across the reverser crossing left
   unjudged (8.6), the case ends on the best code, -63, 63 with 9.8 dB, and the bench has no
   miss (``signoff sim signoff/becanto.toml logic``). The shortfall of range remains.

7.4 Flow
   ``benches/flow.py`` runs the stock OpenROAD flow on ``rtl/search.sv`` for sky130hd at 50 MHz
   from ``flow/config.mk`` and ``flow/constraint.sdc``, in its run folder. The flow repairs at
   the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a hold margin of
   0.1 ns, and the SDC derates every stage by 5% (0.95 early, 1.05 late). Slack is then read
   with one OpenROAD run a corner that loads only that corner's Liberty, the routed design and
   its SPEF. The KLayout DRC runs from a copy of the platform's deck set to one thread. The
   table gives the result of the ``flow`` bench in the clean-clone run of ``make check`` on
   commit 189f287, after the search logic gained the unjudged step of 8.6 (8.2 minutes, on a
   loaded machine). Before that change the bench gave 0.618 ns and 0.109 ns (383 cells after
   synthesis, 7 min 26 s with two cores).

   ============================== ==============================
   Figure                         Result
   ============================== ==============================
   worst setup slack              0.343 ns, slow corner
   worst hold slack               0.101 ns, fast corner
   router violations              0
   KLayout DRC violations         0
   ============================== ==============================

   The worst setup path runs from a code register, clocked on the falling edge, to ``mag_q``,
   which has half a period less the 4 ns output delay of the SDC. With the crossing judged in
   the last four steps and the range change kept out of them (7.5) the bench gave 0.516 ns of
   setup slack at the slow corner and 0.116 ns of hold slack at the fast corner, with no router
   or DRC violation (436 cells after synthesis, 5.8 minutes with two cores, ``signoff sim
   signoff/becanto.toml flow``), and its worst setup path ends at ``mag_i``. The first form of
   that fix, which undid a discarded last step, gave 0.813 ns and 0.109 ns with 515 cells.

7.5 Search ending on an unjudged step across the reverser crossing
   In the clean-clone run of ``make check`` on commit 3ab6a74 the ``cancel`` search at tt and
   ss_cold took the Q code from 0 to -1 in its last steps and held it there. At tt the residual
   rose from 1.9e-7 to 6.9e-7 W at that step, so the mean of the last eight clocks is 23.6 dB
   where clocks 24 to 27 held 27 dB (``doc/search.png``). Cause: the step across the crossing is
   left unjudged (8.6), which also clears the axis's last judgement, and the step back after the
   last step only follows a judged step, so an axis whose last step crossed ends on the far side
   whatever the residual there. Fix: a crossing in the last four steps of the search, two on each
   axis, is judged like any other step. The comparator compares the new code with the one before
   it across the crossing too, and a stall at code 0 can cost no more than those few steps. Two
   steps an axis are needed because, with the last one alone judged, an axis that crossed on its
   second-to-last step and then found the next code worse returns to the far side of the
   crossing, never compared with code 0. The comparison that spans the range change cannot be
   judged at all, so a cold start of fewer than 84 steps, whose range change would fall in the
   last four steps, stays in the high range to the end. Every comparison of the last four steps
   is then judged. A first form undid a discarded last step instead, which left a cold start of
   82 or 83 steps free to return to the code that the range change had reached, so it was
   replaced by the rule on the range.

   The table below gives the attempts, each a scratch run of ``benches/model_search.sv`` in Icarus
   against the model's built-in values (the tt fit), 4680 searches of 150 steps from reset,
   compared search by search with the logic before the fix.

   ============================== ========= ======= ======= ========== ============= ========
   Crossing judged in             Searches  Better  Worse   Largest    Below 19 dB   Nominal
                                  changed                   loss       at nominal
   ============================== ========= ======= ======= ========== ============= ========
   never (before the fix)         0         0       0       0          86 of 360     8.31 dB
   last step of each axis         33        32      1       3.8 dB     86 of 360     8.31 dB
   last two steps of each axis    49        48      1       3.8 dB     84 of 360     8.31 dB
   last three steps of each axis  66        64      2       12.7 dB    83 of 360     8.31 dB
   ============================== ========= ======= ======= ========== ============= ========

   The largest gain is 23.6 dB in each attempt (-6 dB, 258 degrees, Q held at 0 instead of -1,
   21.2 to 44.8 dB), and the worst search over the grid stays at 3.65 dB (+6 dB, 68 degrees), a
   shortfall of range. The loss common to all three is a search near a deep null (-5 dB, 153
   degrees, 35.0 to 31.2 dB with I at 0 instead of -1), where the comparisons follow the noise.
   Judging in the last three steps of each axis also lost 12.7 dB at one search, so two steps an
   axis were kept.

   The logic bench holds the new cases of the table in section 7. Against the logic before the
   fix they fail 24 checks: the Q axis ends at -1 with 22.9 or 25.6 dB where 0 gives 29.3 dB (265
   degrees), the I axis at -1 or -2 with 22.8 or 24.6 dB where 0 gives 31.7 dB (160 degrees), and
   the cold starts of 80 to 83 steps change range in the last four steps. With the crossing judged
   on the last step of each axis alone, the cases of 8 and 9 Q steps and 7 and 8 I steps still
   end across the crossing. With the fix the bench has no failure (``signoff sim
   signoff/becanto.toml logic``, run on each version of ``rtl/search.sv``), and the planted wrap
   fault (``tests/faults/search_wrap.patch``, applied to a copy) fails 15 checks.

   The ``model`` bench at tt with the fix gave 4.35 dB over the grid (+6 dB, 355 degrees, I 8,
   Q -52), 8.83 dB at the nominal amplitude (259 degrees, I -35, Q -3) and a fit error of 0.26%,
   as in the clean-clone run of commit 3ab6a74 (``signoff sim signoff/becanto.toml model --corner
   tt -j 2``, extracted ``lna_core``, ``cap_dac`` and ``reverser``). That run had the first form
   of the fix, and the final logic, run in Icarus on the run's fitted parameters, gives the same
   4680 results, as a cold start of 150 steps changes range at step 80 in both. Neither worst
   search is changed by the fix. The fitted parameters of that run, searched again in Icarus with the logic before the fix, show 39 of the 4680 searches changed: 38 gained, by
   up to 18.8 dB (-6 dB, 78 degrees, 20.1 to 38.9 dB), and one lost 0.57 dB (-6 dB, 81 degrees,
   26.9 to 26.3 dB). At the nominal amplitude 40 of 360 phases end under 19 dB, against 41.

   The ``cancel`` bench at tt with the fix gave 23.58 dB at I -51, Q -1, as before (``signoff sim
   signoff/becanto.toml cancel --corner tt``, after ``make rtl``). The logic now judged the
   crossing step (step 13 of 16, Q 0 to -1, residual 2.0e-7 to 6.9e-7 W) as worse and took Q
   back to 0 on its last step. That last comparison, from (-52, -1) at 6.6e-7 W to (-52, 0), where
   clock 24 held 2.2e-7 W, came out worse as well, so Q stepped back to -1. At that strobe ``det``
   stood 2.3 mV above its level at the end of the autozero, where a rise of 2.8 mV had been ranked
   better at step 11 (Q 1 to 0). It had fallen 8.3 mV at the crossing step, though, and drifted
   down a further 2.5 mV before the last step. The wrong decision is therefore in the
   comparator's analog path after a large step, not in the logic. Its cause was not established in this run. A slow
   settling of the stored level after the 8.3 mV fall, as in 3.22, is one candidate. The
   real-number model has no such memory, which is why the ``model`` bench does not show it. A
   first ``cancel`` run used the logic image that ``make all`` had built before the change, so it
   ran the old logic (same 23.58 dB, Q through -1 to -2 and back) and is not counted. At the
   other four corners the fix left the figures of the clean-clone run unchanged: 18.28 dB at
   ss_hot, 24.29 dB at ss_cold, 28.22 dB at ff_hot and 24.95 dB at ff_cold (``signoff sim
   signoff/becanto.toml cancel --corner ss_hot,ss_cold,ff_hot,ff_cold -j 4``).

8. Model
--------

``model/frontend_model.sv`` holds the analog path in real numbers. The canceller is a nodal
network of fitted elements: the coupler's 50 ohm source, the RC-CR split, each divider bit by bit
(unit capacitance, switch resistance, bottom-plate capacitance and dummy of each bit, the coupling
between the bottom plates of adjacent bits, the open input switch, the wiring of ``in``, ``top``
and ``ref``), the reversers (closed resistance, open capacitance) and the L2 side as a Thevenin
source and impedance across ``cp`` and ``cn``. It is
solved for each code pair by Kron reduction (the split once, each divider once a code, the loop
once a pair), so the I weight moves with the Q code as on transistors. The receive path is a
fixed ratio from the load to the drains, the detector a compressing square law with a linear tail
in each range, and the comparator an offset and a seeded Gaussian draw per decision, both
referred to ``det``. The ``model`` bench fits it at the corner and runs ``rtl/search.sv`` against
it in Icarus from reset at every phase in 1 degree steps and -6 to +6 dB in 1 dB steps.

The table below gives the fit's inputs, all from the corner's netlist.

================================ ==============================================================
Part                             Source
================================ ==============================================================
canceller elements               AC with L3 open: open-circuit voltage and impedance at ``cp``,
                                 ``cn`` on 89 code pairs (16 drawn at random in each quadrant,
                                 code 0, each bit alone in both signs), then on 3 x 3 codes about
                                 the nominal trim of each quadrant, whose load phasors with L3
                                 closed join the fit
L2 side                          linear in the load phasors with L3 closed, given the canceller
drain ratio                      AC at code 0, leakage alone
detector law                     transient, tone at the antenna port from -50 to -15 dBm in
                                 2.5 dB steps of 20 ns, each range, codes at 0
comparator offset                same transient, eight known steps of ``det`` made by a current
                                 into ``det`` between hold and strobe, from 8 to 0.15 mV
decision noise                   ``.noise`` of the ``rank`` bench (estimate), each range
================================ ==============================================================

8.1 Model too slow for the search grid
   Cause: a 9-node complex Gauss-Jordan solve for every code pair took 15 ms in Icarus, and the
   4680 searches visit most of the 16129 code pairs, about 4 minutes of solving. Fix: the split
   and each divider are reduced once a parameter set, the loop once a pair, and every pair's
   result is kept. A pair takes about 1 ms, and the whole grid ran in under a minute of Icarus
   at tt.

8.2 Canceller fit with L3 closed did not converge
   Cause: the loop is near resonance at 1.95 GHz (Z_c + z_loop about 33 + 29j ohm at tt), so a
   2 ohm error in the canceller's impedance moves the load phasor by 5% and the element values
   were poorly set by the load phasors alone. A fit of the first element set on them stopped at
   7% of the leakage (rms) and 42% at codes 63/63, with a Levenberg-Marquardt search that
   also stalled (8.4). Fix: the canceller is measured alone with the
   primary open (open-circuit voltage and impedance at ``cp``, ``cn``), and the L2 side follows
   from the closed-loop phasors by two linear least-squares steps. Given the transistors' own
   Thevenin values, that L2 model reproduces the load phasors within 0.0005% of the leakage, so
   the L2 side is exact and the error is the canceller's.

8.3 One unit value could not describe the drawn divider
   Cause: the extracted ``cap_dac`` carries bottom-plate wiring that couples to ``top`` (52 fF on
   ``bot5``, 24 fF on ``bot4``), to ``in`` and to the other bits, and dummies with wiring of their
   own, so each bit has its own effective unit. With one unit capacitance and one switch
   resistance the fit of the open-primary values missed by up to 12% of the largest voltage
   (tt, Levenberg-Marquardt). Fix: unit capacitance, switch
   resistance, bottom-plate capacitance and dummy of each bit are fitted, together with the
   open input switch, the top-to-input coupling and the open reverser switch. Some values are
   not the drawn ones (a dummy of 0.24 pF a unit on bit 0, 0.27 pF of bottom plate on bit 3), as
   they also absorb the couplings between bits that the network leaves out.

8.4 Fit stopped far from its minimum
   Cause: a Levenberg-Marquardt search with a forward-difference Jacobian stalled in this
   37-element problem, and restarts from where it stopped kept gaining (1.3%, 0.2%, then 0.09%
   rms). Fix: scipy's trust-region reflective least squares, with each element held within a
   factor of e^6 of its schematic value.

8.5 Detector law flat where the low range compresses
   Cause: the law u / (1 + (u / span)^knee)^(1 / knee) levels off completely, while the low range
   still falls 7 to 22 mV per 2.5 dB from -22.5 to -15 dBm. The fitted law missed by 14 mV and
   gave 0.4 mV per step at the top of the range. Fix: a linear tail in the drain amplitude,
   which brought the worst miss to 4.8 mV (tt, in the knee near -25 dBm). The high range stays
   square law up to -15 dBm and misses by 0.04 mV, so its compression terms are left without
   meaning by the fit.

8.6 Search stalls where the reverser changes state
   Cause: with one code at full scale, the other axis's code 0 can leave less than both codes
   +1 and -1, because the crossed and straight reverser states do not meet at code 0 (code 0
   itself passes 1.9% of the leakage at tt, through the open switches and couplings). The sign-
   sign search then turns at 0 on both sides and holds there. AC of the transistors at tt
   (extracted core before the redraw, leakage at 179 degrees, Q code 63) gives 6.85 dB at I code 0 against 6.45 dB
   at -1 and 6.56 dB at +1 (scratch AC on the ``model`` bench's netlist), while the model's best
   code there, I -31, leaves 17.0 dB. The model reproduces the stall, and the search ends at
   I 0, Q 63 with 6.2 dB at 181 degrees (``model``, tt). Of the 360 phases at the nominal
   amplitude, 107 end under 19 dB at tt: 23 of them with a code held at 0 and 76 with a code at
   full scale. Fix: the search logic leaves a step between 0 and -1 unjudged, as it does the
   comparison that spans the range change, so the axis keeps its direction through the crossing
   and the next comparison is between two codes of the same reverser state. In the last two
   steps of each axis the crossing is judged (7.5). With the redrawn
   ``cap_dac`` and L3 at 5.2 nH the nominal figure at tt rose from 7.3 to 21.2 dB and the
   search figure from 2.5 to 4.3 dB, and at ss_hot from 0.7 to 9.1 dB and from 0.7 to 2.5 dB
   (``signoff sim signoff/becanto.toml model --corner tt,ss_hot``, before and after). What is
   left is the range: the worst cases end with a code near full scale or at +6 dB.

8.7 Results
   The table below gives the ``model`` bench (``signoff sim signoff/becanto.toml model``, extracted
   core, one run a corner on a shared machine). Runs 1 came before the redrawn
   ``cap_dac`` and L3 at 5.2 nH, and run 2 after them. Search is the worst over the whole grid, nominal
   the worst over every phase at -23 dBm, and the run time is the whole bench, of which the
   Icarus run of the 4680 searches took under a minute.

   ======== ======== ======== ========== =================== ============ ======== =========
   Corner   Search   Nominal  Fit error  Worst case          Below 19 dB  Offset   Run time
                                                             at nominal
   ======== ======== ======== ========== =================== ============ ======== =========
   tt, 1    2.4 dB   6.2 dB   1.64%      +6 dB, 179 deg,     107 of 360   -0.02 mV 10 min
                                         I -6, Q 43
   ss_hot,  0.9 dB   3.0 dB   1.69%      +5 dB, 188 deg,     267 of 360   -0.01 mV 8 min
   1                                     I 0, Q 23
   tt, 2    2.5 dB   7.3 dB   2.64%      -5 dB, 200 deg,     15 of 360    -0.01 mV 8 min
                                         I 0, Q 28
   ======== ======== ======== ========== =================== ============ ======== =========

   In run 2 the worst case and the nominal figure (at 3 degrees, I -1, Q -62) are both the stall of
   8.6, and 9 of the 15 phases under 19 dB at the nominal amplitude end with a code at 0. The
   model's built-in values are the fit of attempt 1 of 8.8 at tt.

   The fit error is judged on 5 x 5 codes about each quadrant's nominal trim, whose inner 3 x 3
   join the fit, so the outer ring is held out. In run 2 it is 1.98% in the (+, +) and (-, -)
   quadrants and 2.64% in the other two. In run 1 at tt it was 0.78% in the (+, +) and (-, -)
   quadrants and 1.64% in the other two, where the trim lies near codes 54/54. At ss_hot the
   trims of the opposite-sign quadrants sit at full scale (63/63) and the error is 1.26 to 1.69%.
   The decision noise is 558 uV in the low range and 371 uV in the high range at tt (``.noise``
   estimate of the ``rank`` bench's method). The other corners were not run.

   The ``cancel`` bench fits the model on its own (the same grid, and 3 x 3 codes about its held
   code with L3 closed) and compares it with the transistors at the held code. At tt (extracted
   core, leakage at 358.17 degrees, held code I 31, Q -63) the model is 0.11 dB from the held
   clock's residual (``model_error_db``), and its vector error at that code pair is 0.022 of the
   transistors' residual (``held_fit_ratio``, limit 0.2). The held clocks run with the
   trapezoidal rule at a 4.9 ps largest step, as the whole transient does (4.4). The held code
   leaves 17.5 dB there, so this agreement is not yet tested at a deep null. The whole ``cancel``
   run took 30 minutes at tt, of which the model fit took about 5. With the redrawn ``cap_dac``
   and L3 at 5.2 nH the held code (I 26, Q -63 at 2.2 degrees) leaves 29.8 dB, and the model
   is 1.92 dB from the transistors there, with a vector error of 0.153 of their residual
   (``signoff sim signoff/becanto.toml cancel --corner tt``). Both rows are met, with little
   margin, because the fit's error is now a larger share of the deeper null.

   With the planted slip in the CR arm of ``quad_split`` (``tests/faults/quad_split_cr_slip.patch``
   applied by hand to the worktree for one ``model`` run at tt before the redraw, then removed) the nominal figure
   fell from 6.2 to 2.8 dB and the search figure from 2.4 to 1.4 dB. With the search across the
   reverser crossing (8.6) the nominal row is met at tt (21.2 dB), and the same slip, applied to
   a copy, puts it at 16.1 dB (``signoff sim signoff/becanto.toml model --corner tt``), so the
   fault now turns the row from passing to failing.

8.8 Fit error at the held-out codes
   Cause: in the drawn ``cap_dac`` the bottom-plate wires of adjacent bits run side by side, and
   the extraction couples bits 0 to 4 each to the next by 14 to 17 fF (3.4 fF from bit 4 to bit
   5), close to one unit capacitance of 21 fF. A coupling of this kind carries current only
   while its two bits are in different states, so it acts on some codes and not on their
   neighbours, which no value of a bit's own elements can describe. In run 2 at tt the held-out
   error sat on one I code of each ring: I +50 and -50 in the opposite-sign quadrants (2.51 to
   2.64% at every Q code of the ring) and I +33 and -33 in the same-sign quadrants (1.52 to
   1.99%), while every other ring code stayed under 1.1%. Scratch AC of the canceller alone (L3
   open) at the 100 ring and inner codes split the error by part: the canceller's open-circuit
   voltage missed by 1.8 to 2.0% at those codes and its impedance by less than 0.06 ohm, the
   canceller's share of the error at the load was up to 2.11% and the L2 side's, given the
   measured canceller, up to 0.66%. The other causes were ruled out on the same data. With the
   ring's own open-primary values added to the fit (as a diagnosis only), the network still
   missed the voltage at those codes by 1.3 to 1.4%, so no weighting of the pairs can remove the
   error. A fit run to 1500 evaluations instead of 300 ended at the same 2.64%. The error is
   the same in both reverser states (I +50 and -50), so the reverser is not its source. Fix:
   the bottom plates stay nodes of the divider, and a capacitance from each bit's bottom plate
   to the next bit's joins the network in ``becanto/model_fit.py`` and ``model/frontend_model.sv``
   (five elements, 42 in all).

   The table below gives each attempt on the ``model`` bench (``signoff sim signoff/becanto.toml
   model -j 2``, extracted core). Same and opposite are the worst held-out error in the same-sign
   and opposite-sign quadrants at tt, and the run time is the whole bench at tt on a shared
   machine.

   ======= ======================= ======== ======== ======== ======== ======== ======== ========
   Attempt Change                  Same,    Opposite ss_hot   ff_hot   Nominal  Search   Run time
                                   tt       tt                         tt       tt
   ======= ======================= ======== ======== ======== ======== ======== ======== ========
   0       none (run 2 of 8.7)     1.99%    2.64%    --       --       21.2 dB  4.3 dB   23 min
   1       bottom plates of        0.15%    0.29%    0.29%    0.54%    8.3 dB   3.6 dB   18 min
           adjacent bits coupled
   ======= ======================= ======== ======== ======== ======== ======== ======== ========

   The ``fit_error`` row is met at tt, ss_hot and ff_hot with attempt 1, which is the model as
   it stands, and the other attempts were not needed. At ff_hot the error is 0.54% in the
   same-sign quadrants, whose trims sit at codes 32/31, and 0.24% in the others. The ss_cold and
   ff_cold corners were not run. The grid fit's rms error fell from 0.40% to 0.15% of the
   largest value. The Icarus run of the searches took 2.0 min against 1.96 min for the earlier
   network on the same loaded machine, so the divider's larger reduction costs nothing that can
   be seen. The ``cancel`` bench fits the same network, and at tt (held code I 26, Q -63 at 2.2
   degrees) the model is now 0.55 dB from the transistors against 1.92 dB, with a vector error
   of 0.117 of their residual against 0.153 (``signoff sim signoff/becanto.toml cancel --corner
   tt``, 35 min).

   The more exact network moved the nominal figure at tt from 21.2 to 8.3 dB, and 86 of the 360
   phases at the nominal amplitude now end under 19 dB. Of these, 83 end on an I code of 35 or
   51 (either sign), next to 36 or 52, where bits 0 and 1 turn off and bit 2 turns on. In the
   model that step is 0.15 LSB and turned 68 degrees from the others at Q -7.
   Scratch AC of the transistors along both axes through the worst end point (259 degrees,
   I -35, Q -7) agreed with the model within 0.05 dB, and gave 8.37 dB at I -35 against 8.36 dB
   at -36, so the step is the circuit's and the sign-sign search turns on it. The earlier model's
   2% error at such codes hid the step, and its 21.2 dB was optimistic. At ss_hot the nominal
   figure is 5.1 dB and the search figure 2.4 dB (9.1 and 2.5 dB with the earlier network, 8.6),
   and the worst search there also ends on I -35. At ff_hot they are 10.9 and 4.4 dB, the
   worst ending on I 35.

   With the LNA bias loop and L3 at 5.0 nH of 2.13 and the comparator of 3.26, the clean-clone
   run of ``make check`` on commit 3ab6a74 gave the ``model`` figures below (extracted core).

   ======== ========== ========== ========== ===================================
   Corner   Fit error  Nominal    Search     Worst search
   ======== ========== ========== ========== ===================================
   tt       0.26%      8.83 dB    4.35 dB    +6 dB, 355 deg, I 8, Q -52
   ss_cold  0.28%      8.01 dB    2.94 dB    +6 dB, 232 deg, I -39, Q 11
   ss_hot   0.45%      5.29 dB    2.52 dB    +5 dB, 222 deg, I -35, Q 13
   ff_cold  0.30%      26.52 dB   6.34 dB    +6 dB, 279 deg, I -35, Q -26
   ff_hot   0.49%      16.08 dB   5.02 dB    +6 dB, 279 deg, I -35, Q -21
   ======== ========== ========== ========== ===================================

   The fit error row is met at every corner. The nominal row is met only at ff_cold.

8.9 Guard tracks between the bottom plates
   Attempt N1 on the ``nominal`` row put a vss track between every two switched tracks of each
   row's channel in ``layout/cap_dac.tcl``, tied to the vss spine, and a vss guard spine between
   every two switched spines, tied to the ground strap under the array. The merged extraction
   (``make extracted``) then coupled each of ``bot0`` to ``bot4`` to the next by 0.4 to 1.6 fF
   instead of 14 to 17 fF, and the load dummies by at most 1.7 fF instead of 22 fF. DRC and LVS
   passed (``signoff run signoff/cap_dac.toml --only drc,lvs``), and the area grew from 27216 to
   29683 um^2. The guards added 37 fF to ground on the six bottom-plate nets together and
   5.6 fF on ``top``.

   The table below gives the runs on N1 against the design as it stands (N0, the clean-clone
   run of commit 3ab6a74), all on the extracted core. The ``model`` figures come from
   ``signoff sim signoff/becanto.toml model --corner tt -j 2``, the ``cancel`` figures from
   ``signoff sim signoff/becanto.toml cancel --corner ss_hot,tt -j 2`` and ``trim`` from
   ``signoff sim signoff/cap_dac.toml trim --corner tt``.

   ======= ========== ========== ========== ========== ============ ============
   Attempt Nominal,   Search,    Cancel,    Cancel,    Held fit,    Trim, tt
           tt         tt         tt         ss_hot     tt
   ======= ========== ========== ========== ========== ============ ============
   N0      8.83 dB    4.35 dB    23.58 dB   18.28 dB   0.013        34.4 dB
   N1      14.10 dB   3.84 dB    31.82 dB   15.06 dB   0.302        37.5 dB
   ======= ========== ========== ========== ========== ============ ============

   N1 was withdrawn, because it lost the ``cancel`` row at ss_hot. The code-63 current only just
   meets the nominal leakage there (``canceller_range`` 1.00), and the bottom plates of the on
   bits load the divider input through their switches, so the guards' capacitance took about 3%
   of the drive. The search held I 63 and the AC optimum at the worst phase fell from about 18.3
   to 16.2 dB. At tt the held code suppressed 36.0 dB, and the ``held_fit`` row, the cancel
   bench's fit error over the transistors' residual at that code, failed at 0.30 against 0.2,
   because the residual there was four times smaller than before.

   With N1 the 74 phases that ended under 19 dB at the nominal amplitude all ended on I code 47
   or -47, with Q between -22 and 22. The worst was 243 degrees, ending on I -47, Q 14, where the
   model's optimum lies at I -57, Q 24. Scratch AC of the transistors at tt (the model bench's
   closed deck, I from -52 to -42 at Q 14) agreed with the model. Each step along I moved the
   canceller by 1.1 to 1.5 LSB at 141 to 166 degrees from its code vector, except the step from
   -48 to -47, which moved it by 0.72 LSB at 89 degrees, so I -47 was a local minimum on both
   axes. The divider input ``iq_i`` fell by 1.9% from I -47 to -48 (2.3% from -15 to -16),
   while a step of bit 0 alone moved it by 0.1 to 0.7%. The load dummies therefore do not hold
   the input load at every code, and the weight of a major carry changes with the bit pattern.
   The I and Q directions, 64 degrees from quadrature at tt, let a turned step stop the search
   where axes in quadrature would not.

   Any fix of the coupling must therefore come with drive to spare at ss_hot, and the carry at
   47 needs dummies whose load follows the signal units bit by bit. Attempt N2 (8.10) takes the
   dummies out of the array.

8.10 Load dummies beside their switches
   Cause: the two halves of each load dummy sat in the mirrored outer rows of the array, so the
   ``dum`` and ``dmid`` nets of every bit ran a metal3 spine and metal4 spine over the whole
   height of the array beside those of the next bit, and coupled to them by 7 to 22 fF
   (``dum1`` to ``dum2`` 22.2 fF, ``dmid2`` to ``dmid3`` 22.1 fF). A coupling between the
   nets of two bits loads the divider input only while the two bits differ, so the input moved
   by up to 3.4% from one code to the next (scratch AC of the transistors along I at Q 14, tt),
   and single steps fell to 0.14 LSB (35 to 36) and 0.19 LSB (-51 to -52). By the extracted
   capacitances, the dummies' wiring also differed from their own bits' wiring, by about 15 fF of
   load on bit 1 and 11 fF on bit 3.

   The diagnosis ran the ``model`` bench itself (its fit and the search of 8.7) at tt on copies
   of the extracted core whose merged ``cap_dac`` netlist was edited, through the bench's
   ``$SIGNOFF_NETLIST``; ``cancel`` ran the same way at ss_hot. These are scratch runs, not
   layouts. The unedited copy gave the clean-clone figure again (8.83 dB); its ``cancel``
   figures at ss_hot, and those of N0 below, are from the clean-clone run of commit 7db6556.

   ============================================= ========== ========== ==========
   Netlist edit, extracted core                  Nominal,   Cancel,    AC optimum,
                                                 tt         ss_hot     ss_hot
   ============================================= ========== ========== ==========
   none                                          8.83 dB    18.28 dB   19.85 dB
   couplings between bits removed                19.73 dB   --         --
   only those among the dummy nets removed       21.67 dB   --         --
   only those among the bottom plates removed    21.09 dB   --         --
   all couplings between bits at a quarter       21.16 dB   --         --
   every parasitic of the dummy nets removed     26.72 dB   19.34 dB   20.96 dB
   ============================================= ========== ========== ==========

   Fix (attempt N2): each dummy is two MIM plates in series beside its own switches, each of
   the area of its bit's units (w = 3.25 sqrt(n) - 0.15 um, so the kit's area law gives n units'
   capacitance), with a 0.35 x 9 um xhigh_po bleed of about 53 kohm on the middle node. The
   input plate's own metal4 strip takes the dummy wire, which runs back from the switches on
   metal4 in its own band, and no dummy wire meets another bit's. The array keeps only the 63
   signal and 63 reference units. The inter-bit couplings of the switched nets fell from 237 to
   70 fF, all of it now between the bottom-plate tracks of the signal rows, and the dummies'
   wiring to ground from 370 to 154 fF. DRC and LVS passed (``signoff run
   signoff/cap_dac.toml --only drc,lvs``), and the area fell from 27216 to 19534 um^2.

   The table gives each layout of N2 on the extracted core: ``model`` and ``cancel`` run as
   above, on the merged extraction of each layout (``make extracted``). N2a kept a square grid
   of 12 x 12 inner places, which spread the reference array over eight rows and added 35 fF
   from ``ref`` to ground; N2b puts the reference array back in four rows on a grid of 8 rows of
   16; N2c, not kept, took ``ref`` onto metal5 straps, which cut 7 fF to ground but added 4 fF
   from ``ref`` to ``top`` and left the AC optimum where it was. The drive that the cancel row
   needs at ss_hot then came from the RC arm of ``quad_split``, whose resistor (65 ohm) had
   been sized with the earlier divider's load: the AC optimum at the worst phase is
   20.72 dB at 0.92 of it, 20.25 dB at 0.95, 19.95 dB at 0.97 and 18.61 dB at 1.07.

   ========= ================ ========== ========== ========== ========== =============
   Attempt   Layout, RC arm   Nominal,   Cancel,    Cancel,    Model      Nominal with
                              tt         ss_hot     tt         error, tt  the CR slip
   ========= ================ ========== ========== ========== ========== =============
   N0        in the array,    8.83 dB    18.28 dB   23.58 dB   0.14 dB    --
             65 ohm
   N2a       12 x 12, 65 ohm  22.56 dB   17.65 dB   35.77 dB   2.84 dB    19.92 dB
   N2b       8 x 16, 65 ohm   25.49 dB   18.07 dB   --         --         --
   N2c       N2b, ref on      25.70 dB   --         --         --         --
             metal5
   N2b, 0.92 60 ohm           19.82 dB   19.01 dB   33.31 dB   1.83 dB    21.00 dB
   N2b, 0.95 62 ohm           22.33 dB   18.65 dB   37.16 dB   1.48 dB    18.71 dB
   N2b, 0.97 63 ohm           27.84 dB   18.41 dB   33.19 dB   0.18 dB    19.01 dB
   ========= ================ ========== ========== ========== ========== =============

   The design takes N2b with the RC arm at 62 ohm. The cancel row at ss_hot, the
   specification's row at its worst corner, gains 0.37 dB over N0 there and 0.24 dB over the arm
   at 63 ohm, and the nominal row keeps 3.3 dB. At 60 ohm the cancel row gains more, but the
   nominal row keeps 0.8 dB, and that figure moves by several dB between neighbouring designs,
   because it is the worst of 360 searches that each end on one code. The worst nominal case at
   62 ohm ends at I 51, Q -1 (90 degrees), beside the reverser crossing, as the one at 60 ohm
   does (I -51, Q -1 at 266 degrees), where scratch AC of the transistors gives 19.7 dB at
   Q -1, 34.8 dB at Q 0 and 47.0 dB at Q 1; the search in the model stops at Q -1 there. The planted slip in the CR arm of ``quad_split`` puts the nominal row at
   18.71 dB with the arm at 62 ohm, 19.01 dB at 63 ohm and 21.00 dB at 60 ohm; the last column
   is given so that the choice can be read beside it.

   With the deeper null, the ``model_error`` row at tt compares the model with a held residual
   near 37 dB below the leakage. AC and transient of the transistors then differ: at the held
   code of N2a (I 2, Q 60, 157.45 degrees, scratch transient of the fixture with the codes held,
   trapezoidal rule) the transient residual was 1.8 dB under AC at 2, 1 and 0.5 ps, and at a
   tenth of both drives as at full drive, so neither the step nor the signal level sets it.
   Probing the transmit path alone, the transient matched AC within 0.01% at ``txin`` and 0.11%
   at the divider input, and fell 0.28% short across the divider output, after which the ratio
   held through the reverser, L3 and the LNA. A 0.28% error in one of two nearly equal vectors
   is 1.7 dB at a 37 dB null. Its cause inside ``cap_dac`` is not found.

   The clean-clone run of ``make check`` on commit e6dfb32 (extracted core) gave the figures of
   the scratch runs again: ``nominal`` 22.33 dB at tt, ``cancel`` 37.15 dB at tt, 26.84 dB at
   ss_cold, 18.64 dB at ss_hot, 29.43 dB at ff_cold and 29.54 dB at ff_hot, ``model_error``
   1.489 dB and ``held_fit`` 0.017 at tt, and ``fit_error`` 0.11 to 0.23%. The noise figure at
   ss_hot is 5.41 dB against 5.42 before, and the planted slip in ``quad_split`` fails the
   ``nominal`` row (``faults``, 3 of 3 caught). At ss_hot and ff_hot the nominal figure of the
   model is 13.07 and 16.44 dB, where the row is not judged.

9. Rows not met
---------------

The table below lists each row that the design as it stands does not meet, with its best figure
on the extracted core from the clean-clone run of ``make check`` named in the README, and the
notes that record the attempts on it. Each stands in ``signoff/pending``.

====================== ========== ============================= ====================================
Row                    Limit      Worst figure                  Attempts
====================== ========== ============================= ====================================
search                 >= 19 dB   2.98 dB, ss_hot               2.7 (T1 to S2), 2.10 (A1 to X3),
                                                                2.11 (B1 to X6), 2.13 (C1, C2),
                                                                8.6, 8.8, 8.10
nf_penalty             <= 0.3 dB  2.01 dB, ff_hot               locked row, 2.7, 2.9, 2.10
rank_margin            >= 5       3.29, ff_hot seed 8           3.19 (R0 to R3), 3.26 (D1 to D3),
                                                                3.27 (M1 to M3)
canceller_range        >= 2.6     1.00, ss_hot                  2.7, 2.10, 2.11, 2.13, 2.14
canceller_angle        <= 20 deg  51 deg, ss_cold               2.4, 2.8, 2.10 (A2, A4, X3),
                                                                2.11 (X5, X6)
canceller_r_reflected  <= 5 ohm   21.57 ohm, ff_hot             2.7, 2.10, 2.13, 2.14
====================== ========== ============================= ====================================

Range. The code-63 current of the weaker axis equals the current that cancels the nominal
leakage at the slow corners, while the search row asks the canceller to follow a leakage 6 dB
above nominal, twice that current, and the range row 2.6 times it. Every lever that raised the
drive (L3, the reverser width, the RC-CR level, the unit switches) raised the resistance that the
loop reflects into L2 with it, at about 0.35 dB of noise figure for each decibel of range (2.7).
The noise figure at ss_hot is 5.43 dB against 5.5 with L3 at 4.85 nH, so 6 dB more range would put
it near 7.5 dB. The search, range and reflected-resistance rows are out of reach together in
this topology, and the penalty row with them. The temperature-rising LNA bias of 2.13 bought
the noise-figure margin that paid for L3 at 5.0 nH, and 2% more of that current pays for 4.85 nH
(2.14), enough to cancel the nominal leakage at ss_hot but no range beyond it.

Angle. The split is sized for the worst-phase suppression at ss_hot rather than for quadrature.
A split in quadrature at every corner (X3 of 2.10) gave both axes more current and lost 4 dB at
the worst phase, and turning the RC arm either way on the extracted core (X5, X6 of 2.11) lost
0.9 to 1.4 dB. The loop current returning through the on units into both split outputs adds 18
to 27 degrees at the grid corners that no sizing of the split removes. With the dummies beside their switches
(8.10) the angle is 31 to 51 degrees from quadrature, against 53 to 80 before.

Margin. The margin is the low-range step less the comparator's residual offset, over the decision
noise, and at ss_hot both are near their bounds. The detector of 3.27 (M2) raised the least margin
at ss_hot from 2.85 to 3.69 sigma and met 5 sigma at ff_hot (5.02), with the pair current at about
1.5 times that of 3.26 and the detector at 492 uA. At ss_hot, seed 2, 5 sigma needs the noise at
``det`` to fall from 428 to 298 uV, about twice the pair current again, which is beyond the
detector's 1 mW, while the residual offset of 0.9 to 1.1 mV on that seed is held by the
preamplifier's gain near 3. Seeds 2, 11, 15 and 7 stay under 5 sigma at ss_hot. The three attempts
of 3.27 show the row out of reach within 1 mW with this detector and comparator. M2 was not kept,
because it leaves no margin on the noise figure at ss_hot, so the detector in the cells is that of
3.26 and its figure is the one in the table. In the sign-off run of commit 1cecc2a, with the
comparator of 3.28, the least margin is 3.29 sigma at ff_hot (seed 8) and 3.39 at ss_hot (seed 15),
with no wrong decision.

Nominal. The row is met since 8.10, where the load dummies left the array. The attempts are N1
(8.9, withdrawn) and N2 (8.10). The planted slip in ``quad_split`` that aims at it is not caught
since L3 went to 4.85 nH (2.14) and stands in ``signoff/pending``.
