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

The table gives the figures of the first cut. Every figure comes from the schematic (no layout is
drawn yet) and names the `signoff sim` bench and corner that made it. The full set of corners is
run by `make check`, and the rows not yet met are listed in `signoff/pending`.

RESULTS_TABLE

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
