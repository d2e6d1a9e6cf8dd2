Becanto receive front end
=========================

1. Description
--------------

Becanto is the receive front end of a WCDMA band-1 FDD radio in SKY130 at 1.8 V. It receives 2.11
to 2.17 GHz into a 100 ohm differential mixer load and cancels the 1.95 GHz transmit leakage that
passes the duplexer before it reaches the low-noise amplifier. A sample of the transmitter, taken
30 dB down by a coupler at the PA output, is split into quadrature, weighted by two 6-bit
capacitor dividers with polarity reversers and injected in antiphase through a primary wound with
the 2:4 input balun. When the transmitter comes on, a square-law detector on the LNA drains, an
autozeroed comparator and a sign-sign search trim the I and Q codes of the dividers.

Every analog block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1. The coils are lumped. ``lna_core``, ``cap_dac`` and ``reverser`` are drawn in Magic
and simulated from their extraction. The search is ``rtl/search.sv``, and a real-number model,
``model/frontend_model.sv``, runs it over every leakage phase and amplitude.

2. Block diagram
----------------

The figure shows the signal path and the calibration loop.

.. code-block:: text

    PA --30 dB coupler--> txin --> quad_split --I--> cap_dac --> reverser --+
                                               \--Q--> cap_dac --> reverser --+-- L3 (cp, cn)
                                                                             : k 0.35 to L2
    duplexer leakage --> rfin --> L1 ===k 0.85=== L2 --> lna_core --> lna_load --> outp, outn
                                                           |
                                        detector (dp, dn) --> comparator --> search
                                                                               |
                          mag_i, neg_i, mag_q, neg_q, az, strobe, range, den <-+

The blocks are listed below with their implementation.

============== ====================================================================== =========
Block          Contents                                                               Drawn
============== ====================================================================== =========
transformer    L1 3 nH, centre-tapped L2, L3 4.85 nH, couplings 0.85, 0.35 and 0.05   no
lna_core       cascode pair, 51 units of four 5 um fingers, mirror diode, gate bias    yes
lna_coils      degeneration 0.4 nH and drain tank 7 nH a side, Q 10                   no
lna_load       0.48 pF tap into the 100 ohm load, 1.8 kohm returns                    no
quad_split     RC-CR at 1.95 GHz                                                      no
cap_dac        63 signal units, 63 reference units, load dummies, NMOS switches       yes
reverser       four NMOS switches, straight or crossed                                yes
detector       AC-coupled square-law pairs, low and high range                        no
comparator     preamplifier with offset storage, second gain stage, StrongARM latch   no
bias           LNA current from a loop rising with temperature, mirrors from the      no
               100 uA reference for the detector and comparator
search         sign-sign search, rtl/search.sv                                        logic
============== ====================================================================== =========

3. Ports and controls
---------------------

The analog ports of the top level ``frontend`` are listed below. Every control enters its cell
through a transistor inverter, so a full-swing logic level with a 100 ps edge drives it.

=================== ========= ==========================================================
Port                Type      Function
=================== ========= ==========================================================
``rfin``            RF in     antenna port after the duplexer, 50 ohm
``txin``            RF in     coupler port, 30 dB below the PA output, 50 ohm source
``outp``, ``outn``  RF out    to the 100 ohm differential mixer load
``iref``            bias      100 uA reference current into the cell
``mi0`` to ``mi5``  logic     I divider code (``mag_i``)
``ni``              logic     I reverser, 1 crosses (``neg_i``)
``mq0`` to ``mq5``  logic     Q divider code (``mag_q``)
``nq``              logic     Q reverser (``neg_q``)
``az``              logic     comparator autozero, 1 closes the offset storage loop
``strobe``          logic     comparator strobe, rising edge decides
``rng``             logic     detector range, 1 selects the high range
``den``             logic     detector enable
``cmp``             logic out 1 when the second detector sample is the larger
``vdd``, ``vss``    supply    1.62 to 1.98 V
=================== ========= ==========================================================

The search logic ``search`` has the ports below. It runs from a 50 MHz clock.

=================== ====== ============= =================================================
Port                Dir    Width         Function
=================== ====== ============= =================================================
``clk``             in     1             50 MHz
``rst_n``           in     1             asynchronous reset, active low
``en``              in     1             transmitter on; low forces both codes to 0
``warm``            in     1             sampled when ``en`` rises, 1 loads ``init_i``
                                         and ``init_q``, 0 starts from code 0
``init_i, init_q``  in     7, signed     start codes of a warm start, saturated to +/-63
``steps``           in     8             steps before the codes are held (150)
``cmp``             in     1             comparator decision
``mag_i, mag_q``    out    6             divider codes
``neg_i, neg_q``    out    1             reverser controls
``az, strobe``      out    1             comparator phases
``range``           out    1             detector range
``den``             out    1             detector enable
``done``            out    1             search finished, codes held
=================== ====== ============= =================================================

4. Calibration sequence and timing
----------------------------------

The search runs once each time the transmitter comes on. ``en`` rising enables the detector
(``den``) and loads the start codes on the next falling clock edge: code 0 on both axes in the
high detector range for a cold start (``warm`` low), or ``init_i`` and ``init_q`` in the low
range for a warm start. The search then takes 150 steps, alternating
between the I and Q axes, and each step takes two clocks (A and B). The table gives the events
of one step.

===================== ================================================== ===============
Edge                  Comparator                                         Codes
===================== ================================================== ===============
rising edge of A      ``strobe`` rises, the latch decides the comparison held
falling edge of A     ``strobe`` falls, ``az`` closes on the detector    held
rising edge of B      ``az`` opens, the level of this code is stored      held
falling edge of B     preamplifier follows the difference                 one LSB step
===================== ================================================== ===============

An axis reverses when its last step made the residual larger, and at +/-63 it reverses rather
than wrapping. A step between codes 0 and -1 changes the reverser's state, and its comparison is
discarded so that the axis keeps its direction through code 0, except in the last four steps (two
on each axis), where it is judged like any other step. A cold start changes to the low range
after step 80 when at least four steps follow, and discards the comparison that spans the change.
A cold start of fewer than 84 steps stays in the high range. After the last step each axis steps
back once if its last step made the residual larger, the codes are held, and ``done`` is asserted
from clock 304. ``den`` falls with ``done``, so the detector draws no current while the codes
are held. The comparator stays biased. ``en`` falling returns both codes to 0. From reset, and
from the fall of ``en`` until the first hold of a search, ``az`` is held closed so that the
comparator follows the detector while its bias settles.

5. Electrical characteristics
-----------------------------

Conditions: 1.62 to 1.98 V, -40 to 85 C, the five sign-off corners of the table below, a
-23 dBm tone at 1.95 GHz at the antenna port for the cancellation figures, a -3 dBm transmitter
behind the 30 dB coupler, and a 100 uA reference. Every figure is the worst over the five
corners, and over 20 mismatch seeds a corner where the row has samples.

========= ========= ======== ======== ============ ============
Corner    Process   Supply   Temp.    Resistors    Capacitors
========= ========= ======== ======== ============ ============
tt        tt        1.80 V   27 C     typical      typical
ss_cold   ss        1.62 V   -40 C    high         high
ss_hot    ss        1.62 V   85 C     high         high
ff_cold   ff        1.98 V   -40 C    low          low
ff_hot    ff        1.98 V   85 C     low          low
========= ========= ======== ======== ============ ============

Figures come from ``signoff run signoff/becanto.toml`` on commit 1cecc2a, the run that ``make
check`` makes, on the extracted core, with the cells that are not drawn on their schematics. Model
figures come from the ``model`` bench of the same run. Schematic figures of the same cells were not
run, and the design notes give those of the design before layout (2.10). The tables below give the
figure at tt and the worst over the corners. For the rank rows they give the runs with a wrong
decision out of those run.

The cancellation figures are given below.

==================================================== =========== =========== ======================== ============
Figure                                               Limit       tt          Worst                    Bench
==================================================== =========== =========== ======================== ============
Suppression at the worst of 16 leakage phases,       >= 18 dB    34.75 dB    21.21 dB, ss_hot         ``cancel``
whole circuit with the search logic
Suppression near each axis end, at the reverser      >= 18 dB    --          18.76 dB, ss_hot         ``axes``
crossing, whole circuit with the search logic
Suppression by the codes held after the search,      >= 18 dB    35.72 dB    22.68 dB, ss_hot         ``cancel``
worst of 16 leakage phases
Suppression by the codes held after the search,      >= 18 dB    --          22.75 dB, ss_hot         ``axes``
near each axis end
Model, search from reset, every phase, -6 to +6 dB   >= 19 dB    4.55 dB     2.98 dB, ss_hot          ``model``
Model, search from reset, every phase at -23 dBm     >= 19 dB    20.57 dB    --                       ``model``
Model against transistors at the held code           <= 2 dB     0.356 dB    --                       ``cancel``
Model fit, vector error near each trim               <= 1 %      0.13 %      0.18 %, ff_cold          ``model``
Supply power at 1.8 V                                <= 12 mW    11.88 mW    --                       ``cancel``
Model fit at the held code over the residual there   <= 0.2      0.017       --                       ``cancel``
LNA bias loop current after a supply ramp            >= 0.95     1.000       1.000, tt                ``startup``
==================================================== =========== =========== ======================== ============

The 16 phases include none whose null falls between codes 0 and -1 of one axis, where the
reverser changes state; suppression is lower at such phases. The ``axes`` row holds the whole
circuit at such a phase near each axis end at ss_hot. The search rows give the mean of clocks 25
to 32. The held rows give what the receiver keeps after the trim: the tone at the load over the
last clock of the run, 20 to 40 ns after ``done``, with the codes held. At the +Q end at ss_hot
the search holds I 0, Q 63, which leaves 24.60 dB. Each step across a reverser crossing drives
``det`` down by about 150 mV for about 2 ns at ss_hot, and the comparator is sized to recover from
falls of up to 260 mV before the strobe (design notes 3.28).

At slow transistors, 1.62 V and 85 C with resistors and capacitors low, outside the sign-off
corners, the Q axis is the shorter one. There the ``circle`` bench (``make crossings``) runs the
whole circuit with the search logic at the two leakage phases of least AC optimum over the whole
circle and leaves 18.40 dB at 185.5 degrees, the least of its four searches, against the 18 dB
limit, and 19.52 dB with the codes held. The ``axes`` bench there holds at least 21.31 dB
(``doc/crossings.rst``, one run of each on the files of commit 1cecc2a, extracted core).

The receive path is given below, at the canceller's trimmed code in each sign quadrant.

==================================================== =========== =========== ======================== ============
Figure                                               Limit       tt          Worst                    Bench
==================================================== =========== =========== ======================== ============
Power gain at 2.14 GHz                               >= 12 dB    15.06 dB    13.45 dB, ss_hot         ``rx``
Noise figure at 2.14 GHz (.noise estimate)           <= 5.5 dB   4.51 dB     5.43 dB, ss_hot          ``rx``
Noise figure over that with the primary open         <= 0.3 dB   1.55 dB     2.01 dB, ff_hot          ``rx``
Worst S11, 2.11 to 2.17 GHz (stretch)                <= -8 dB    -14.16 dB   -10.91 dB, ff_cold       ``rx``
IIP3, canceller at code 0 (stretch)                  >= -10 dBm  -6.37 dBm   -7.17 dBm, ff_cold       ``iip3``
Least mu, 0.1 to 10 GHz                              >= 1        1.036       1.028, ss_hot            ``stability``
==================================================== =========== =========== ======================== ============

The detector and comparator are given below, with 20 mismatch seeds a corner.

==================================================== =========== =========== ======================== ============
Figure                                               Limit       tt          Worst                    Bench
==================================================== =========== =========== ======================== ============
Wrong decisions, -45 against -44 dBm                 0           0 of 20     0 of 100                 ``rank``
Wrong decisions, -17 against -17.15 dBm              0           0 of 20     0 of 100                 ``rank``
Least margin over the decision noise (.noise         >= 5        5.56        3.29, ff_hot seed 8      ``rank``
estimate)
Phase margin of the autozero loop                    >= 60 deg   110 deg     102 deg, ss_cold         ``stability``
==================================================== =========== =========== ======================== ============

The canceller's own figures are given below.

==================================================== =========== =========== ======================== ============
Figure                                               Limit       tt          Worst                    Bench
==================================================== =========== =========== ======================== ============
L3 current at code 63 over the nominal code          >= 2.6      1.08        1.00, ss_hot             ``canceller``
I/Q angle, distance from 90 degrees                  <= 20 deg   43 deg      51 deg, ss_cold           ``canceller``
Resistance reflected into L2, calibrated pair        <= 5 ohm    17.16 ohm   21.57 ohm, ff_hot        ``canceller``
==================================================== =========== =========== ======================== ============

The search logic is given below (no analog corner).

==================================================== =========== ======================================== ============
Figure                                               Limit       Result                                   Bench
==================================================== =========== ======================================== ============
Failed checks of the logic bench and reset test      0           0                                        ``logic``
Setup slack after routing, 50 MHz, 5% derate         >= 0 ns     0.516 ns                                 ``flow``
Hold slack after routing                             >= 0 ns     0.116 ns                                 ``flow``
Routing and DRC violations                           0           0                                        ``flow``
==================================================== =========== ======================================== ============

6. Typical curves
-----------------

The curves come from ``make plots`` on commit 1cecc2a, after its ``signoff run``. The gain, noise figure and S11 against frequency at tt (``curves`` bench, extracted
core) are shown with the canceller at its trimmed code and with the primary open. The band 2.11 to
2.17 GHz is shaded.

.. image:: small_signal.png

The suppression of each clock of the whole-circuit search at the worst of the 16 leakage phases
at each corner (``cancel`` bench of the CI run, extracted core) is shown below, from the start
4 LSB from the AC optimum. The ``cancel`` figure is the mean of the last eight clocks.

.. image:: search.png

The model's suppression after a search from reset at every leakage phase and amplitude at tt
(``model`` bench of the CI run, fitted to the extracted core) is shown below. The white line is
19 dB.

.. image:: model_search.png

7. Layout
---------

``lna_core``, ``reverser`` and ``cap_dac`` are drawn in Magic from the kit's device
generators. The coils stay lumped. The table gives the figures of each drawn cell from its own
configuration (``signoff run signoff/CELL.toml``, extracted).

============ ======= ======= ============ ========================================== ============
Cell         DRC     LVS     Area         Row                                        Worst
============ ======= ======= ============ ========================================== ============
lna_core     0       match   6700 um^2    gain at 2.14 GHz, canceller at code 0       13.46 dB, ss_hot
reverser     0       match   2084 um^2    suppression at the trimmed code (``trim``)  35.9 dB, ff_cold
cap_dac      0       match   19534 um^2   suppression at the trimmed code (``trim``)  36.7 dB, ff_cold
============ ======= ======= ============ ========================================== ============

.. image:: lna_core.png

.. image:: reverser.png

.. image:: cap_dac.png

8. Figures not met
------------------

The rows below are not met on the extracted core. Each stands in ``signoff/pending`` with its
best figure, and section 9 of the design notes gives the analysis and the attempts behind it.

=========================================== ============ ======================== ===================
Figure                                      Limit        Worst                    Attempts (notes)
=========================================== ============ ======================== ===================
Model, search from reset, -6 to +6 dB       >= 19 dB     2.98 dB, ss_hot          2.7, 2.10, 2.11,
                                                                                  2.13, 8.6, 8.8, 8.10
Noise figure over that with primary open    <= 0.3 dB    2.01 dB, ff_hot          2.5, 2.7, 2.10
Margin over the decision noise              >= 5         3.29, ff_hot seed 8      3.19, 3.26, 3.27
L3 current at code 63 over the nominal      >= 2.6       1.00, ss_hot             2.10, 2.11, 2.13
I/Q angle from quadrature                   <= 20 deg    51 deg, ss_cold          2.4, 2.10, 2.11
Resistance reflected into L2                <= 5 ohm     21.57 ohm, ff_hot        2.7, 2.10
=========================================== ============ ======================== ===================

The canceller delivers a code-63 current equal to the nominal at ss_hot, so it has
no range beyond the nominal leakage there. Each lever that adds range (L3, the reverser width,
the RC-CR level) also adds reflected resistance and noise figure, about 0.35 dB of noise figure
for each decibel of range.

9. Verification
---------------

``make check`` runs the tests of the measurement code, then ``signoff run`` on
``signoff/becanto.toml`` (kind models, every row of the specification at the five corners on the
extracted core) and on the configurations of the three drawn cells (kind analog, DRC, LVS and
their row on the extracted netlist), then prints ``signoff/pending``. The benches are listed
below.

=============== ================================================================================
Bench           What it runs
=============== ================================================================================
``cancel``      AC trim at 16 leakage phases, then the whole circuit with the search logic in
                ngspice (d_cosim) at the worst of them, from 4 LSB off the optimum, with the codes
                held after ``done``, and the model error at the held code (tt)
``axes``        near each axis end, the leakage phase whose AC optimum lies within one code of the
                other axis's reverser crossing and suppresses least, then the whole circuit with
                the search logic there from 4 LSB off the optimum, with the codes held after
                ``done`` (ss_hot)
``model``       block fits at the corner, then 4680 searches from reset in Icarus over every
                phase and -6 to +6 dB
``rx``          AC trim in each sign quadrant, then AC and ``.noise`` at that code and with the
                primary open
``rank``        the detector and comparator ranking -45 against -44 dBm and -17 against
                -17.15 dBm with L3 closed at the trimmed code, 20 mismatch seeds a corner
``stability``   mu of the receive path from 0.1 to 10 GHz and the autozero loop broken at its
                switches
``iip3``        two tones at -30 dBm about 2.14 GHz, canceller at code 0
``canceller``   AC of the canceller network against L2, every code on each axis and a code grid
``startup``     a 1 us ramp of supply and reference from zero, the LNA bias loop against its
                operating point
``logic``       the search logic against the model in Icarus, self-checking, and a reset test
``flow``        the stock OpenROAD flow on the search logic, slow and fast corners
``lna``         gain of the drawn ``lna_core`` (its own configuration)
``trim``        AC suppression at the trimmed code with opposite-sign codes (``cap_dac`` and
                ``reverser`` configurations)
=============== ================================================================================

Four planted faults, each a patch applied to a copy, check that the benches catch a slip: a decimal
slip in one tap capacitor of ``lna_load`` (``gain``), a slip in the CR arm of ``quad_split`` (the
model's ``nominal`` row), a missing via in ``lna_core`` (LVS) and a search that wraps at full scale
instead of turning back (``logic``). Three are caught. The slip in ``quad_split`` leaves the
``nominal`` row at 20.71 dB against 20.57 dB without it, so it is not caught and stands in
``signoff/pending``. The crossing corners outside CI are recorded in ``doc/crossings.rst``, with
the ``circle`` bench: at slow transistors, 1.62 V and 85 C with resistors and capacitors low, it
takes the two leakage phases of least AC optimum over the whole circle (0.5 degree steps) and runs
the whole circuit with the search logic there from 4 LSB above and below the optimum.
