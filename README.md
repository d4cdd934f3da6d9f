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

The figures below come from `signoff run signoff/nisku.toml` as `make test` runs it. Every core and the driver are drawn in Magic (layout/) and simulated from their extraction with wire capacitance, so only the lines and inductors stay models, lumped with a Q of 15. Every core switch uses the kit's RF model (rfmode=1). Figures are at 12 GHz unless a band is named.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Worst (corner) | Margin |
|---|---|---|---|---|---|---|---|
| 90 degree step after trim (deg) | 85 to 95 | 89.71 | 90.01 | 90.34 | 89.50 | 89.50 (ff_cold) | 4.50 |
| 90 degree step, least from 9 to 15 GHz, default codes (deg) | at least 80 | 87.04 | 86.79 | 87.17 | 86.51 | 86.51 (ff_cold) | 6.51 |
| 90 degree step, greatest from 9 to 15 GHz, default codes (deg) | at most 100 | 95.24 | 94.17 | 94.57 | 95.08 | 95.24 (tt) | 4.76 |
| rms phase error over 32 states after trim (deg) | at most 7 | 0.38 | 0.43 | 0.55 | 0.53 | 0.55 (ss_cold) | 6.45 |
| worst state phase error after trim (deg) | at most 11.25 | 0.78 | 0.80 | 1.27 | 1.18 | 1.27 (ss_cold) | 9.98 |
| insertion loss, worst state after trim (dB) | at most 18 | 7.74 | 9.27 | 8.15 | 6.81 | 9.27 (ss_hot) | 8.73 |
| rms amplitude error over 32 states after trim (dB) | at most 1.5 | 0.47 | 0.49 | 0.47 | 0.43 | 0.49 (ss_hot) | 1.01 |
| input return loss, worst state after trim (dB) | at least 10 | 20.1 | 18.5 | 19.0 | 19.5 | 18.5 (ss_hot) | 8.5 |
| output return loss, worst state after trim (dB) | at least 10 | 22.2 | 21.2 | 22.2 | 16.9 | 16.9 (ff_cold) | 6.9 |
| worst state phase error, default codes (deg) | at most 11.25 | 0.78 | | | | 0.78 (tt) | 10.47 |
| static supply current (uA) | at most 10 | 0.025 | | | | 0.025 (tt) | 9.975 |
| input P1dB, reference state (dBm, stretch) | at least 0 | 10.52 | | | | 10.52 (tt) | 10.52 |
| model against transistors, worst bit step difference (deg) | at most 2 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) | 2.00 |
| rms phase error from 9 to 15 GHz after trim, model (deg, stretch) | at most 10 | 8.90 | 9.30 | 9.45 | 6.39 | 9.45 (ss_cold) | 0.55 |

Under mismatch at tt, the rms phase error after trim stays between 0.38 and 0.41 degree over 10 samples, and the 90 degree step before trim has a sigma of 0.027 degree over 30 samples. The model rows come from the model bench, which builds the Tcl S-parameter model of the chain from each bit simulated alone and compares it with the chain on transistors. With every core drawn, against the chain with only the 90 and 45 degree cores drawn, the worst-state loss fell by 0.56 to 0.74 dB and the worst state error at default codes from 1.34 to 0.78 degrees, while the band row rose from 5.24 to 8.64 degrees to 6.39 to 9.45 degrees and keeps 0.55 degree to its limit (doc/failures.rst, Open budgets). The input P1dB row is measured on the extracted cores, and `make p1db-states` records 10.35 dBm for state 22, whose off switches swing most, and 11.84 dBm for state 0 on the schematic cores. [doc/datasheet.rst](doc/datasheet.rst) is the reference manual for integration: pins, operating conditions, the trim procedure, results from minimum to maximum over the corners, the figures over the band from `make sweep`, the model, curves and layout.

Over the band the figures come from `make sweep` (the whole chain on transistors in all 32 states from 9 to 15 GHz at each corner's trim codes, extracted cores). They are the project's own and gate nothing. The 10 dB return loss and the 1.5 dB rms amplitude error of the specification hold at 12 GHz; over 9 to 15 GHz the 90 degree bit's reference state, a shunt susceptance, takes the return loss below 10 dB at the band edges (doc/design_review.rst, R19).

| Worst over the band | Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| rms phase error after trim (deg) | 9 to 15 GHz | 8.90 | 9.30 | 9.45 | 6.39 |
| | 10.7 to 12.75 GHz | 0.74 | 1.35 | 1.06 | 0.90 |
| worst state error after trim (deg) | 9 to 15 GHz | 13.01 | 13.73 | 14.02 | 9.47 |
| | 10.7 to 12.75 GHz | 1.52 | 2.61 | 2.51 | 1.82 |
| insertion loss (dB) | 9 to 15 GHz | 10.84 | 12.96 | 11.60 | 9.73 |
| | 10.7 to 12.75 GHz | 8.61 | 10.21 | 9.11 | 7.72 |
| rms amplitude error (dB) | 9 to 15 GHz | 1.31 | 1.50 | 1.39 | 1.20 |
| | 10.7 to 12.75 GHz | 0.73 | 0.78 | 0.75 | 0.69 |
| input return loss (dB) | 9 to 15 GHz | 8.53 | 10.54 | 9.10 | 7.88 |
| | 10.7 to 12.75 GHz | 14.25 | 14.47 | 14.41 | 12.77 |
| output return loss (dB) | 9 to 15 GHz | 6.77 | 7.16 | 7.06 | 6.89 |
| | 10.7 to 12.75 GHz | 13.87 | 14.83 | 14.29 | 12.03 |

The worst rms phase error falls at 15 GHz at every corner, where the 180 degree bit errs 6.1 to 10.0 degrees in the chain after trim (model bench: bit180_band_err_deg and the other bits' band errors).

The specification names the 90 degree band rows on the schematic. `make band-schematic` runs the same bench with every core on its schematic and its level's wire loads, which are taken from the extraction (spice/bit*.spice).

| 90 degree step from 9 to 15 GHz, schematic cores (deg) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| least | at least 80 | 86.99 | 88.56 | 87.22 | 86.44 |
| greatest | at most 100 | 96.63 | 95.82 | 95.98 | 96.52 |

`signoff run signoff/cores.toml` checks the six drawn cells (the five cores and the driver): KLayout DRC with the kit's deck, Magic and Netgen LVS, extraction, each core alone between 50 ohm ports at the code nearest its nominal step, and the driver's outputs c and cb against their rails at the end of a 20 ns hold after each edge of phase, with the 180 degree bit's gate networks as load. It also plants three faults, each of which LVS must refuse: a trim unit of the 90 degree core shorted onto the other plate bus in the layout, and two slips in a core's schematic alone, the 22.5 degree core's ten main units at 4 um in place of 2 um and the 180 degree core's input high-pass switches driven from c instead of cb. `signoff run signoff/nisku.toml` plants two circuit faults from tests/cases, the 22.5 degree level's T inductors left at the 45 degree level's 266.3 pH and the 180 degree core's input high-pass switches driven from c in its schematic and its layout alike, and requires the row for the worst state error at default codes to fail under each (13.13 and 50.15 degrees against 11.25 at tt). doc/design_review.rst gives the model figures that each fault moves, and a third slip that no row catches, kept as a listed miss.

| Cell | Area (um2) | Array |
|---|---|---|
| bit180_core | 10041 | 65 units of 7.25 um and 3 trim units of 4 um, 10 by 7 |
| bit90_core | 1434.2 | |
| bit45_core | 1845 | 23 units of 2 um, 4 by 6, and 5 arm units of 4 um |
| bit22_core | 1271.6 | 23 units of 2 um, 6 by 4 |
| bit11_core | 846.97 | 8 units of 2.4 um, 3 by 3 |
| driver | 37.2 | |

| Core step at 12 GHz, nearest code (deg) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 180 degree core, extracted | 175 to 185 | 180.21 | 179.89 | 180.01 | 179.39 |
| 180 degree core, schematic with wire loads | | 180.18 | 179.69 | 179.75 | 180.72 |
| 90 degree core, extracted | 85 to 95 | 89.81 | 90.23 | 90.33 | 89.70 |
| 90 degree core, schematic with wire loads | | 89.91 | 90.59 | 90.65 | 89.55 |
| 45 degree core, extracted | 40 to 50 | 45.56 | 44.65 | 45.47 | 44.80 |
| 45 degree core, schematic with wire loads | | 44.56 | 44.74 | 45.47 | 44.85 |
| 22.5 degree core, extracted | 20 to 25 | 22.44 | 22.40 | 22.21 | 22.80 |
| 22.5 degree core, schematic with wire loads | | 22.53 | 22.46 | 22.32 | 22.84 |
| 11.25 degree core, extracted | 10 to 12.5 | 11.14 | 11.15 | 10.89 | 11.61 |
| 11.25 degree core, schematic with wire loads | | 11.16 | 11.18 | 10.91 | 11.61 |
| driver, distance from the rails (mV) | at most 10 | 0.06 | 0.10 | 0.32 | 0.04 |

The extracted rows come from `signoff run signoff/cores.toml` and the schematic rows from `make cores-schematic`. The nearest code of the schematic differs from the extraction's in two places (45 degree core at tt, code 0 against 1, and 180 degree core at ff_cold, code 3 against 2). Loaded by the 180 degree bit's gate networks, both outputs of the extracted driver stay within 10 mV of their rails from 4.9 to 7.0 ns after an edge (ff_cold to ss_cold, driver_settle_ns of the same run). The drivers of the 90 and 45 degree bits settle later under their own gate networks.

`make crossings` ran the trim and bit90 benches once outside CI, with every core extracted, at five crossings of process, passives, supply and temperature: ff, bcs, 1.08 V, 85 C; ss, bcs, 1.08 V, 85 C and -40 C; ff, wcs, 1.32 V, -40 C; ff, wcs, 1.08 V, 85 C. Every row that these benches measure holds at each of them, the least margin being the 90 degree band at ff with wcs passives, 1.32 V and -40 C (84.51 degrees, doc/design_review.rst). The band stretch row is not run at the crossings, and is missed with slow transistors at 1.32 V.

## Default trim codes

Each bit's default code is fixed by the design in spice/default_codes.spice. The trim bench measures every bit's step at its four codes at 12 GHz and picks one code set for all 32 states by searching all 1024 sets for the least worst-state error.

| Bit | Default code | Step per code at tt (deg) | Codes picked by the trim bench (tt, ss_hot, ss_cold, ff_cold) |
|---|---|---|---|
| 180 | 2 | 1.34 | 2, 1, 1, 2 |
| 90 | 2 | -1.01 | 2, 1, 1, 3 |
| 45 | 1 | 0.97 | 1, 1, 0, 0 |
| 22.5 | 1 | 0.85 | 1, 3, 1, 1 |
| 11.25 | 1 | 1.06 | 1, 2, 2, 1 |

The steps per code are the mean over the three code steps of each core alone on its extraction (cores bench of `signoff run signoff/cores.toml`).

A higher code adds capacitance, which lengthens the step of every bit except the 90 degree bit, whose trim sits on the resonator and shortens it.

Under mismatch, the search run and the final run of the trim bench must see one die. Both runs simulate the same netlist under the same seed, and the final run repeats state 0 at the default codes. The bench fails unless that S21 equals the search run's to 1e-9.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: the leaf cores and the driver (kit devices only), the inductor and line models, the bit levels and the top level nisku |
| benches/ | plain ngspice decks (chain, bit90, idd, p1db, cores, driver, and the bits and bridge diagnostics), each beside the script that reads its output, and the trim and model command benches |
| tcl/nisku/ | the nisku Tcl package: figures, S-parameter files, trim search, band steps, the S-parameter model of the chain, Touchstone files, compression and the netlist rules |
| scripts/ | the scripts that make targets call |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
| signoff/ | the signoff configurations (nisku.toml for the chain, cores.toml for the drawn cores and the driver), the locked limits and the pending list |
| layout/ | one Magic script for each drawn core and for the driver, with their shared drawing procedures, the rhigh layer fix-up and the picture script |
| doc/ | the datasheet with its curves, the design review table, the design failures and the pictures of the drawn cells |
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
| `make crossings` | the trim and bit90 benches once at five crossings of process, passives, supply and temperature, outside CI |
| `make p1db-states` | input P1dB at tt of state 0, state 31 and the state whose off switches see the largest swing, and of state 0 on the schematic cores, in build/p1db_states/, outside CI |
| `make layout`, `make layout-png` | the GDS of the five cores and the driver in build/gds/ from their scripts in layout/, and their pictures in doc/ |
| `make cores-schematic` | the cores bench at the four corners on the schematic cores with their levels' wire loads, beside the extraction that `make test` simulates |
| `make sweep` | the trim and model benches at the four corners, then the whole chain's 32 states from 9 to 15 GHz at each corner's trim codes, with a table in build/sweep/sweep.txt of the worst figures over 9 to 15 GHz and over 10.7 to 12.75 GHz and of each bit's band error, outside CI (about 15 minutes) |
| `make order` | the model bench at the four corners, then the band rms and the 90 degree band of all 120 chain orders on those tables and on ideal networks at the typical, slow and fast cmim, in build/order/orders.txt, outside CI (about 10 minutes) |
| `make touchstone` | one .s2p file a state and corner in build/touchstone/ from the runs of `make sweep` |
| `make plots` | the datasheet's curves in doc/ from the runs of `make test` and `make sweep`, with one schematic run of the model bench; needs gnuplot (Debian's gnuplot-nox) |

Kind models in signoff checks neither that every corner ran nor that a block is transistors. `make test` therefore counts the values of every binding row at every corner (scripts/check_corners.tcl) and reads every leaf block for kit devices only and every level for subcircuits and wire loads only (scripts/check_netlist.tcl).
