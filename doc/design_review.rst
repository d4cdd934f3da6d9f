Design review
=============

The plan was reviewed before any design work, by reviewers who got only the specification and the plan and worked concrete cases by hand. A second reading of the plan added two cases against the 90 degree bit. The table keeps each failing case, its severity, the fix or the reason for none, and the run or test that covers it. Severity A blocks a specification row, B costs most of a margin, and C is minor.

Figures named below come from the run named beside them. ``signoff run`` is ``signoff run signoff/nisku.toml`` as ``make test`` calls it, on the present design: the chain order 22.5, 11.25, 90, 180, 45 from rfin, the three-T 180 degree bit, the refitted bridged-T bits, the core switches on the kit's RF model, and every core and the driver drawn and extracted. Where a row gives figures of an earlier cut, it says so with the words first cut (the first transistor cut, simulated on the schematic with the kit's default MOS model) or names the earlier design.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 28 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Run or test, and result
   * - R1
     - In the delayed state of the 90 degree bit, the stub resonates with the off capacitance of the resonator path's series switches inside the band, and that path bridges the line.
     - A
     - A shunt switch (q5, 100 um, 50 um in the first cut) from node r to vss, driven by c, grounds the resonator in the delayed state.
     - First cut, ``make bridge``: against the same bit with r tied to ground, the delayed S21 differs by at most 0.03 dB and 0.03 degree from 9 to 18 GHz at tt and ff_cold. With q5 held off, S21 dips by 1.1 dB (tt) and 1.3 dB (ff_cold) and the phase moves by up to 4.2 degrees. The bit90 rows at tt, ss_hot and ff_cold in ``signoff run`` (50 MHz grid).
   * - R2
     - The extracted-core row for the 90 degree bit would be judged on the schematic.
     - A
     - bit90_core and bit45_core are drawn (layout/bit90_core.tcl, layout/bit45_core.tcl) and carry their layout keys with parasitics "c" in signoff/nisku.toml, so every chain row runs on the extracted cores.
     - ``signoff run``: the report lists no "simulated from the SPICE netlist" note for the two cores, while bit180_core, bit22_core, bit11_core and the driver are simulated from their netlists.
   * - R3
     - Picking each bit's code separately ignores how errors of one sign add up in the states that set several bits.
     - A
     - The trim bench predicts every state's error for all 1024 code sets and keeps the least worst state, then the least rms, then the lower code sum.
     - tests/trim.test, joint-ascending and joint-descending: every bit's nearest code errs +1.4 degrees in either code order, the nearest codes give 7.0 degrees in state 31, and the joint pick gives 4.2. The plan expected at most 2.8 for this case, but with five bits whose choices are +1.4 and -1.6 degrees some state always adds three errors of one sign, so 4.2 is the optimum. Also tie-1, tie-rms-first, tie-rms-second and garbled-1 to garbled-5. ``signoff run``: worst state after trim 0.83 to 1.21 degrees.
   * - R4
     - A reflection from behind a bit returns through \|S21\|^2 of the bits in front of it, so 17 and 20 dB a bit sum to under 10 dB at the chain ports.
     - A
     - Every bit aims at 23 dB in both states at every corner. At the default codes this holds for every bit and state at every corner except the 90 degree reference state at ss_hot (21.1 dB). The 180 degree reference state has the least margin elsewhere (23.1 dB at ff_cold).
     - ``signoff sim signoff/nisku.toml bits`` at the four corners. The chain itself meets 19.0 dB (input) and 17.1 dB (output) at worst after trim in ``signoff run``, against 10 dB.
   * - R5
     - In the reference state of a bridged-T bit, Q1's on-resistance is shunted by 2 w0 L1, so the reference state lags and the step comes out short.
     - B
     - Each bridged-T bit is sized from its reference state with Q1's on-resistance included. Q1 is 90, 100 and 80 um for the 45, 22.5 and 11.25 degree bits, and L1 is 266.3, 134.6 and 78.5 pH (0.97, 1.02 and 1.20 times the formula value), after the band refit (Band redesign).
     - ``signoff sim signoff/nisku.toml bits`` at the four corners: step error at tt +0.55, -0.13 and -0.05 degree for the 45, 22.5 and 11.25 degree bits at their default codes, and -0.35, -1.15 and -1.11 degrees at ss_hot, inside the trim range.
   * - R6
     - The 180 degree step sits on the (-180, 180] cut, so an unwrapped comparison picks the wrong code.
     - B
     - A step error is wrapped after the nominal is taken off, and the trim compares step errors.
     - tests/figures.test step-1 and tests/trim.test codes-1: reference at +40 and -40 degrees with true steps of 174.5 to 183.5 degrees returns code 2 both times.
   * - R7
     - At ff_cold the 90 degree step runs too close to 100 degrees before trim.
     - B
     - The resonator and the default code centre the band edges of every corner. The stub is now sized from the broadband condition at Zp = 32.5 ohm (see Changes on the RF model).
     - ``signoff run``: least 85.94 degrees (ff_cold), greatest 94.63 degrees (ff_cold), over all 16 states of the other bits from 9 to 15 GHz, which leaves 5.9 and 5.4 degrees to the limits.
   * - R8
     - The trim rule was written on the capacitor's spread, not on the step's.
     - C
     - The codes span the spread of each bit's own step at 12 GHz, at most 2 degrees a code, with the default near the typical optimum (code 1 for every bit).
     - Trim bench in ``signoff run``: step at every code and corner printed. Steps a code at tt: 1.74, -1.00, 0.98, 0.80 and 1.05 degrees for the 180, 90, 45, 22.5 and 11.25 degree bits.
   * - R9
     - A trim unit to vss at a bridged-T's T node also acts in the reference state.
     - C
     - The main cmim and the trim units sit across Q2, from the T node to m.
     - Block runs during design: the reference phase moves at most 0.013, 0.036 and 0.013 degree a code at tt, and 0.053 degree at any corner.
   * - R10
     - Unscaled ladder sections err by more than half a degree over the band.
     - C
     - Each line section is the exact pi equivalent of the line at 12 GHz, in phase and impedance, with six sections to the line and three to the stub.
     - A direct ngspice run of six 15 degree sections against the line equations: 67.47, 90.05 and 112.72 degrees at 9, 12 and 15 GHz against 67.5, 90 and 112.5.
   * - R11
     - The static current estimate named the wrong source.
     - C
     - None needed in the circuit.
     - ``signoff run``: 0.025 uA at tt.
   * - R12
     - The CI estimate left out the reruns of planted faults.
     - C
     - None needed in the circuit. Every fault is aimed at the shortest row that catches it.
     - ``bash .ci/run`` on a clean clone with every core drawn: the two circuit faults rerun function_typical at tt in 83 s, and the three LVS faults of the cores take a few seconds each. The whole run took 31 minutes 47 seconds on 8 cores with no other job (18 minutes with only the 90 and 45 degree cores drawn), of which 25.6 minutes are the spec check of signoff/nisku.toml on the extracted chain and about 4 minutes the cores bench, whose ten-port .sp of the five extracted bits takes about 30 s a code and state.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 28 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Run or test, and result
   * - S1
     - The 90 degree band bench held its neighbours in the reference state, although their states move the step by several degrees at the band edges.
     - A
     - The bit90 bench first ran the bit between bit45 and bit22 in all four combinations of their states. It now runs the whole chain over all 16 states of the other bits (R14).
     - At ss_cold in the first cut, the band-edge step at 15 GHz was 93.9 degrees with both neighbours in the reference state and 87.4 with both delayed, so the case held. The present figures are under R14.
   * - S2
     - Four codes of at most 2 degrees cannot span a corner shift of about 9 degrees at 12 GHz.
     - A
     - None needed. The shift assumed in the case does not occur in this design.
     - First cut, block runs during design: the 12 GHz step at the default code spread from 87.4 (ss_hot) to 92.2 degrees (ff_cold), and the unit moved the step by 1.7 degrees a code. Present design, trim bench in ``signoff run``: the step at code 2 spreads from 89.22 (ss_hot) to 90.25 degrees (ff_cold), the codes move it by about -1.0 degree each and span 2.6 to 3.5 degrees, and the 90 degree step after trim is 89.39 to 90.40 degrees.

Changes in the first cut
------------------------

The first transistor cut changed element values and added port sections to the 90 degree bit. A reviewer who got only the specification, the plan and a description of these changes worked cases against them in ngspice with switch models scaled from the kit.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - 90 degree bit: a 310 pH series inductor at each port
     - About 110 fF of switch capacitance at each SPDT common node returned only 10 to 15 dB. With the inductor it forms a low-pass section.
   * - 90 degree bit: a 42 degree stub with C = Yp cot(theta)/w0 = 295 fF, against 36.62 degrees and 357 fF from the broadband condition
     - The port sections and switch junctions steepen the reference phase. The longer stub lowers the resonator's slope so that the step stays within 89.6 to 90.9 degrees over the band at tt (bit alone), and it shrinks the corner spread at 12 GHz from 6.1 to 4.8 degrees.
   * - 90 degree bit: delay line of six 12.5 degree sections at 62 ohm
     - The junctions of the line switches and the port sections make up the rest of the delayed path.
   * - Bridged-T bits: Q1 of 140, 100 and 80 um, L2 below resonance with C3
     - See R5.
   * - 180 degree bit: C-L-C-L-C low-pass T (0.775 nH, 282 fF) and a high-pass T of 425 fF and 0.56 nH
     - The switch capacitance at each port becomes the end capacitor of the low-pass ladder.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 28 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Run or test, and result
   * - F1
     - With a 42 degree stub the left side of the broadband condition is 2.75, not pi, so the 90 degree bit is no longer sized from the condition alone. No choice of Zp keeps the condition and flattens the slope that the port sections add. No bench measured how closely the bit reproduces the ideal curve.
     - B
     - The stub is now sized from the condition itself, taken at Zp = 32.5 ohm (57.69 degrees, C = 258 fF), and the capacitance at r is made up of junctions, wiring and cmim units to that value. The bit90 bench prints ideal_dev_max_deg, the largest distance of the step from the ideal curve of the line equations at the stub's own impedance, over 9 to 15 GHz and all 16 states of the other bits.
     - tests/band.test ideal-1 to ideal-3 and ideal-deviation-empty. ``signoff run``: ideal_dev_max_deg is 3.62 (ss_cold) to 6.92 degrees (ff_cold). No limit is set on it. The model is to plot the curve beside the lumped ladders and the transistor bit.
   * - F2
     - The delay line was described as a 50 ohm quarter wave once the switch junctions load it, while its match also depends on the port sections.
     - C
     - The line is six sections of 51 ohm and 74.4 degrees in all, and the junctions at its ends make up the rest of the quarter wave. The capacitance at the line ends now comes from the extracted core.
     - ``signoff sim signoff/nisku.toml bits`` on the extracted core: the delayed state of the 90 degree bit returns 23.9 dB at tt and 23.5 dB at worst (ss_hot).
   * - F3
     - The per-bit budget table of the plan no longer holds: the states of the 22.5 and 11.25 degree bits differ by 0.53 and 0.48 dB, and some bits return less than 23 dB at some corners and codes.
     - C
     - None in the circuit. The missed budgets of the present design are listed in doc/failures.rst.
     - ``signoff sim signoff/nisku.toml bits`` at the four corners. The budgets missed now are under Open budgets in doc/failures.rst.
   * - F4
     - The stretch row for the rms phase error from 9 to 15 GHz after trim is likely missed. By the reviewer's estimate the chain errs 19.7 degrees rms at 15 GHz and 9.0 degrees at 9 GHz at tt with default codes, mostly from the 180 and 45 degree bits (196.9 and 51.2 degrees at 15 GHz).
     - C
     - None needed for sign-off. The row is a stretch goal of the model and is printed as measured.
     - Model bench in ``signoff run``: 23.15 degrees rms at 15 GHz at tt after the model's trim (21.63 at default codes), 19.81 to 24.15 degrees over the four corners, always at 15 GHz. At tt the model puts the 180 degree bit's step error at -13.1 degrees at 9 GHz and +28.1 at 15 GHz, and the 45 degree bit's at -6.0 and +8.1.

Review of the first cut
-----------------------

The first cut was reviewed as it landed, with ngspice runs of the whole chain. Three cases were found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 28 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Run or test, and result
   * - R13
     - Every core switch used the kit's default MOS model, while the RF mode of the same device (rfmode=1) is the one calibrated for RF. With it and no other change, ``signoff run`` failed the output return loss (8.0 dB at ff_cold) and the 90 degree band (76.5 degrees at ss_cold), and the loss after trim rose to 13.0 dB at ss_hot.
     - A
     - Every nMOS in the five cores takes rfmode=1, written as parallel devices of at most two fingers (see Changes on the RF model), and every bit was re-centred at every corner. The drivers keep the default mode. signoff passes rfmode=1 to the extracted devices.
     - ``signoff run``: every binding row met at every corner, with the output return loss at 16.1 dB and the least band step at 84.92 degrees at worst, and the loss after trim at 10.19 dB (ss_hot). tests/netlist.test rf-1 to rf-5 (tests/cases/core_no_rfmode.spice and core_wide_device.spice among them).
   * - R14
     - The 90 degree band rows were measured with bit45 and bit22 around bit90, but the state of the 180 degree bit moves the step by 7 degrees at 15 GHz. In the whole chain the step reached 100.10 degrees at 15 GHz at ss_hot and 102.86 degrees at the ss, bcs, 1.08 V, 85 C crossing.
     - A
     - The bit90 bench runs the whole nisku from 9 to 15 GHz in 50 MHz steps at default codes and takes the step between states s and s+8 for all 16 states of the other bits. The resonator, the port sections, the 180 degree bit's high-pass match and the 45 degree bit's port sections (130 pH) were chosen from those extremes, with at least 3 degrees to each limit on the extraction and on the schematic.
     - ``signoff run``: 84.92 to 95.38 degrees over the four corners on the extracted cores. ``make band-schematic``: 85.48 to 96.52 degrees on the schematic cores, 3.5 degrees from 100. ``make crossings``: 85.40 to 96.27 degrees.
   * - R15
     - The P1dB transient was read before the gate networks settle, and the input P1dB moved from 10.78 to 10.61 dBm over 30 ns.
     - C
     - The bench holds each level 6 ns (7 ns at 15 dBm) and reads a level only once its last two 1 ns windows agree within 0.01 dB, and fails otherwise (see R16 for the levels it judges).
     - ``signoff run``: the last two windows agree within 0.0053 dB at worst, and the input P1dB is 11.26 dBm at tt.

The landings with the RF model, the drawn cores and the model were reviewed in turn by one fresh reviewer, who reran CI and the chain over the band. Three minor cases were found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 28 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Run or test, and result
   * - R16
     - The p1db bench could not report a state other than the reference, because in state 31 its 15 dBm level had not settled, and its 11 CPU minutes set CI's wall time.
     - C
     - The settling rule applies up to the first level past 1 dB compression, the small-signal gain comes from an ac run, the run stops after 12 dBm once that level is compressed, and the state is a parameter. ``make p1db-states`` records the other states outside CI.
     - The bench took 2 minutes 58 seconds of CPU at tt against 9 minutes 16 seconds for the old one under the same load. ``make p1db-states`` at tt on the extracted cores: state 0 11.26 dBm, state 31 11.48 dBm, and state 18, whose off switches see the largest swing (0.321 V peak across the arm switch of the 22.5 degree bit at 0 dBm available), 10.85 dBm.
   * - R17
     - Rows of this review quoted figures of earlier cuts as present ones.
     - C
     - Every row gives the present design's figures, or says that it gives the first cut's.
     - Reading, after the band redesign.
   * - R18
     - The input_p1db row is measured on the extracted cores, while the specification asks for it on the schematic.
     - C
     - The datasheet says that the row runs on the extracted cores, and ``make p1db-states`` also records state 0 on the schematic cores with their wire loads.
     - ``make p1db-states``: 11.83 dBm on the schematic cores against 11.26 dBm on the extracted ones, at tt in state 0.

Changes on the RF model
-----------------------

The re-centring on the RF model changed these values against the plan. The switch widths are totals over parallel two-finger devices.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Every core switch written as parallel devices of at most two fingers, each behind the switch's one rhigh gate resistor
     - The kit's RF model puts one bulk resistance of 0.002/(finger width in m) ohm behind all the junctions of a device, whatever its finger count, while Magic extracts one device per finger. A bit tuned on single multi-finger devices lost 10 to 20 dB of return loss once simulated finger by finger. The netlist check fails a core nMOS with more than two fingers or without rfmode=1.
   * - 90 degree bit: stub from the broadband condition at Zp = 32.5 ohm, three sections of 19.23 degrees (57.69 degrees, C = 258 fF)
     - At Zp = Z0 the 12 GHz step spread from 87.7 (ss_hot) to 91.7 degrees (ff_cold), because the capacitor's corner moves only the reference path. At the lower Zp most of the capacitance at r is switch junction and wiring, which track the junctions at the line ends.
   * - 90 degree bit: 130 pH port sections, q1 and q2 of 80 um, q3, q4 and q5 of 100 um in 10 um fingers, delay line of 51 ohm and 74.4 degrees, two 3 um main cmim units and trim units of one and two units, default code 2
     - The two-finger switches put about 50 fF of junction at each port node, which the port inductor turns into a low-pass section. The 10 um fingers halve the bulk resistance.
   * - 180 degree bit: high-pass T of 493 fF and 0.581 nH, low-pass T of 0.82 nH and 279 fF, arms of 75 and 60 um, trim units of 11.7 and 22.0 fF
     - The high-pass cutoff moves to about 6.7 GHz, further below the band, which holds the 90 degree band in the whole chain (R14).
   * - Bridged-T bits: C3 = 2 L1/Z0^2 as a cmim on m with Q3's off capacitance, L2 = 1/(w0^2 C3), C2 with Q2's off capacitance and the trim absorbed, port sections of 90, 105 and 85 pH, Q1 of 90, 100 and 80 um
     - See C1 and R5. The port sections turn Q1's port junctions into low-pass sections.
   * - 45 degree bit: sixteen equal units of 2.7 um (10.9 fF), thirteen main, one of weight 1 and two of weight 2
     - The units draw as one interleaved 4 by 4 array, and a code moves the step by about 1.5 degrees (C3).
   * - Levels of the drawn cores: wire loads taken from the extraction, under a parameter that is 0 wherever the extracted core is simulated
     - The schematic run of the band rows keeps the wiring of the drawn core (C2).

A reviewer who got only the specification, the plan and a description of these changes worked cases against them. The first bridged-T values that the review saw were replaced after it (C1).

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 28 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Run or test, and result
   * - C1
     - The bridged-T bits were not sized from the formulas of the specification. Node m carried no capacitor, L2 was 1.46, 2.5 and 4.0 nH against 0.800, 1.667 and 3.367 nH, and C2 was 135, 55 and 41 fF against 187.6, 101.5 and 51.7 fF.
     - A
     - The bits were sized again from L1 = Z0 tan(phi/2)/w0, C2 = sin(phi)/(w0 Z0) with the off capacitance absorbed, C3 = 2 L1/Z0^2 and L2 = 1/(w0^2 C3), with L1 and C2 raised for Q1's on-resistance where R5 needs it.
     - ``signoff sim signoff/nisku.toml bits`` at the four corners: every bridged-T bit returns at least 25.6 dB in both states at 12 GHz, and the states differ in loss by 0.41, 0.46 and 0.43 dB at tt, against 0.53, 0.60 and 0.63 dB before. ``signoff run`` meets every binding row with them.
   * - C2
     - Once the 90 degree core was extracted, its level lost its estimated wire loads, so the band rows recorded on the schematic were taken without the core's wiring.
     - B
     - The wire loads of each drawn core's level are taken from its extraction, under a parameter that the chain sets to 0 where the extracted core is simulated and to 1 for ``make band-schematic``.
     - ``make band-schematic``: 85.48 to 96.52 degrees, against 84.92 to 95.38 degrees on the extraction in ``signoff run``. At 12 GHz the cores bench on the schematic with wire loads stays within 0.49 degree (90 degree core) and 0.32 degree (45 degree core) of the extracted cores at every code and corner.
   * - C3
     - The 45 degree trim spanned only 2.8 degrees over its four codes, which left little room beyond the four corners.
     - C
     - Units of 10.9 fF, about 1.5 degrees a code.
     - Trim bench in ``signoff run``: the 45 degree step moves 1.3 to 1.8 degrees a code and spans 4.3 to 4.7 degrees over the four codes, which straddle 45 degrees at every corner.
   * - C4
     - The budget table of the plan and the per-bit figures of the build disagree.
     - C
     - None in the circuit. doc/failures.rst lists each missed budget with its figure.
     - doc/failures.rst, Open budgets.
   * - C5
     - The stretch row for the rms phase error from 9 to 15 GHz after trim is out of reach, near 24 degrees rms at 15 GHz by the reviewer's estimate.
     - C
     - None for sign-off. The row is to be printed as measured by the model.
     - Not run yet (pending: model).
   * - C6
     - Two-finger devices in the schematic give more loss than the extraction of the same switch, so the schematic is pessimistic on loss.
     - C
     - None. The chain rows run on the extracted cores, every core being drawn.
     - ``signoff run`` judges every chain row on the extracted cores. In the ``bits`` bench at tt the 90 degree reference state loses 2.14 dB on the extraction against 2.54 dB on the schematic with wire loads (a run with only the 90 and 45 degree cores drawn), and with every core drawn the chain's worst-state loss at tt fell from 8.35 to 7.74 dB.
   * - C7
     - The stub described as 57.9 degrees and 256 fF did not solve the broadband condition at 32.5 ohm.
     - C
     - The stub is three sections of 19.23 degrees (57.69 degrees), the solution of the condition at Zp = 32.5 ohm, with C = 258 fF. The ideal curve of the bit90 bench is taken at the stub's own impedance.
     - tests/band.test ideal-3.

Crossings
---------

``make crossings`` ran the trim bench and the bit90 bench once, outside CI, at five crossings of process, passives, supply and temperature, with every core and driver extracted, the core switches on the RF model, and the refitted bits in the chosen order. Every row that these benches measure holds at each of them. The smallest margin is the 90 degree band at ff with wcs passives, 1.32 V and -40 C, 4.51 degrees above 80.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 90 degree step after trim
     - Band, least to greatest
     - Worst state after trim
     - rms phase
     - Insertion loss
     - Return loss in, out
   * - ff, bcs, 1.08 V, 85 C
     - 89.70
     - 87.82 to 93.77
     - 0.51
     - 0.24
     - 8.95
     - 19.5, 20.4
   * - ss, bcs, 1.08 V, 85 C
     - 89.98
     - 87.84 to 94.63
     - 0.65
     - 0.31
     - 9.55
     - 18.8, 20.9
   * - ss, bcs, 1.08 V, -40 C
     - 89.34
     - 88.22 to 94.92
     - 0.72
     - 0.36
     - 8.42
     - 19.9, 21.8
   * - ff, wcs, 1.32 V, -40 C
     - 89.42
     - 84.51 to 94.94
     - 1.14
     - 0.49
     - 6.70
     - 19.6, 18.2
   * - ff, wcs, 1.08 V, 85 C
     - 89.56
     - 86.77 to 92.92
     - 1.11
     - 0.51
     - 8.66
     - 18.7, 23.1

Angles are in degrees and losses in dB.

Planted circuit faults
----------------------

Two slips in circuit files are planted as faults of ``signoff run signoff/nisku.toml``. Each is a patch in tests/cases that signoff applies to a copy, and each must fail the row function_typical (worst state error of the chain at default codes, tt, at most 11.25 degrees). Since every core is drawn, a slip in a core's schematic alone no longer reaches the chain, which simulates the extraction, so the slip in the 180 degree core is made in its schematic and its layout alike (signoff rebuilds the layout of the copy), and the slip in the 22.5 degree bit sits in its level, which no layout replaces. The figures below come from ``signoff sim signoff/nisku.toml model chain --corner tt`` on a copy with the patch applied and its layout built, against ``signoff run`` without it. The model figures move with the fault, while the agreement stays at 0.0000 degree, because the model's tables are taken from the same faulty bit.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Chain at tt, without and with the fault
     - Model at tt, without and with the fault
   * - fault_circuit_model
     - The T section inductors of the 22.5 degree level keep the 266.3 pH of the 45 degree level that it was copied from, in place of 139.5 pH.
     - Worst state error 0.78 and 13.13 degrees, the 22.5 degree step 22.40 and 34.28 degrees.
     - rms phase error over the band after the model's trim 8.90 and 14.78 degrees, rms phase error at 12 GHz at default codes 0.38 and 8.76 degrees, in-phase input return-loss bound 16.8 and 10.2 dB.
   * - fault_circuit
     - The gate resistor of the 180 degree core's input high-pass switches is tied to c instead of cb, in the schematic and in the layout, so those switches close with the low-pass path and LVS still matches.
     - Worst state error 0.78 and 50.15 degrees, the 180 degree step 179.86 and 225.89 degrees.
     - rms phase error over the band after the model's trim 8.90 and 82.61 degrees, in-phase input return-loss bound 16.8 and 4.4 dB.

One slip was tried for fault_circuit_model and is not caught, so it stays in tests/cases (bit22_arm_inductor_of_bit45.patch) as a listed miss that no [[fault]] entry runs: the shunt arm inductor of the 22.5 degree level left at the 45 degree level's 0.617 nH in place of 1.3 nH. It takes the 22.5 degree step to 31.17 degrees and the worst state error at default codes to 9.48 degrees, inside the 11.25 degree limit, and the model's band rms to 9.34 degrees, inside the stretch limit of 10 (same run at tt). The trim rows were not run on it.

The two slips of the earlier faults, made in a core's schematic alone, are now faults of ``signoff run signoff/cores.toml``, where LVS must refuse them against the drawn core: the 22.5 degree core's ten main units at 4 um in place of 2 um, and the 180 degree core's xr3 tied to c.

Chain order
-----------

Before any bit was refitted for the band, ``make order`` cascaded the S-parameter tables of the five bits in all 120 orders on the model. It ran once on the bits as built at that time (the one-T 180 degree bit, each bit simulated alone by the model bench at tt, ss_hot, ss_cold and ff_cold, 90 and 45 degree cores extracted), and once on ideal networks at the typical cmim and with every capacitor scaled by 1.1 (slow) and 0.9 (fast). The ideal networks have ideal switches as separate paths, inductors and lines with a Q of 15, the 90 degree bit from the broadband condition at Zp = Z0 against six 15 degree line sections, the 180 degree bit as two T sections a path centred at 11.6 GHz, and the bridged-T bits from their formulas. Each ideal bit's main capacitor takes four trim codes of 0.97 to 1.03 times its value. In every order the model's 12 GHz trim picks the codes, and the worst rms phase error over 9 to 15 GHz and the 90 degree step over all 16 states of the other bits are taken.

An order is eligible when the 90 degree step stays 3 degrees inside 80 to 100 degrees with the built bits at all four corners, and inside 80 to 100 degrees with the ideal networks. No order keeps 3 degrees with the ideal networks at the fast cmim, because the ideal 90 degree bit alone reaches 99 degrees at 15 GHz there. Eligible orders rank by the worst band rms of the three ideal cases, differences under 0.1 degree counting as ties, then by the worst band rms of the built bits, then with a bridged-T bit at rfin. Twenty of the 120 orders are eligible. An order and its mirror give the same band rms to within 0.01 degree.

.. list-table:: Band rms after trim (deg) and the 90 degree step over the band (deg), ``make order`` on the bits of commit 8611300
   :header-rows: 1

   * - Order from rfin
     - Ideal, typical, slow and fast cmim
     - Built bits, tt, ss_hot, ss_cold, ff_cold
     - 90 degree step, ideal
     - 90 degree step, built
   * - 45, 180, 22.5, 11.25, 90 (chosen)
     - 6.01, 6.05, 7.00
     - 22.18, 22.80, 23.16, 18.80
     - 85.6 to 99.2
     - 88.1 to 95.0
   * - 90, 11.25, 22.5, 180, 45 (its mirror)
     - 6.01, 6.05, 7.00
     - 22.18, 22.81, 23.16, 18.80
     - 85.6 to 99.2
     - 88.1 to 95.0
   * - 45, 180, 11.25, 22.5, 90
     - 6.03, 6.07, 6.99
     - 22.56, 23.33, 23.54, 19.14
     - 85.6 to 99.2
     - 86.9 to 94.7
   * - 45, 180, 22.5, 90, 11.25
     - 6.14, 6.21, 7.27
     - 23.45, 23.97, 24.50, 19.74
     - 85.1 to 99.7
     - 84.3 to 95.1
   * - 11.25, 45, 90, 180, 22.5 (named in the plan)
     - 7.68, 9.17, 6.67
     - 22.79, 23.38, 23.73, 19.39
     - 84.1 to 99.1
     - 82.3 to 98.6
   * - 11.25, 180, 45, 90, 22.5 (the order before)
     - 9.66, 12.25, 7.74
     - 23.15, 24.15, 24.03, 19.81
     - 82.2 to 99.8
     - 84.6 to 96.0

The chosen order puts the two-T 180 degree bit between the 45 and 22.5 degree bits and the 90 degree bit at rfout, away from the 45 degree bit, whose reflections the plan's review found to load it most. The plan's order is not eligible, because the built bits take the 90 degree step to 82.3 degrees at ff_cold. The order is read by the model from spice/nisku.spice, so the model and the netlist cannot drift apart (tests/model.test, order-top). The built bits' figures are dominated by the one-T 180 degree bit and fall once the bits are refitted (Band redesign).

The order was reviewed before the bits were refitted by one fresh reviewer, who got only the specification, the plan and a description of the order study, and worked with ideal two-port cascades of its own. It found no fault that blocks a specification row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 28 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Run or test, and result
   * - O1
     - The study judged the 90 degree step after the model's trim, while the band rows and the bit90 bench take it at the default codes. Before trim the chosen order reaches 99.98 degrees at 9 GHz with the ideal networks at the fast cmim, and every order spreads the step over at least 14.4 degrees across the three cmim scalings, more than the 14 degrees that 3 degrees of margin to 80 and 100 allow.
     - B
     - The study now takes the 90 degree step at the default codes. Eligibility is judged on the built bits at the four corners, which carry the real capacitance spread of the resonator (mostly switch junctions, which track the line ends); the ideal networks only rank.
     - ``make order`` on the refitted bits (below), and the bit90 rows of ``signoff run`` at every corner.
   * - O2
     - The ranking measures only the loading between bits, since each bit's own error adds up to the same band worst in every order. The chosen order's lead comes from a loading term of -4.7 degrees at 15 GHz that cancels part of the 180 degree bit's edge error, and it drops to 25th of 60 orders if the 45 degree bit's C3 is halved, or to 17th with 10 degrees of 50 ohm line at every joint.
     - B
     - The study was run again on the refitted bits at the four corners before the order was kept (below). Lines between the bits are not modelled, because no joint is drawn yet. The ranking on a sweep of joint length stays open until the bits are placed.
     - ``make order`` on the refitted bits.
   * - O3
     - The ideal trim of 2 percent a code ran out at the cmim corners, so four of five bits sat at an end code and the fast-cmim column carried a 12 GHz residual of 3.1 degrees.
     - C
     - The ideal codes span 0.91 to 1.09 of the main capacitor in steps of 6 percent.
     - ``make order``.
   * - O4
     - The plan budgets the band at 15 GHz only, with a loading allowance of 3.2 degrees, while in the new order the worst frequency is 9 GHz at tt and at the fast cmim, and the loading is a signed term of -4.7 to -6.6 degrees in the worst states.
     - C
     - The band figures are printed per corner with the frequency of the worst rms and each bit's largest error with its frequency (model bench, ``make sweep``).
     - Model bench in ``signoff run``: bit180_band_err_deg and the others with their frequencies.
   * - O5
     - The chosen order and the next differ by 0.01 degree on the ideal networks and were separated by the built bits of the one-T 180 degree bit, and every ideal order ties with its mirror.
     - C
     - The tie and the mirror symmetry are stated in the method, and the order is decided on the refitted bits.
     - ``make order`` on the refitted bits.

``make order`` was run again once the bits were refitted (the three-T 180 degree bit, the refitted bridged-T bits and the redrawn 45 degree core), with the 90 degree step at the default codes and the ideal trim over 0.91 to 1.09. One hundred orders are eligible. The bits of the design now set the ranking, and the ideal networks break its ties: eligible orders rank by the worst band rms of the built bits over the four corners (within 0.1 degree a tie), then by the worst of the three ideal cases, then with a bridged-T bit at rfin, then by name. The order of the first study (45, 180, 22.5, 11.25, 90) still ranks first on the ideal networks, but the built bits gain 0.5 degree at ss_cold with the 90 degree bit next to the 180 degree bit, and the kept order is 22.5, 11.25, 90, 180, 45 from rfin. Its mirror ties with it to 0.01 degree and loses on the name.

.. list-table:: Band rms after trim (deg) and the 90 degree step over the band at the default codes (deg), ``make order`` on the refitted bits
   :header-rows: 1

   * - Order from rfin
     - Ideal, typical, slow and fast cmim
     - Built bits, tt, ss_hot, ss_cold, ff_cold
     - 90 degree step, ideal
     - 90 degree step, built
   * - 22.5, 11.25, 90, 180, 45 (kept)
     - 6.35, 6.01, 8.03
     - 7.57, 8.17, 8.64, 5.24
     - 83.4 to 99.4
     - 85.9 to 94.6
   * - 45, 180, 90, 11.25, 22.5 (its mirror)
     - 6.35, 6.01, 8.03
     - 7.57, 8.17, 8.64, 5.24
     - 83.4 to 99.4
     - 86.0 to 94.6
   * - 22.5, 11.25, 45, 180, 90
     - 8.06, 6.62, 9.04
     - 7.43, 8.85, 8.91, 6.02
     - 81.2 to 100.6
     - 85.4 to 93.2
   * - 45, 180, 22.5, 11.25, 90 (first study)
     - 5.91, 6.16, 7.11
     - 8.56, 8.99, 9.13, 6.06
     - 84.2 to 98.4
     - 87.3 to 93.8
   * - 11.25, 45, 90, 180, 22.5 (named in the plan)
     - 7.54, 9.26, 5.93
     - 9.91, 11.07, 11.01, 7.93
     - 82.8 to 99.1
     - 84.6 to 97.7
   * - 11.25, 180, 45, 90, 22.5 (the order before)
     - 9.45, 11.54, 6.88
     - 10.11, 10.91, 10.77, 7.98
     - 80.8 to 99.8
     - 84.5 to 96.2

Band redesign
-------------

The bits were refitted for 9 to 15 GHz in the chosen order. Each was first fitted alone between 50 ohm ports at the four corners, the 45 degree bit on its extracted core. The table gives the changes against the plan and the reasons.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - 180 degree bit: three T sections a path in place of the plan's two, both ladders fitted with the switches for a flat step at the typical, slow and fast cmim; low-pass 0.366, 0.271, 0.271, 0.366 nH with shunts of 160, 80 (with the trim) and 160 fF; high-pass 1.6, 0.88, 0.88, 1.6 pF with shunt arms of 0.703, 4.54 and 0.703 nH; 80 um switches; one 7.25 um cmim unit for both ladders; trim on the middle low-pass node, 1.8 degrees a code; default code 2
     - Two ideal T sections a path err up to 10.3 degrees at the band edges over the three cmim scalings and three sections 9.1 degrees. With the switches the best two-T fit erred 8.98 degrees at ss_hot and the three-T fit 7.29 degrees (bit alone). The outer high-pass capacitors at 1.6 times the ideal value let the outer arms take up the switch capacitance at the ports.
   * - 45 degree bit: arm capacitor of five 4 um units (about 285 fF on m with Q3 and the wiring, a third above 2 L1/Z0^2), main capacitor and trim of 23 equal 2 um units (1.1 degrees a code), L1 266.3 pH, L2 0.617 nH, port sections of 61 pH; core redrawn as a 4 by 6 array
     - Q1's off capacitance and 17 fF of wiring across the T steepen the delayed state's phase. The larger arm steepens the reference state to match. On the old core, inductors alone reached at best 1.5 degrees of flatness with 17 dB of return loss.
   * - 22.5 degree bit: every capacitor one 2 um unit (main 10, trim 1 and 2, arm 13), Q3 of 50 um, L1 134.6 pH, L2 1.199 nH, port sections of 100 pH; wire loads scaled by width from the 45 degree core's extraction
     - C3 and L2 chosen from the step's flatness and the return loss together (R19).
   * - 11.25 degree bit: every capacitor one 2.4 um unit (main 3, trim 1 and 2, arm 3), Q3 of 30 um, L1 78.5 pH, L2 2.501 nH, port sections of 89.7 pH
     - As for the 22.5 degree bit.
   * - 90 degree bit: unchanged
     - In the chosen order its band rows keep 5.9 and 5.4 degrees to 80 and 100 (bit90 bench, four corners), so no refit was needed (R22).

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 28 28

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Run or test, and result
   * - R19
     - The 90 degree bit's reference state is a shunt susceptance, so the return loss cannot hold 10 dB over 9 to 15 GHz, and the bridged-T C3 trades edge match against flatness.
     - A
     - Band return loss and amplitude error are printed, not designed for. C3 and L2 of each bridged-T bit were chosen from flatness and match together: every bridged-T bit alone returns at least 23.3 dB in both states at 12 GHz at every corner and code, and 12.5 to 20.3 dB at worst over the band in its reference state.
     - ``make sweep``: return loss and amplitude error over 9 to 15 GHz and over 10.7 to 12.75 GHz, in the README and the datasheet.
   * - R20
     - The capacitor corner slides the 180 degree bit's error along the band, which the 12 GHz trim cannot see, so the slow corners may stay above 10 degrees.
     - A
     - The band is budgeted at the corner passives, and the 180 degree bit was fitted at all three cmim scalings. The stretch row is met at the four corners of the sign-off run, and is missed with slow transistors at 1.32 V.
     - Model bench in ``signoff run``: rms_phase_band_deg and each bit's band error at every corner (Results below).
   * - R21
     - The band budget left out the loading between bits.
     - B
     - The chain order was chosen with the model over all 120 orders on the refitted bits (Chain order).
     - ``make order``: 7.57 to 8.64 degrees in the kept order against 9.91 to 11.07 in the plan's.
   * - R22
     - The redesigned chain in the old order left 2 degrees to the 90 degree band row before any switch parasitic.
     - A
     - The order keeps the 90 degree step at least 3 degrees inside 80 to 100 at every corner at the default codes.
     - bit90 rows in ``signoff run``; ``make band-schematic``; ``make crossings``.

Drawn cores
-----------

When the 180, 22.5 and 11.25 degree cores and the driver were drawn, each bit was refitted on its extracted core alone between 50 ohm ports at the four corners, and its level's wire loads were taken from the extraction, so that the schematic with those loads tracks the extraction (doc/failures.rst, Drawn cores). The table gives the changes against the values of Band redesign above, which are those before the drawing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - 180 degree bit: C2 and C3 of 10 units each in place of 11; low-pass inductors 0.341, 0.273, 0.273, 0.341 nH; shunt arms 0.733, 4.65 and 0.733 nH; 68 units in a 10 by 7 array with the two lower corners empty (10041 um2); trim 1.23 to 1.45 degrees a code; default code 2
     - The extraction put 27 to 29 fF on hm1 and hm3 (44.6 fF estimated), 24 fF from ha and hb to hm2 and about 60 fF more on the low-pass nodes, so the four codes no longer straddled 180 degrees and the delayed state's match fell with the code. The loss at ss_hot fell from 3.37 to 2.94 dB (reference) on the extraction.
   * - 22.5 degree bit: arm capacitor of 10 units in place of 13, L1 139.5 pH, L2 1.3 nH, port sections of 95 pH; 23 units in a 6 by 4 array (1271.6 um2)
     - The extraction put 22.6 fF of wiring on m against the estimated 12.5 fF, which took the arm's resonance below 12 GHz and the step 1.5 degrees low.
   * - 11.25 degree bit: arm capacitor of 2 units in place of 3, L1 81.5 pH, L2 2.7 nH; 8 units in a 3 by 3 array (846.97 um2)
     - The gate wiring of Q1 adds shunt capacitance at the ports in the reference state alone, and one arm unit less offsets it, which keeps the step flat.
   * - Driver: nmos of 1 um and pmos of 2 um in place of 0.5 and 1 um (37.2 um2)
     - The generator's gate and drain vias of a 0.5 um device break the metal2 space. The settling row of signoff/cores.toml reads at most 0.32 mV from the rails at the end of each 20 ns hold (extracted driver and 180 degree core, ss_cold).
