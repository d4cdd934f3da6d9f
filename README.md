# Nisku

Nisku is a 5-bit passive phase shifter IP for the receive channel of a Ku-band phased-array satellite terminal. It sets 32 states in steps of 11.25 degrees at 12 GHz between 50 ohm ports, on IHP SG13G2 with sg13_lv_nmos switches, from a 1.08 to 1.32 V supply over -40 to 85 C. It draws only leakage. Every bit is a passive network selected by nMOS switches, driven by complementary CMOS inverters, and every bit's main capacitor carries a 2-bit switched cap_cmim trim on static pins.

```
          phase22   phase11   phase90   phase180   phase45
             |         |         |          |         |
  rfin --> bit22 --> bit11 --> bit90 --> bit180 --> bit45 --> rfout
             |         |         |          |         |
        trim22_1:0              ...              trim45_1:0
```

The 90 degree bit is a shunt parallel resonator (a shorted stub with a capacitor) switched against a quarter-wave line. The 180 degree bit switches a high-pass ladder against a low-pass ladder of three T sections each between two SPDTs. The 45, 22.5 and 11.25 degree bits are bridged-T cells. The chain order was chosen with the model over all 120 orders, for the least rms phase error from 9 to 15 GHz at the corner passives with the 90 degree step kept clear of its band limits (doc/design_review.rst, Chain order). A bit's control pin high selects its delayed state, and the state number is s = 16 phase180 + 8 phase90 + 4 phase45 + 2 phase22 + phase11.

## Results

The figures below come from `signoff run signoff/nisku.toml` as `make test` runs it. The 90 and 45 degree cores are drawn (layout/bit90_core.tcl, layout/bit45_core.tcl) and simulated from their Magic extraction with wire capacitance. The other bits and the drivers are simulated from their schematics. Every core switch uses the kit's RF model (rfmode=1), and lines and inductors are lumped models with a Q of 15. Figures are at 12 GHz unless a band is named.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Worst (corner) | Margin |
|---|---|---|---|---|---|---|---|
| 90 degree step after trim (deg) | 85 to 95 | 89.83 | 90.40 | 89.39 | 89.40 | 89.39 (ss_cold) | 4.39 |
| 90 degree step, least from 9 to 15 GHz, default codes (deg) | at least 80 | 86.17 | 87.13 | 86.29 | 85.94 | 85.94 (ff_cold) | 5.94 |
| 90 degree step, greatest from 9 to 15 GHz, default codes (deg) | at most 100 | 93.14 | 92.25 | 92.45 | 94.63 | 94.63 (ff_cold) | 5.37 |
| rms phase error over 32 states after trim (deg) | at most 7 | 0.49 | 0.39 | 0.56 | 0.46 | 0.56 (ss_cold) | 6.44 |
| worst state phase error after trim (deg) | at most 11.25 | 0.83 | 0.84 | 1.21 | 0.89 | 1.21 (ss_cold) | 10.04 |
| insertion loss, worst state after trim (dB) | at most 18 | 8.35 | 10.01 | 8.86 | 7.37 | 10.01 (ss_hot) | 7.99 |
| rms amplitude error over 32 states after trim (dB) | at most 1.5 | 0.50 | 0.53 | 0.49 | 0.46 | 0.53 (ss_hot) | 0.97 |
| input return loss, worst state after trim (dB) | at least 10 | 20.1 | 19.0 | 20.9 | 19.8 | 19.0 (ss_hot) | 9.0 |
| output return loss, worst state after trim (dB) | at least 10 | 20.5 | 21.8 | 23.7 | 17.1 | 17.1 (ff_cold) | 7.1 |
| worst state phase error, default codes (deg) | at most 11.25 | 1.34 | | | | 1.34 (tt) | 9.91 |
| static supply current (uA) | at most 10 | 0.025 | | | | 0.025 (tt) | 9.975 |
| input P1dB, reference state (dBm, stretch) | at least 0 | 11.26 | | | | 11.26 (tt) | 11.26 |
| model against transistors, worst bit step difference (deg) | at most 2 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) | 2.00 |
| rms phase error from 9 to 15 GHz after trim, model (deg, stretch) | at most 10 | 7.57 | 8.17 | 8.64 | 5.24 | 8.64 (ss_cold) | 1.36 |

Under mismatch at tt, the rms phase error after trim stays between 0.47 and 0.50 degree over 10 samples, and the 90 degree step before trim has a sigma of 0.020 degree over 30 samples. The model rows come from the model bench, which builds the Tcl S-parameter model of the chain from each bit simulated alone and compares it with the chain on transistors. Against the previous design (one-T 180 degree bit, order 11.25, 180, 45, 90, 22.5) the band row fell from 19.81 to 24.15 degrees to 5.24 to 8.64 degrees and is now met at every corner, and every binding margin kept at least two thirds of its earlier value. The input P1dB row is measured on the extracted cores; `make p1db-states` records 11.83 dBm for state 0 on the schematic cores. [doc/datasheet.rst](doc/datasheet.rst) is the reference manual for integration: pins, operating conditions, the trim procedure, results from minimum to maximum over the corners, the figures over the band from `make sweep`, the model, curves and layout.

Over the band the figures come from `make sweep` (the whole chain on transistors in all 32 states from 9 to 15 GHz at each corner's trim codes, extracted cores). They are the project's own and gate nothing. The 10 dB return loss and the 1.5 dB rms amplitude error of the specification hold at 12 GHz; over 9 to 15 GHz the 90 degree bit's reference state, a shunt susceptance, takes the return loss below 10 dB at the band edges (doc/design_review.rst, R19).

| Worst over the band | Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| rms phase error after trim (deg) | 9 to 15 GHz | 7.57 | 8.17 | 8.64 | 5.24 |
| | 10.7 to 12.75 GHz | 1.01 | 1.08 | 1.10 | 1.12 |
| worst state error after trim (deg) | 9 to 15 GHz | 11.26 | 12.33 | 13.93 | 8.21 |
| | 10.7 to 12.75 GHz | 1.85 | 2.15 | 2.01 | 2.35 |
| insertion loss (dB) | 9 to 15 GHz | 11.40 | 13.59 | 12.22 | 10.31 |
| | 10.7 to 12.75 GHz | 9.31 | 11.03 | 9.89 | 8.35 |
| rms amplitude error (dB) | 9 to 15 GHz | 1.37 | 1.56 | 1.44 | 1.27 |
| | 10.7 to 12.75 GHz | 0.77 | 0.83 | 0.78 | 0.72 |
| input return loss (dB) | 9 to 15 GHz | 9.17 | 10.36 | 10.11 | 8.43 |
| | 10.7 to 12.75 GHz | 14.13 | 14.94 | 14.93 | 12.41 |
| output return loss (dB) | 9 to 15 GHz | 7.72 | 7.90 | 7.68 | 7.77 |
| | 10.7 to 12.75 GHz | 12.72 | 15.70 | 14.16 | 11.68 |

The worst rms phase error falls at 15 GHz at every corner, where the 180 degree bit errs 4.7 to 9.2 degrees in the chain after trim (model bench: bit180_band_err_deg and the other bits' band errors).

The specification names the 90 degree band rows on the schematic. `make band-schematic` runs the same bench with the schematic cores and their wire loads, which are taken from the extraction (spice/bit90.spice, spice/bit45.spice).

| 90 degree step from 9 to 15 GHz, schematic cores (deg) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| least | at least 80 | 86.58 | 88.34 | 86.68 | 86.35 |
| greatest | at most 100 | 95.59 | 94.84 | 94.95 | 95.40 |

`signoff run signoff/cores.toml` checks the two drawn cores: KLayout DRC with the kit's deck, Magic and Netgen LVS, extraction, and each core alone between 50 ohm ports at the code nearest its nominal step. It also plants a layout fault (a trim unit of the 90 degree core shorted onto the other plate bus) and requires LVS to refuse it. `signoff run signoff/nisku.toml` plants two circuit faults from tests/cases, the 22.5 degree core's ten main capacitor units drawn at 4 um in place of 2 um and the 180 degree core's input high-pass switches driven from c instead of cb, and requires the row for the worst state error at default codes to fail under each (18.64 and 64.16 degrees against 11.25 at tt). doc/design_review.rst gives the model figures that each fault moves.

| Core step at 12 GHz, nearest code (deg) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 90 degree core, extracted | 85 to 95 | 89.81 | 90.23 | 90.34 | 89.71 |
| 90 degree core, schematic with wire loads | | 89.91 | 90.58 | 90.65 | 89.55 |
| 45 degree core, extracted | 40 to 50 | 45.55 | 44.65 | 45.46 | 44.79 |
| 45 degree core, schematic with wire loads | | 44.56 | 44.74 | 45.47 | 44.85 |

The crossings of process, passives, supply and temperature were run once outside CI (`make crossings`), and every row holds at each of them, the least margin being the 90 degree band at ff with wcs passives, 1.32 V and -40 C (83.31 degrees, doc/design_review.rst).

## Default trim codes

Each bit's default code is fixed by the design in spice/default_codes.spice. The trim bench measures every bit's step at its four codes at 12 GHz and picks one code set for all 32 states by searching all 1024 sets for the least worst-state error.

| Bit | Default code | Step per code at tt (deg) | Codes picked by the trim bench (tt, ss_hot, ss_cold, ff_cold) |
|---|---|---|---|
| 180 | 2 | 1.74 | 2, 1, 1, 2 |
| 90 | 2 | -1.00 | 2, 1, 2, 3 |
| 45 | 1 | 0.98 | 0, 1, 1, 0 |
| 22.5 | 1 | 0.80 | 1, 2, 2, 1 |
| 11.25 | 1 | 1.05 | 1, 2, 1, 1 |

A higher code adds capacitance, which lengthens the step of every bit except the 90 degree bit, whose trim sits on the resonator and shortens it.

Under mismatch, the search run and the final run of the trim bench must see one die. Both runs simulate the same netlist under the same seed, and the final run repeats state 0 at the default codes. The bench fails unless that S21 equals the search run's to 1e-9.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: the leaf cores and the driver (kit devices only), the inductor and line models, the bit levels and the top level nisku |
| benches/ | plain ngspice decks (chain, bit90, idd, p1db, cores, and the bits and bridge diagnostics), each beside the script that reads its output, and the trim and model command benches |
| tcl/nisku/ | the nisku Tcl package: figures, S-parameter files, trim search, band steps, the S-parameter model of the chain, Touchstone files, compression and the netlist rules |
| scripts/ | the scripts that make targets call |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
| signoff/ | the signoff configurations (nisku.toml for the chain, cores.toml for the drawn cores), the locked limits and the pending list |
| layout/ | the Magic scripts of the drawn 90 and 45 degree cores, with their shared drawing procedures, the rhigh layer fix-up and the picture script |
| doc/ | the datasheet with its curves, the design review table, the design failures and the pictures of the drawn cores |
| plots/ | the gnuplot scripts of the datasheet's curves |

## Tools

The project needs these tools on the machine: ngspice 45 with the OSDI models of the IHP SG13G2 kit under $PDK_ROOT, tclsh 8.6 with tcltest and tcllib, GNU make, Magic with the kit's magicrc, a Python with the klayout module ($PYTHON_EXE), and `signoff`. `make plots` also needs gnuplot. `signoff` is the project's sign-off command: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

| Command | What it does |
|---|---|
| `make test` | the unit tests, the netlist check, `signoff run` on every configuration in signoff/, a count of the places each row was measured, and the pending list; CI runs this through .ci/run |
| `make unit` | the tcltest suites, in under a minute |
| `make sim` | the chain's 32 states at tt with default codes, printed as a table |
| `make bits` | each bit alone at 12 GHz at tt and ss_hot, both states |
| `make bit90-corners` | the 90 degree band bench at the four corners |
| `make band-schematic` | the 90 degree band bench at the four corners on the schematic cores with their wire loads, outside CI |
| `make bridge` | the 90 degree bit's delayed state from 9 to 18 GHz against its off resonator path, at tt and ff_cold |
| `make crossings` | the trim and bit90 benches once at the crossings of process, passives, supply and temperature, outside CI |
| `make p1db-states` | input P1dB at tt of state 0, state 31 and the state whose off switches see the largest swing, and of state 0 on the schematic cores, in build/p1db_states/, outside CI |
| `make layout`, `make layout-png` | the GDS of the drawn 90 and 45 degree cores in build/gds/ from layout/bit90_core.tcl and layout/bit45_core.tcl, and their pictures doc/bit90_core.png and doc/bit45_core.png |
| `make sweep` | the trim and model benches at the four corners, then the whole chain's 32 states from 9 to 15 GHz at each corner's trim codes, with a table in build/sweep/sweep.txt of the worst figures over 9 to 15 GHz and over 10.7 to 12.75 GHz and of each bit's band error, outside CI (about 12 minutes) |
| `make order` | the model bench at the four corners, then the band rms and the 90 degree band of all 120 chain orders on those tables and on ideal networks at the typical, slow and fast cmim, in build/order/orders.txt, outside CI (about 10 minutes) |
| `make touchstone` | one .s2p file a state and corner in build/touchstone/ from the runs of `make sweep` |
| `make plots` | the datasheet's curves in doc/ from the runs of `make test` and `make sweep`, with one schematic run of the model bench; needs gnuplot (Debian's gnuplot-nox) |

Kind models in signoff checks neither that every corner ran nor that a block is transistors. `make test` therefore counts the values of every binding row at every corner (scripts/check_corners.tcl) and reads every leaf block for kit devices only and every level for subcircuits and wire loads only (scripts/check_netlist.tcl).
