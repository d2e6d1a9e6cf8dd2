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
                               mag_i, neg_i, mag_q, neg_q, az, strobe, range <---+
```

Every block is a hand-written SPICE subcircuit in `cells/` on the kit's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, with the coils lumped. `cells/frontend.spice` is the top level that
the benches include. The search logic is `rtl/search.sv`, run inside ngspice through d_cosim on
Icarus Verilog.

## Results

The table gives the figures of the first cut. Every figure comes from the schematic, in the run
made before any layout was drawn, and names the bench that made it.

| Figure | Limit | tt | Worst corner | Bench | Status |
|---|---|---|---|---|---|
| Suppression of the -23 dBm leakage, whole circuit with the search logic | at least 18 dB | 36.7 dB | 21.0 dB, ss_hot | `cancel` | met |
| Supply power at 1.8 V | at most 12 mW | 10.9 mW | | `cancel` | met |
| Power gain at 2.14 GHz | at least 12 dB | 15.1 dB | 13.2 dB, ff_hot | `rx` | met |
| Noise figure at 2.14 GHz (.noise estimate) | at most 5.5 dB | 4.4 dB | 5.48 dB, ff_hot | `rx` | met |
| Noise-figure penalty of the primary | at most 0.3 dB | 1.65 dB | 2.2 dB, ff_hot | `rx` | unmet |
| S11, 2.11 to 2.17 GHz (stretch) | at most -8 dB | -10.8 dB | -8.6 dB, ff_cold | `rx` | met |
| Wrong decisions, -45 against -44 dBm, 20 seeds a corner | 0 | 0 | 4, ss_cold seed 14 (14 of 100 runs) | `rank` | unmet |
| Wrong decisions, -17 against -17.15 dBm, high range | 0 | 0 | 4, ss_cold seed 14 (3 of 100 runs) | `rank` | unmet |
| L3 current at code 63 over the nominal code | at least 2.6 | 1.04 | 1.00, ss_cold and ss_hot | `canceller` | unmet |
| I/Q angle, distance from 90 degrees | at most 20 deg | 35 deg | 46 deg, ss_hot | `canceller` | unmet |
| Resistance reflected into L2 at 2.14 GHz | at most 5 ohm | 18 ohm | 23 ohm, ff_hot | `canceller` | unmet |

The figures come from `signoff run signoff/becanto.toml`, as `make check` runs it, on the
schematic at the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot). The last three rows are the project's own sizing targets of the
canceller. With the primary open the gain at tt is 17.1 dB and S11 is -15.1 dB (`rx`).

The `cancel` bench feeds the leakage to the antenna port 32 degrees ahead of the coupler sample
(both phases are those of the source EMFs), which puts the typical optimum at I +47 and Q -46.
The `rx` bench trims at four leakage phases, one on the bisector of each sign quadrant, and
reports the worst of each figure.

The model, the logic bench and flow, the stability and IIP3 benches and the circuit and logic
faults are not built yet; `signoff/pending` lists them with every unmet row. The canceller's
range and its noise-figure penalty conflict as the plan foresaw, and `doc/design_notes.rst`
records the sizing attempts and a table of penalty against range.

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
`cap_dac` places its 63 signal, 63 reference and 126 load-dummy units common-centroid on an
18 x 18 grid, inside a ring of shorted units.

The table gives the figures of the drawn cells, each from `signoff run signoff/CELL.toml` on the
extracted netlist.

| Cell | DRC errors | LVS | Area | Figure | tt | Worst corner | Run time |
|---|---|---|---|---|---|---|---|
| `lna_core` | 0 | match | 6700 um^2 | gain, canceller at code 0 (`lna`) | 14.82 dB | 13.15 dB, ff_hot | 57 s |
| `reverser` | 0 | match | 2084 um^2 | suppression at the trimmed code (`trim`) | 45.1 dB | 38.6 dB, ff_hot | 5 min 15 s |
| `cap_dac` | 0 | match | 29522 um^2 | suppression at the trimmed code (`trim`) | 47.9 dB | 38.1 dB, ff_hot | 6 min 0 s |

The `trim` figure is the worse of the two opposite-sign quadrants. At ss_hot the trimmed Q code
of the extracted `cap_dac` is 63, the end of its range, against 54 with the schematic
(`signoff sim signoff/cap_dac.toml trim --corner ss_hot --schematic`).
Run times are those of a whole `signoff run` with one core.

![lna_core](doc/lna_core.png)
![reverser](doc/reverser.png)
![cap_dac](doc/cap_dac.png)

`make plots` draws these images from the built GDS.

## Use

`make` builds the search logic for ngspice. `make calibrate` runs the whole-circuit calibration at
the typical corner (AC trim, then the transistors with the search logic) and prints the
suppression. `make check` is the test command: it runs the tests of the measurement code, then
`signoff run` on every configuration in `signoff/`, then prints `signoff/pending`.

`signoff` is the project's sign-off tool and is needed to run the benches and the checks. Only a
run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

The tools come from the machine: ngspice 45 with its d_cosim library for Icarus Verilog, Icarus
Verilog 13, the sky130A kit under `$PDK_ROOT`, and `signoff`. `.ci/run` installs the Python
packages of `requirements.txt` into a virtual environment and fails if a tool is missing.

## Documents

- `doc/design_review.rst`: the review of the plan, with each failing case, its fix and the bench
  that covers it.
- `doc/design_notes.rst`: design failures met, their causes and fixes, and the canceller sizing
  attempts.

The canceller builds on "An Integrated CMOS Passive Self-Interference Mitigation Technique for
FDD Radios" (IEEE Journal of Solid-State Circuits, May 2015), Section III, and on "An Integrated
CMOS Passive Transmitter Leakage Suppression Technique for FDD Radios" (IEEE RFIC Symposium,
2014), which gives the system levels.
