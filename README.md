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
| 90 degree step after trim (deg) | 85 to 95 | 89.76 | 89.80 | 90.12 | 89.92 | 89.76 (tt) | 4.76 |
| 90 degree step, least from 9 to 15 GHz, default codes (deg) | at least 80 | 87.22 | 88.00 | 88.24 | 84.92 | 84.92 (ff_cold) | 4.92 |
| 90 degree step, greatest from 9 to 15 GHz, default codes (deg) | at most 100 | 95.28 | 94.87 | 94.79 | 95.38 | 95.38 (ff_cold) | 4.62 |
| rms phase error over 32 states after trim (deg) | at most 7 | 0.54 | 0.65 | 0.36 | 0.35 | 0.65 (ss_hot) | 6.35 |
| worst state phase error after trim (deg) | at most 11.25 | 0.80 | 1.24 | 0.77 | 0.77 | 1.24 (ss_hot) | 10.01 |
| insertion loss, worst state after trim (dB) | at most 18 | 8.48 | 10.19 | 8.98 | 7.41 | 10.19 (ss_hot) | 7.81 |
| rms amplitude error over 32 states after trim (dB) | at most 1.5 | 0.41 | 0.40 | 0.41 | 0.37 | 0.41 (tt) | 1.09 |
| input return loss, worst state after trim (dB) | at least 10 | 21.4 | 16.2 | 20.4 | 20.6 | 16.2 (ss_hot) | 6.2 |
| output return loss, worst state after trim (dB) | at least 10 | 18.7 | 16.1 | 18.4 | 17.8 | 16.1 (ss_hot) | 6.1 |
| worst state phase error, default codes (deg) | at most 11.25 | 1.06 | | | | 1.06 (tt) | 10.19 |
| static supply current (uA) | at most 10 | 0.025 | | | | 0.025 (tt) | 9.975 |
| input P1dB, reference state (dBm, stretch) | at least 0 | 10.6 | | | | 10.6 (tt) | 10.6 |
| model against transistors, worst bit step difference (deg) | at most 2 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) | 2.00 |
| rms phase error from 9 to 15 GHz after trim, model (deg, stretch) | at most 10 | 23.15 | 24.15 | 24.03 | 19.81 | 24.15 (ss_hot) | missed by 14.15 |

Under mismatch at tt, the rms phase error after trim stays between 0.51 and 0.58 degree over 10 samples, and the 90 degree step before trim has a sigma of 0.017 degree over 30 samples. The model rows come from the model bench, which builds the Tcl S-parameter model of the chain from each bit simulated alone and compares it with the chain on transistors. The stretch row for the rms phase error over the band is missed at every corner, mostly by the dispersion of the 180 degree bit. [doc/datasheet.rst](doc/datasheet.rst) is the reference manual for integration: pins, operating conditions, the trim procedure, results from minimum to maximum over the corners, the figures over the band from `make sweep`, the model, curves and layout.

The specification names the 90 degree band rows on the schematic. `make band-schematic` runs the same bench with the schematic cores and their wire loads, which are taken from the extraction (spice/bit90.spice, spice/bit45.spice).

| 90 degree step from 9 to 15 GHz, schematic cores (deg) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| least | at least 80 | 87.63 | 89.03 | 88.94 | 85.48 |
| greatest | at most 100 | 96.48 | 96.04 | 96.06 | 96.52 |

`signoff run signoff/cores.toml` checks the two drawn cores: KLayout DRC with the kit's deck, Magic and Netgen LVS, extraction, and each core alone between 50 ohm ports at the code nearest its nominal step. It also plants a layout fault (a trim unit of the 90 degree core shorted onto the other plate bus) and requires LVS to refuse it. `signoff run signoff/nisku.toml` plants two circuit faults from tests/cases, the 22.5 degree core's main capacitor drawn at the 180 degree core's size and the 180 degree core's input high-pass switches driven from c instead of cb, and requires the row for the worst state error at default codes to fail under each (18.38 and 71.08 degrees against 11.25 at tt). doc/design_review.rst gives the model figures that each fault moves.

| Core step at 12 GHz, nearest code (deg) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 90 degree core, extracted | 85 to 95 | 89.81 | 90.24 | 90.34 | 89.71 |
| 90 degree core, schematic with wire loads | | 89.91 | 90.59 | 90.65 | 89.55 |
| 45 degree core, extracted | 40 to 50 | 44.99 | 44.74 | 45.57 | 44.66 |
| 45 degree core, schematic with wire loads | | 44.79 | 44.75 | 45.44 | 44.34 |

The crossings of process, passives, supply and temperature were run once outside CI (`make crossings`), and every row holds at each of them (doc/design_review.rst).

## Default trim codes

Each bit's default code is fixed by the design in spice/default_codes.spice. The trim bench measures every bit's step at its four codes at 12 GHz and picks one code set for all 32 states by searching all 1024 sets for the least worst-state error.

| Bit | Default code | Step per code at tt (deg) | Codes picked by the trim bench (tt, ss_hot, ss_cold, ff_cold) |
|---|---|---|---|
| 180 | 1 | 1.5 | 2, 0, 0, 3 |
| 90 | 2 | -1.0 | 2, 1, 1, 3 |
| 45 | 1 | 1.6 | 1, 1, 1, 1 |
| 22.5 | 1 | 0.8 | 1, 2, 1, 1 |
| 11.25 | 1 | 1.1 | 1, 3, 1, 1 |

A higher code adds capacitance, which lengthens the step of every bit except the 90 degree bit, whose trim sits on the resonator and shortens it.

Under mismatch, the search run and the final run of the trim bench must see one die. Both runs simulate the same netlist under the same seed, and the final run repeats state 0 at the default codes. The bench fails unless that S21 equals the search run's to 1e-9.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: the leaf cores and the driver (kit devices only), the inductor and line models, the bit levels and the top level nisku |
| benches/ | plain ngspice decks: chain, bit90, idd, p1db, and the bits and bridge diagnostics |
| tcl/ | the nisku Tcl package (figures, S-parameter files, trim search, band steps, the S-parameter model of the chain, Touchstone files, compression) and the scripts that the benches and make targets call |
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
| `make sweep` | the trim and model benches at the four corners, then the whole chain's 32 states from 9 to 15 GHz at each corner's trim codes, with a table in build/sweep/sweep.txt, outside CI (about 12 minutes) |
| `make touchstone` | one .s2p file a state and corner in build/touchstone/ from the runs of `make sweep` |
| `make plots` | the datasheet's curves in doc/ from the runs of `make test` and `make sweep`, with one schematic run of the model bench; needs gnuplot (Debian's gnuplot-nox) |

Kind models in signoff checks neither that every corner ran nor that a block is transistors. `make test` therefore counts the values of every binding row at every corner (tcl/check_corners.tcl) and reads every leaf block for kit devices only and every level for subcircuits and wire loads only (tcl/check_netlist.tcl).
