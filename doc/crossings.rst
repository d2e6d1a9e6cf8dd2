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
================= ========= ======== ======== ============ ============

``make crossings`` runs the shortest bench of each block at these corners (``signoff sim
benches/crossings.toml canceller trim rx stability rank``), with two mismatch samples a corner
for the rows that have samples. The figures below are from that run on the design of commit
0355818 (the LNA bias loop, L3 at 5.0 nH, the comparator with 1 pF storage), in two parts
(``canceller trim rx stability`` and then ``rank``, each with ``--samples 2 -j 2``), with
``lna_core``, ``cap_dac`` and ``reverser`` extracted and every other cell on its schematic.
``cancel``, with its 35-minute transient, and the ``model`` bench were not run at these corners.

2. Results
----------

The table gives the figures without mismatch, except for the trim and rank rows, which give the
worse of the two samples. Figures outside a limit are marked.

============================== ============ ========== ============ =============== ==============
Figure                         Limit        ss_cold    ff_hot_low   ff_passive_high ss_passive_low
============================== ============ ========== ============ =============== ==============
Gain at 2.14 GHz (``rx``)      >= 12 dB     13.69 dB   14.02 dB     13.34 dB        15.76 dB
Noise figure (``rx``)          <= 5.5 dB    3.91 dB    5.32 dB      5.17 dB         3.76 dB
Noise figure, primary open     --           2.74 dB    3.34 dB      3.69 dB         2.29 dB
NF penalty (``rx``)            <= 0.3 dB    1.17 (x)   1.98 (x)     1.48 (x)        1.47 (x)
Worst S11, 2.11 to 2.17 GHz    <= -8 dB     -15.8 dB   -13.1 dB     -15.8 dB        -12.5 dB
Least mu (``stability``)       >= 1         1.030      1.048        1.029           1.046
Autozero phase margin          >= 60 deg    98 deg     111 deg      112 deg         101 deg
Trim suppression (``trim``)    >= 18 dB     39.7 dB    38.5 dB      36.8 dB         35.8 dB
Code-63 current over nominal   >= 2.6       1.00 (x)   1.02 (x)     1.06 (x)        1.00 (x)
I/Q angle from quadrature      <= 20 deg    53 deg (x) 88 deg (x)   53 deg (x)      79 deg (x)
Reflected resistance           <= 5 ohm     14.2 (x)   21.0 (x)     15.3 (x)        18.6 (x)
Wrong decisions (``rank``)     0            0          0            0               0
Wrong decisions, high range    0            0          0            0               0
Least margin over noise        >= 5         5.83       1.40 (x)     2.96 (x)        6.36
============================== ============ ========== ============ =============== ==============

With mismatch the noise figure reaches 5.39 dB at ff_hot_low and 5.25 dB at ff_passive_high,
and the gain falls to 13.00 dB at ff_passive_high.

3. Cases outside a limit
------------------------

- The NF penalty, the code-63 current, the I/Q angle, the reflected resistance and the margin
  over the decision noise fail here as they do at the sign-off corners, and are listed there.
  The I/Q angle is worst at ff_hot_low (88 degrees), where the vectors of the two axes come
  close to parallel at some codes, and the trim at the opposite-sign bisectors still holds
  38.5 dB there. The margin is least at ff_hot_low (1.40 sigma on sample 2, against 2.79 at
  ff_hot in the last sign-off run), where the low-range step is 1.75 to 1.94 mV against
  about 500 uV of noise.

Every row that is met at the sign-off corners is met at the four crossings. The noise figure
at ff_hot_low, 5.55 dB with L3 at 5.2 nH in the earlier run, is 5.32 dB with the LNA bias loop
and L3 at 5.0 nH (design notes 2.13).
