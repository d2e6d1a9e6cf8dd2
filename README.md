# Becanto

Becanto is the receive front end of a WCDMA band-1 FDD radio in SKY130 at 1.8 V. A differential
cascode LNA receives 2.11 to 2.17 GHz through a 2:4 input balun, and a passive transformer
canceller injects an antiphase sample of the transmitter through a one-turn primary inside that
balun, so the 1.95 GHz leakage that passes the duplexer is cancelled before it is amplified. When
the transmitter comes on, a square-law detector, an autozeroed comparator and a sign-sign search
in SystemVerilog trim the I and Q codes of the canceller.

## Block diagram

```
 PA --30 dB coupler--> txin --> quad_split --I--> cap_dac --> reverser --+
                                            \--Q--> cap_dac --> reverser --+-- L3 (cp, cn)
                                                                          : k 0.35 to L2
 duplexer leakage --> rfin --> L1 ===k 0.85=== L2 --> lna_core --> lna_load --> outp/outn (100 ohm)
                                                        |
                                     detector (dp, dn) --> comparator --> search (rtl/search.sv)
                                                                                  |
                          mag_i, neg_i, mag_q, neg_q, az, strobe, range, den <---+
```

Every block is a hand-written SPICE subcircuit in `cells/` on the kit's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, with the coils lumped. `cells/frontend.spice` is the top level that
the benches include. The search logic is `rtl/search.sv`, run inside ngspice through d_cosim on
Icarus Verilog.

## Results

The table gives the figures of the design as it stands, from `signoff run signoff/becanto.toml`
on commit 1cecc2a, the run that `make check` makes. `lna_core`, `reverser`
and `cap_dac` are simulated from their Magic extraction (capacitance only, parallel fingers and
units merged by `make extracted`) and every other cell from its schematic. Model figures come
from the `model` bench of the same run, fitted to that netlist. Each worst case is taken over
the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot), and for the rank rows over 20
mismatch seeds a corner. The datasheet gives the same figures, and `make check` writes every
figure into `build/signoff/becanto/spec/table.md`.

| Figure | Limit | Extracted core, tt | Extracted core, worst | Bench | Status |
|---|---|---|---|---|---|
| Suppression of the -23 dBm leakage at the worst of 16 phases, whole circuit with the search logic | at least 18 dB | 34.75 dB | 21.21 dB, ss_hot | `cancel` | met |
| Suppression of the -23 dBm leakage near each axis end, at the phase whose AC optimum lies at the other axis's reverser crossing, whole circuit with the search logic (project row, ss_hot) | at least 18 dB |  | 18.76 dB, ss_hot | `axes` | met |
| Suppression by the codes held after the search, at the worst of 16 phases (project row) | at least 18 dB | 35.72 dB | 22.68 dB, ss_hot | `cancel` | met |
| Suppression by the codes held after the search, near each axis end (project row, ss_hot) | at least 18 dB |  | 22.75 dB, ss_hot | `axes` | met |
| Model: search from reset, worst over every phase and -6 to +6 dB | at least 19 dB | 4.55 dB | 2.98 dB, ss_hot | `model` | unmet, listed |
| Model: search from reset at -23 dBm, worst phase (project row, tt) | at least 19 dB | 20.57 dB |  | `model` | met |
| Model against transistors at the cancel bench's held code (tt) | at most 2 dB | 0.356 dB |  | `cancel` | met |
| Vector error of the cancel bench's fit at its held code, over the residual there (project row, tt) | at most 0.2 | 0.017 |  | `cancel` | met |
| Model: vector error of the fit on the held-out codes about each quadrant's trim (project row) | at most 1% | 0.13 % | 0.18 %, ff_cold | `model` | met |
| Supply power at 1.8 V | at most 12 mW | 11.88 mW |  | `cancel` | met |
| LNA bias loop current after a 1 us supply ramp, over its operating point (project row) | at least 0.95 | 1.000 | 1.000, tt | `startup` | met |
| Power gain at 2.14 GHz | at least 12 dB | 15.06 dB | 13.45 dB, ss_hot | `rx` | met |
| Noise figure at 2.14 GHz (.noise estimate) | at most 5.5 dB | 4.51 dB | 5.43 dB, ss_hot | `rx` | met |
| Noise-figure penalty of the primary | at most 0.3 dB | 1.55 dB | 2.01 dB, ff_hot | `rx` | unmet, listed |
| Worst S11, 2.11 to 2.17 GHz (stretch) | at most -8 dB | -14.16 dB | -10.91 dB, ff_cold | `rx` | stretch, met |
| IIP3, canceller at code 0 (stretch) | at least -10 dBm | -6.37 dBm | -7.17 dBm, ff_cold | `iip3` | stretch, met |
| Wrong decisions, -45 against -44 dBm | 0 | 0 of 20 | 0 of 100 | `rank` | met |
| Wrong decisions, -17 against -17.15 dBm, high range | 0 | 0 of 20 | 0 of 100 | `rank` | met |
| Least ranking margin over the decision noise (.noise estimate, project row) | at least 5 | 5.56 | 3.29, ff_hot seed 8 | `rank` | unmet, listed |
| Least mu of the receive path, 0.1 to 10 GHz | at least 1 | 1.036 | 1.028, ss_hot | `stability` | met |
| Phase margin of the autozero loop | at least 60 deg | 110 deg | 102 deg, ss_cold | `stability` | met |
| L3 current at code 63 over the nominal code (project row) | at least 2.6 | 1.08 | 1.00, ss_hot | `canceller` | unmet, listed |
| I/Q angle, distance from 90 degrees (project row) | at most 20 deg | 43 deg | 51 deg, ss_cold | `canceller` | unmet, listed |
| Resistance reflected into L2 at 2.14 GHz, calibrated pair (project row) | at most 5 ohm | 17.16 ohm | 21.57 ohm, ff_hot | `canceller` | unmet, listed |

The 16 phases include none whose null falls between codes 0 and -1 of one axis, where the
reverser changes state; suppression is lower at such phases. The `axes` row holds the whole
circuit at such a phase near each axis end at ss_hot. The search rows give the mean of clocks 25
to 32; the held rows give what the receiver keeps after the trim, the tone at the load over the
last clock of the run, 20 to 40 ns after `done`, with the codes held. At the +Q end at ss_hot
the search holds I 0, Q 63, which leaves 24.60 dB.

The `cancel` bench trims the codes by AC at 16 leakage phases (both axes, the four bisectors and
the midpoints between them) and runs the whole circuit with the search logic at the phase whose
AC optimum suppresses least, printed as `phase_deg`. Its transient uses the trapezoidal rule at a
4.9 ps largest step, which `make convergence` holds within 0.2 dB of a 1 ps run at a code near the
null. The `rx` bench trims at the leakage phase on the bisector of each sign quadrant and reports
the worst of each figure, with the noise figure of the open primary beside the penalty.

The canceller does not yet have the range that the search needs. With the load dummies of the drawn
`cap_dac` beside their switches, the RC arm of `quad_split` at 62 ohm and L3 at 4.85 nH, the worst
of the 16 leakage phases at ss_hot is cancelled by 21.2 dB (`cancel`, ss_hot). At code 0 the two
reverser states of a divider differ by its ground switches' resistance, so with the other axis at
full scale the step from code 0 to -1 is 3.9 LSB (I) and 6.7 LSB (Q) at ss_hot instead of one. The
`axes` bench places the leakage near each axis end at the phase whose AC optimum lies at that
crossing and suppresses least, and holds the whole circuit there to the suppression row at ss_hot:
18.76 dB at the +Q end. Closing that step cost more reach at other phases than it gave, so L3 at
4.85 nH gives the axis ends their reach instead. Each step across a reverser crossing drives the
detector down by about 150 mV for about 2 ns at ss_hot, and the comparator is sized to recover from
falls of up to 260 mV before the strobe (`doc/design_notes.rst` 3.28). At slow transistors, 1.62 V
and 85 C with resistors and capacitors low, the RC arm of the split gains and the Q axis is the
shorter one; the `circle` row of `benches/crossings.toml`, outside CI, runs the whole circuit there
at the two leakage phases of least AC optimum over the whole circle and gives 18.40 dB against the
18 dB limit, and 19.52 dB with the codes held; the `axes` bench there holds 21.31 dB at least (one
run of each on the files of commit 1cecc2a, extracted core; `doc/crossings.rst`). L3 is paid for by
an LNA current that rises with temperature, which holds the noise figure at the hot fast corners.
The canceller sizing attempts, the range lost to layout, the LNA bias and the axis ends are in
`doc/design_notes.rst` (2.10, 2.11, 2.13, 2.14, 2.15, 8.10), and the crossing corners in
`doc/crossings.rst`.

The coils are lumped. L3 is 4.85 nH with a coupling of 0.35 to L2 and 0.05 to L1, the
specification's figures. In the balun's own geometry, where a one-turn primary around the
two-turn L1 of the same diameter is about L1/4, 4.85 nH is about 2.5 turns, so the design assumes
a primary of about 2.5 turns wound with the balun rather than one turn.

The real-number model, `model/frontend_model.sv`, holds the canceller as a network of fitted
elements solved for each code pair, the receive path to the drains, the detector law of both
ranges and the comparator's offset and seeded decision noise. Its built-in values are the fit at
tt. The `model` bench fits it at the corner from AC and transient runs of the netlist, checks the
fit near the trim of each sign quadrant, and runs `rtl/search.sv` against it in Icarus from reset
at every leakage phase in 1 degree steps and -6 to +6 dB in 1 dB steps. The search leaves a step
between codes 0 and -1 unjudged, because the straight and crossed reverser states do not meet
there and an axis would otherwise stall at code 0 (`doc/design_notes.rst` 8.6). In the last two
steps of each axis that step is judged like any other, so the held codes never rest on an
unjudged crossing (7.5). The fit
holds the coupling between the bottom plates of adjacent bits of the drawn `cap_dac`, which
brought its error near the trims under 1% (8.8). With the load dummies in the array, the dummy
wires of adjacent bits coupled by up to 22 fF and left single code steps of 0.14 LSB, on which
the sign-sign search turned; with each dummy beside its own switches, the search from reset at
the nominal leakage meets its row (8.10). On the extracted core the search falls short of the
+6 dB leakage, because of the canceller's range.

The LNA core current comes from a bias loop in `bias` whose current rises with temperature, fed
from the reference by a small start-up device. The `startup` bench ramps the supply and the
reference from zero and checks that the loop reaches its operating point at every corner
(`doc/design_notes.rst` 6.3).

`signoff/pending` lists every unmet row.

## Layout

`lna_core`, `reverser` and `cap_dac` are drawn in Magic Tcl from the kit's device generators, one
script each in `layout/`, and `make layout` builds them into `build/layout`. The coils stay
lumped. Each cell has its own configuration of kind analog, which checks DRC (KLayout and Magic),
LVS (Magic and netgen) and its bench on the extracted netlist, capacitance only, at the five
corners. `signoff/becanto.toml` simulates the drawn cells on their extracted layouts.

The input pair and the mirror diode of `lna_core` are 51 units of four 5 um fingers in two rows,
interdigitated so that the p half mirrors onto the n half, with shorted dummies at the row ends.
The cascodes follow in the same order. The four switches of `reverser` sit in a 2 x 2 block that
maps onto itself under a half turn, so the straight and crossed states see the same wiring.
`cap_dac` places its 63 signal and 63 reference units common-centroid on a grid of 10 rows of 18,
inside a ring of shorted units. The signal units fill the four middle rows, and `top` runs on
metal5 straps over them, which keeps its wiring off the substrate. Each bit's load dummy, two MIM
plates in series of that bit's own area, sits beside the bit's switches, so no dummy wire runs
beside another bit's (`doc/design_notes.rst` 8.10).

The table gives the figures of the drawn cells, each from `signoff run signoff/CELL.toml` on the
extracted netlist.

| Cell | DRC errors | LVS | Area | Figure | tt | Worst corner | Run time |
|---|---|---|---|---|---|---|---|
| `lna_core` | 0 | match | 6700 um^2 | gain, canceller at code 0 (`lna`) | 14.86 dB | 13.46 dB, ss_hot | 24 s |
| `reverser` | 0 | match | 2084 um^2 | suppression at the trimmed code (`trim`) | 42.4 dB | 35.9 dB, ff_cold | 51 s |
| `cap_dac` | 0 | match | 19534 um^2 | suppression at the trimmed code (`trim`) | 39.8 dB | 36.7 dB, ff_cold | 61 s |

The `trim` figure is the worse of the two opposite-sign quadrants. The figures are from the
clean-clone run of `make check` on commit f615ba2, with L3 at 4.85 nH and the LNA bias loop. Run
times are the sum of the check times that `signoff run` prints.

![lna_core](doc/lna_core.png)
![reverser](doc/reverser.png)
![cap_dac](doc/cap_dac.png)

`make plots` draws these images from the built GDS.

## Search logic

`rtl/search.sv` steps the I and Q codes in turn, one LSB per two clocks, and reverses an axis
whose last step made the residual larger. A cold start begins at code 0 in the high range and
moves to the low range after 80 steps, a warm start loads `init_i` and `init_q` in the low range,
and after `steps` steps each axis ends on the better of its last two codes and `done` is
asserted. A step between codes 0 and -1, where the reverser changes state, is left unjudged
except in the last four steps, and a cold start of fewer than 84 steps stays in the high range,
so every comparison of the last four steps is judged. The detector enable `den` follows `en` without a register and falls once `done` is
asserted, so the detector idles outside a search. The detector's gate bias then settles over
several microseconds after each rise of `en`, which biases the first comparisons of a search
(`doc/design_notes.rst` 3.24).

The table gives the figures of the logic, from `signoff sim signoff/becanto.toml logic` and
`signoff sim signoff/becanto.toml flow`.

| Figure | Limit | Result | Bench | Status |
|---|---|---|---|---|
| Failed checks of the logic bench against the model | 0 | 0 | `logic` | met |
| Worst setup slack after routing, slow and fast corners, 5% derate, 50 MHz | at least 0 ns | 0.516 ns, slow | `flow` | met |
| Worst hold slack after routing | at least 0 ns | 0.116 ns, fast | `flow` | met |
| Routing and DRC violations of the routed logic | 0 | 0 | `flow` | met |

The logic bench runs the logic against the real-number model with its typical values in Icarus
Verilog. A reference in the testbench follows every step, and each search long enough to reach
it must end within 1 dB of the model's best code or below -45 dBm at the antenna port. The flow is the stock OpenROAD flow, configured in
`flow/` and run in the bench's own folder. It took about 4 minutes in the clean-clone run of `make check`
on commit f615ba2, which gave the slacks above.

## Use

`make` builds the search logic for ngspice, the three layouts with Magic and their merged
extractions. `make check` is the test command: it runs the tests of the measurement code, then
`signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. The design
runs below stay outside CI, and `doc/design_notes.rst` records their results.

| Target | Run |
|---|---|
| `make calibrate` | the whole-circuit calibration at tt (`cancel`) |
| `make convergence` | the cancel transient's residual at a fixed code for each integration method and step, against a 1 ps run |
| `make clock-kicks` | the 1.95 GHz tone at the load with both ports silent and the comparator clocked, three mismatch samples |
| `make trim-basin` | the trim at the leakage phase where the first-cut trim stopped in a wrong basin, at ss_hot |
| `make crossings` | each block's shortest bench at the crossing corners of `benches/crossings.toml`, and its `circle` row at ss_hot_low |
| `make plots` | the layout pictures and datasheet curves in `doc/`, the search curves from the cancel runs of the last `make check` |

`signoff` is the project's sign-off tool and is needed to run the benches and the checks. Only a
run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

The tools come from the machine: ngspice 45 with its d_cosim library for Icarus Verilog, Icarus
Verilog 13, Magic, netgen, KLayout, the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A kit
under `$PDK_ROOT`, and `signoff`. `make plots` installs matplotlib (`doc/requirements.txt`) into
a virtual environment of its own.
`.ci/run` installs the Python packages of `requirements.txt` into a virtual environment and fails
if a tool is missing.

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/crossings.rst`: the runs at the crossing corners.
- `doc/design_review.rst`: the reviews of the plan and of the first cut, with each failing case,
  its fix and the bench that covers it.
- `doc/design_notes.rst`: design failures met, their causes and fixes, the canceller sizing
  attempts, the detector and comparator rework, the bench and layout failures, and the
  stability, linearity and start-up results.

The canceller builds on "An Integrated CMOS Passive Self-Interference Mitigation Technique for
FDD Radios" (IEEE Journal of Solid-State Circuits, May 2015), Section III, and on "An Integrated
CMOS Passive Transmitter Leakage Suppression Technique for FDD Radios" (IEEE RFIC Symposium,
2014), which gives the system levels.
