Crossing corners
================

1. Corners
----------

The sign-off corners pair slow transistors with high resistance and capacitance and fast
transistors with low. The crossings below take the other ends of the specification's ranges.
ss_cold is slow, cold and at the low supply already, so it is run again here as the first of
them.

================= ========= ======== ======== ============ ============
Corner            Process   Supply   Temp.    Resistors    Capacitors
================= ========= ======== ======== ============ ============
ss_cold           ss        1.62 V   -40 C    high         high
ff_hot_low        ff        1.62 V   85 C     low          low
ff_passive_high   ff        1.98 V   85 C     high         high
ss_passive_low    ss        1.62 V   -40 C    low          low
ss_hot_low        ss        1.62 V   85 C     low          low
================= ========= ======== ======== ============ ============

``make crossings`` runs the shortest bench of each block at these corners (``signoff sim
benches/crossings.toml canceller trim rx stability rank``), with two mismatch samples a corner for
the rows that have samples, and the ``circle`` and ``axes`` benches at ss_hot_low (section 3). The
figures of section 2 are from that run at the first four corners on the design of commit e6dfb32
(the load dummies of ``cap_dac`` beside their switches, the RC arm of ``quad_split`` at 62 ohm, the
LNA bias loop, L3 at 5.0 nH), in one run with ``--samples 2 -j 7`` in the clean clone of that
commit, with ``lna_core``, ``cap_dac`` and ``reverser`` extracted and every other cell on its
schematic. The design has since moved to L3 at 4.85 nH and 2% more LNA current (design notes 2.14)
and to the comparator of design notes 3.28, and the benches of section 2 were not rerun on it.
``cancel``, with its 35-minute transient, and the ``model`` bench were not run at these corners,
and the benches of section 2 were not run at ss_hot_low.

2. Results
----------

The table gives the figures without mismatch, except for the trim and rank rows, which give the
worse of the two samples. Figures outside a limit are marked.

============================== ============ ========== ============ =============== ==============
Figure                         Limit        ss_cold    ff_hot_low   ff_passive_high ss_passive_low
============================== ============ ========== ============ =============== ==============
Gain at 2.14 GHz (``rx``)      >= 12 dB     13.70 dB   14.05 dB     13.35 dB        15.77 dB
Noise figure (``rx``)          <= 5.5 dB    3.90 dB    5.30 dB      5.16 dB         3.75 dB
Noise figure, primary open     --           2.74 dB    3.34 dB      3.69 dB         2.29 dB
NF penalty (``rx``)            <= 0.3 dB    1.16 (x)   1.96 (x)     1.47 (x)        1.46 (x)
Worst S11, 2.11 to 2.17 GHz    <= -8 dB     -15.8 dB   -13.1 dB     -15.8 dB        -12.6 dB
Least mu (``stability``)       >= 1         1.030      1.049        1.029           1.047
Autozero phase margin          >= 60 deg    97 deg     111 deg      112 deg         100 deg
Trim suppression (``trim``)    >= 18 dB     40.1 dB    41.3 dB      41.4 dB         37.7 dB
Code-63 current over nominal   >= 2.6       1.00 (x)   1.02 (x)     1.04 (x)        1.00 (x)
I/Q angle from quadrature      <= 20 deg    51 deg (x) 38 deg (x)   53 deg (x)      35 deg (x)
Reflected resistance           <= 5 ohm     14.0 (x)   20.8 (x)     15.2 (x)        18.4 (x)
Wrong decisions (``rank``)     0            0          0            0               0
Wrong decisions, high range    0            0          0            0               0
Least margin over noise        >= 5         6.70       2.35 (x)     3.69 (x)        7.34
============================== ============ ========== ============ =============== ==============

With mismatch the noise figure reaches 5.37 dB at ff_hot_low and 5.24 dB at ff_passive_high,
and the gain falls to 13.01 dB at ff_passive_high.

3. Suppression over the whole circle at ss_hot_low
-------------------------------------------------

With resistors and capacitors low the RC arm of ``quad_split`` gains and its CR arm does not, so at
ss_hot_low the Q axis is the shorter one, and the leakage phases that need it at full scale form
two narrow bands half a turn apart. The ``circle`` row of ``benches/crossings.toml`` holds the
suppression row there at the two leakage phases of least AC optimum over the whole circle, taken in
0.5 degree steps, with the whole circuit and the search logic started 4 LSB above and 4 LSB below
the AC optimum on both axes (design notes 2.15 and 4.11). One run of ``signoff sim
benches/crossings.toml circle --corner ss_hot_low`` on the files of commit 1cecc2a (the design of
2.14 with the comparator of 3.28, ``lna_core``, ``cap_dac`` and ``reverser`` extracted, every other
cell on its schematic) gave the figures below. The search columns are the mean of clocks 25 to 32;
the held columns are the suppression by the codes held after ``done``, the tone at the load over
the last clock of the run, 20 to 40 ns after ``done``.

============= ============ ========= ========== ========== ========== ========== ========
Leakage phase AC optimum   AC        From above From below Held,      Held,      Limit
                                                           above      below
============= ============ ========= ========== ========== ========== ========== ========
185.5 deg     I -11, Q 63  20.006 dB 18.545 dB  18.404 dB  19.692 dB  19.515 dB  >= 18 dB
5.5 deg       I 11, Q -63  20.173 dB 18.546 dB  18.510 dB  19.657 dB  19.836 dB  >= 18 dB
============= ============ ========= ========== ========== ========== ========== ========

The row is met by 0.40 dB and its held codes by 1.52 dB. At full scale the search dithers Q
between 62 and 63.

The circle's phases are those whose AC optimum suppresses least. The ``axes`` bench places the
leakage near each axis end, at the phase whose AC optimum lies at the other axis's reverser
crossing, where a step of the search kicks the detector (design notes 3.28). Run at ss_hot_low on
the same files (``signoff sim benches/crossings.toml axes --corner ss_hot_low``), it gave 18.29 dB
at the +Q end (177.84 degrees), the least of its four searches, and held I 0, Q 63 there with
21.76 dB; the least held figure was 21.31 dB, at the -Q end (356.47 degrees). ``make crossings``
runs both benches at ss_hot_low.

4. Cases outside a limit
------------------------

- The NF penalty, the code-63 current, the I/Q angle, the reflected resistance and the margin
  over the decision noise fail here as they do at the sign-off corners, and are listed there.
  The I/Q angle is worst at ff_passive_high (53 degrees), and the trim at the opposite-sign
  bisectors holds 41.4 dB there. The margin is least at ff_hot_low (2.35 sigma on sample 2,
  against 3.28 at ff_hot in the sign-off run of the same commit), where the low-range step is
  1.79 to 1.96 mV against about 510 uV of noise.

Of the rows run at the four crossings of section 2, every row that is met at the sign-off
corners is met there too; ``cancel`` and ``model`` were not run there. At ss_hot_low only the
``circle`` and ``axes`` benches were run, and their rows are met, with the codes held after the
search too (section 3).
