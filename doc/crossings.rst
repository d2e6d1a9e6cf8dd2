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
for the rows that have samples. The figures below are from that run on the design with the
redrawn ``cap_dac`` and L3 at 5.2 nH, with ``lna_core``, ``cap_dac`` and ``reverser``
extracted and every other cell on its schematic. ``cancel``, with its 28-minute transient, was
not run at these corners.

2. Results
----------

The table gives the figures without mismatch, except for the rank rows, which give the worse of
the two samples. Figures outside a limit are marked.

============================== ============ ========== ============ =============== ==============
Figure                         Limit        ss_cold    ff_hot_low   ff_passive_high ss_passive_low
============================== ============ ========== ============ =============== ==============
Gain at 2.14 GHz (``rx``)      >= 12 dB     15.03 dB   12.76 dB     13.36 dB        15.57 dB
Noise figure (``rx``)          <= 5.5 dB    3.59 dB    5.55 dB (x)  5.12 dB         3.74 dB
Noise figure, primary open     --           2.52 dB    3.62 dB      3.70 dB         2.34 dB
NF penalty (``rx``)            <= 0.3 dB    1.07 (x)   1.93 (x)     1.42 (x)        1.40 (x)
Worst S11, 2.11 to 2.17 GHz    <= -8 dB     -16.2 dB   -12.5 dB     -15.6 dB        -12.5 dB
Least mu (``stability``)       >= 1         1.030      1.047        1.029           1.046
Autozero phase margin          >= 60 deg    102 deg    113 deg      114 deg         105 deg
Trim suppression (``trim``)    >= 18 dB     38.0 dB    34.1 dB      38.4 dB         36.7 dB
Code-63 current over nominal   >= 2.6       1.00 (x)   1.00 (x)     1.00 (x)        1.00 (x)
I/Q angle from quadrature      <= 20 deg    53 deg (x) 88 deg (x)   53 deg (x)      79 deg (x)
Reflected resistance           <= 5 ohm     13.2 (x)   19.3 (x)     14.4 (x)        17.1 (x)
Wrong decisions (``rank``)     0            0          0            0               0
Wrong decisions, high range    0            0          0            0               0
Least margin over noise        >= 5         7.18       1.51 (x)     0.96 (x)        6.34
============================== ============ ========== ============ =============== ==============

The trim suppression is the worse of the two opposite-sign bisectors with two mismatch samples.
With mismatch the noise figure at ff_hot_low reaches 5.60 and 5.68 dB.

3. Cases outside a limit
------------------------

- Noise figure at ff_hot_low, 5.55 dB against 5.5 dB. Fast transistors at the low supply and
  85 C have the least gain and the most channel noise, and L3 at 5.2 nH reflects more
  resistance into L2 than the 5.5 nH of the first cut, which gave 5.37 dB here with the earlier
  ``cap_dac``. L3 was lowered to recover cancellation at ss_hot (design notes 2.11), so the two
  corners pull L3 in opposite directions. Fix: the LNA current rises with temperature (design
  notes 2.13). With that bias and L3 at 5.0 nH, ``rx`` gives 5.32 dB at ff_hot_low and 5.17 dB
  at ff_passive_high, and 5.39 and 5.25 dB at worst with the two mismatch samples (``signoff
  sim benches/crossings.toml rx --corner ff_hot_low,ff_passive_high --samples 2``). The other
  rows of the table were not rerun with that design.
- I/Q angle at ff_hot_low (88 degrees) and ss_passive_low (79 degrees). The vectors of the
  two axes come close to parallel at some codes of the grid, so some leakage phases need the
  two codes to work against each other. The trim at the bisectors still holds 34 dB or more
  here, but the worst of 16 phases was not run at these corners. Listed with the canceller
  rows.
- The NF penalty, the code-63 current, the reflected resistance and the margin over the
  decision noise fail here as they do at the sign-off corners, and are listed there.

Every row that is met at the sign-off corners is met at the four crossings, except the noise
figure at ff_hot_low.
