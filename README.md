# Nisku

Nisku is a 5-bit passive phase shifter IP for the receive channel of a Ku-band phased-array satellite terminal. It sets 32 states in steps of 11.25 degrees at 12 GHz between 50 ohm ports, on IHP SG13G2 with sg13_lv_nmos switches, from a 1.08 to 1.32 V supply over -40 to 85 C. It draws only leakage. Every bit is a passive network selected by nMOS switches, driven by complementary CMOS inverters, and every bit's main capacitor carries a 2-bit switched cap_cmim trim on static pins.

```
          phase11   phase180   phase45    phase90   phase22
             |         |         |           |         |
  rfin --> bit11 --> bit180 --> bit45 --> bit90 --> bit22 --> rfout
             |         |         |           |         |
        trim11_1:0  trim180_1:0 ...                  trim22_1:0
```

The 90 degree bit is a shunt parallel resonator (a shorted stub with a capacitor) switched against a quarter-wave line. The 180 degree bit switches a high-pass T against a low-pass T between two SPDTs. The 45, 22.5 and 11.25 degree bits are bridged-T cells. The bridged-T bits, which match best, sit at the ports. A bit's control pin high selects its delayed state, and the state number is s = 16 phase180 + 8 phase90 + 4 phase45 + 2 phase22 + phase11.

## Results

All figures come from `signoff run signoff/nisku.toml` on the schematic (transistors, kit devices, estimated wire loads, lumped lines and inductors with a Q of 15). Figures are at 12 GHz unless a band is named. No core is drawn yet, so no figure comes from an extracted layout.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 90 degree step after trim (deg) | 85 to 95 | 90.11 | 89.35 | 89.77 | 89.43 |
| 90 degree step, least from 9 to 15 GHz, default code (deg) | at least 80 | 89.23 | 86.78 | 86.86 | 89.65 |
| 90 degree step, greatest from 9 to 15 GHz, default code (deg) | at most 100 | 95.40 | 95.06 | 93.88 | 96.25 |
| rms phase error over 32 states after trim (deg) | at most 7 | 0.11 | 0.44 | 0.55 | 0.52 |
| worst state phase error after trim (deg) | at most 11.25 | 0.22 | 0.81 | 1.13 | 1.01 |
| insertion loss, worst state (dB) | at most 18 | 6.13 | 7.43 | 6.52 | 5.52 |
| rms amplitude error over 32 states (dB) | at most 1.5 | 0.39 | 0.39 | 0.39 | 0.37 |
| input return loss, worst state (dB) | at least 10 | 22.99 | 18.29 | 22.75 | 21.35 |
| output return loss, worst state (dB) | at least 10 | 24.55 | 20.54 | 21.93 | 20.89 |
| worst state phase error, default codes (deg) | at most 11.25 | 0.22 | | | |
| static supply current (uA) | at most 10 | 0.031 | | | |
| input P1dB, reference state (dBm, stretch) | at least 0 | 10.8 | | | |

The crossings of process, passives, supply and temperature were run once outside CI (`make crossings`), and every row holds at each of them (doc/design_review.rst). Under mismatch at tt, the rms phase error after trim stays between 0.09 and 0.22 degree over 10 samples, and the 90 degree step before trim has a sigma of 0.081 degree over 30 samples. The model rows (agreement with the transistors, rms phase error over the band) are not measured yet. signoff/pending lists them with every other part not built.

## Default trim codes

Each bit's default code is fixed by the design in spice/default_codes.spice. The trim bench measures every bit's step at its four codes at 12 GHz and picks one code set for all 32 states by searching all 1024 sets for the least worst-state error.

| Bit | Default code | Step per code at tt (deg) | Codes picked by the trim bench (tt, ss_hot, ss_cold, ff_cold) |
|---|---|---|---|
| 180 | 1 | 1.0 | 1, 0, 0, 3 |
| 90 | 1 | 1.7 | 1, 0, 0, 3 |
| 45 | 1 | 1.2 | 1, 1, 0, 1 |
| 22.5 | 1 | 0.75 | 1, 2, 1, 1 |
| 11.25 | 1 | 0.7 | 1, 3, 2, 0 |

Under mismatch, the search run and the final run of the trim bench must see one die. Both runs simulate the same netlist under the same seed, and the final run repeats state 0 at the default codes. The bench fails unless that S21 equals the search run's to 1e-9.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: the leaf cores and the driver (kit devices only), the inductor and line models, the bit levels and the top level nisku |
| benches/ | plain ngspice decks: chain, bit90, idd, p1db, and the bits and bridge diagnostics |
| tcl/ | the nisku Tcl package (figures, S-parameter files, trim search, band steps, compression) and the scripts that the benches call |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |

## Tools

The project needs these tools on the machine: ngspice 45 with the OSDI models of the IHP SG13G2 kit under $PDK_ROOT, tclsh 8.6 with tcltest and tcllib, GNU make, and `signoff`. `signoff` is the project's sign-off command: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

| Command | What it does |
|---|---|
| `make test` | the unit tests, the netlist check, `signoff run` on every configuration in signoff/, a count of the places each row was measured, and the pending list; CI runs this through .ci/run |
| `make unit` | the tcltest suites, in under a minute |
| `make sim` | the chain's 32 states at tt with default codes, printed as a table |
| `make bits` | each bit alone at 12 GHz at tt and ss_hot, both states |
| `make bit90-corners` | the 90 degree band bench at the four corners |
| `make bridge` | the 90 degree bit's delayed state from 9 to 18 GHz against its off resonator path, at tt and ff_cold |
| `make crossings` | the trim and bit90 benches once at the crossings of process, passives, supply and temperature, outside CI |
| `make layout`, `make layout-png` | the GDS of the drawn 90 and 45 degree cores in build/gds/ from layout/bit90_core.tcl and layout/bit45_core.tcl, and their pictures doc/bit90_core.png and doc/bit45_core.png |

Kind models in signoff checks neither that every corner ran nor that a block is transistors. `make test` therefore counts the values of every binding row at every corner (tcl/check_corners.tcl) and reads every leaf block for kit devices only and every level for subcircuits and wire loads only (tcl/check_netlist.tcl).
