Design review
=============

The plan was reviewed before any design work, by reviewers who got only the specification and the plan and worked concrete cases by hand. A second reading of the plan added two cases against the 90 degree bit. The table keeps each failing case, its severity, the fix or the reason for none, and the run or test that covers it. Severity A blocks a specification row, B costs most of a margin, and C is minor.

Figures named below come from the schematic, in the run named beside them. ``signoff run`` is ``signoff run signoff/nisku.toml`` as ``make test`` calls it.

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
     - A shunt switch (q5, 50 um) from node r to vss, driven by c, grounds the resonator in the delayed state.
     - ``make bridge``: against the same bit with r tied to ground, the delayed S21 differs by at most 0.03 dB and 0.03 degree from 9 to 18 GHz at tt and ff_cold. With q5 held off, S21 dips by 1.1 dB (tt) and 1.3 dB (ff_cold) and the phase moves by up to 4.2 degrees. The bit90 rows at tt, ss_hot and ff_cold in ``signoff run`` (50 MHz grid).
   * - R2
     - The extracted-core row for the 90 degree bit would be judged on the schematic.
     - A
     - Once drawn, bit90_core and bit45_core get their layout keys in signoff/nisku.toml. The cores are not drawn yet, so bit90_trimmed is met on the schematic only and the layouts are listed in signoff/pending.
     - Not run yet (pending: layout_bit90_core, layout_bit45_core, analog_configuration).
   * - R3
     - Picking each bit's code separately ignores how errors of one sign add up in the states that set several bits.
     - A
     - The trim bench predicts every state's error for all 1024 code sets and keeps the least worst state, then the least rms, then the lower code sum.
     - tests/trim.test, joint-ascending and joint-descending: every bit's nearest code errs +1.4 degrees in either code order, the nearest codes give 7.0 degrees in state 31, and the joint pick gives 4.2. The plan expected at most 2.8 for this case, but with five bits whose choices are +1.4 and -1.6 degrees some state always adds three errors of one sign, so 4.2 is the optimum. Also tie-1, tie-rms-first, tie-rms-second and garbled-1 to garbled-5. ``signoff run``: worst state after trim 0.22 to 1.13 degrees.
   * - R4
     - A reflection from behind a bit returns through \|S21\|^2 of the bits in front of it, so 17 and 20 dB a bit sum to under 10 dB at the chain ports.
     - A
     - Every bit aims at 23 dB in both states at every corner. This holds at tt for every bit (27.1 dB worst, bit11). It is missed at some corners and codes: 22.5 and 21.4 dB for the 90 degree reference state at ss_hot and ff_cold before trim (24.1 dB after), 22.7 dB for the 180 degree delayed state at ss_cold, and down to 19.6 dB at codes far from a corner's own.
     - ``make bits`` at tt and ss_hot, and the block runs at every corner during design. The chain itself meets 18.3 dB (input) and 20.5 dB (output) at worst after trim in ``signoff run``, against 10 dB.
   * - R5
     - In the reference state of a bridged-T bit, Q1's on-resistance is shunted by 2 w0 L1, so the reference state lags and the step comes out short.
     - B
     - Each bridged-T bit is sized from its reference state with Q1's on-resistance and junctions included. Q1 is 140, 100 and 80 um, and L2 is set below resonance with C3 so that the arm cancels Q1's junctions.
     - ``make bits``: step error at tt -0.01, 0.00 and 0.00 degree for the 45, 22.5 and 11.25 degree bits, and +0.10, -0.85 and -1.08 degree at ss_hot, inside the trim range. Reference S11 at tt -39.2, -32.9 and -27.2 dB.
   * - R6
     - The 180 degree step sits on the (-180, 180] cut, so an unwrapped comparison picks the wrong code.
     - B
     - A step error is wrapped after the nominal is taken off, and the trim compares step errors.
     - tests/figures.test step-1 and tests/trim.test codes-1: reference at +40 and -40 degrees with true steps of 174.5 to 183.5 degrees returns code 2 both times.
   * - R7
     - At ff_cold the 90 degree step runs too close to 100 degrees before trim.
     - B
     - The resonator and the default code centre the band edges of every corner. The stub is lengthened to 42 degrees (see Changes in the build).
     - ``signoff run``: least 86.78 degrees (ss_hot), greatest 96.25 degrees (ff_cold), over all four neighbour states from 9 to 15 GHz, which leaves 6.8 and 3.7 degrees to the limits.
   * - R8
     - The trim rule was written on the capacitor's spread, not on the step's.
     - C
     - The codes span the spread of each bit's own step at 12 GHz, at most 2 degrees a code, with the default near the typical optimum (code 1 for every bit).
     - Trim bench: step at every code and corner printed. Steps a code at tt: 1.0, 1.7, 1.2, 0.75 and 0.7 degrees.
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
     - ``signoff run``: 0.031 uA at tt.
   * - R12
     - The CI estimate left out the reruns of planted faults.
     - C
     - None needed until faults are planted.
     - ``signoff run`` takes about 1 minute on 8 cores with no fault planted.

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
     - The bit90 bench runs the bit between bit45 and bit22 in all four combinations of their states and takes the least and greatest step over them and over 9 to 15 GHz. The resonator was chosen from those extremes.
     - ``signoff run`` bit90 rows. At ss_cold the band-edge step at 15 GHz is 93.9 degrees with both neighbours in the reference state and 87.4 with both delayed, so the case held. The extremes over every state and corner are 86.78 and 96.25 degrees.
   * - S2
     - Four codes of at most 2 degrees cannot span a corner shift of about 9 degrees at 12 GHz.
     - A
     - None needed. The shift assumed in the case does not occur in this design.
     - Block runs during design: the 12 GHz step at the default code spreads from 87.4 (ss_hot) to 92.2 degrees (ff_cold), 4.8 degrees, and the crossings fall inside that range. The unit moves the step by 1.7 degrees a code at tt (1.97 at most), so the four codes span 5.1 degrees and the nearest code leaves at most 0.7 degree. Trim bench in ``signoff run``: the 90 degree step after trim is 89.35 to 90.11 degrees.

Changes in the build
--------------------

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
     - With a 42 degree stub the left side of the broadband condition is 2.75, not pi, so the 90 degree bit is no longer sized from the condition alone. No choice of Zp keeps the condition and flattens the slope that the port sections add: with those sections, 36.62 degrees and 357 fF give 94.2, 90.0 and 89.2 degrees at 9, 12 and 15 GHz, 3.8 degrees off the ideal curve. No bench measured how closely the bit reproduces the ideal curve.
     - B
     - The condition sets the starting point (36.62 degrees, 357 fF), and the stub is then refitted to cancel the slope that the port sections add. This departure is kept and written down here. The bit90 bench now prints ideal_dev_max_deg, the largest distance of the step from the ideal curve of the line equations (92.1, 90.0 and 93.0 degrees at 9, 12 and 15 GHz) over 9 to 15 GHz and all four neighbour states.
     - tests/band.test ideal-1 to ideal-deviation-empty. ``signoff sim signoff/nisku.toml bit90 --corner tt``: ideal_dev_max_deg = 3.28 degrees. No limit is set on it. The model is to plot the curve beside the lumped ladders and the transistor bit.
   * - F2
     - The delay line was described as a 50 ohm quarter wave once the switch junctions load it. At 62 ohm and 75 degrees it needs about 57 fF at each end, while the junctions give about 40 fF, so the match of the delayed state also depends on the port sections.
     - C
     - The comment in spice/bit90.spice now says so. When the core is drawn, the capacitance at the line ends comes from extraction and is checked by the bit90 rows.
     - ``make bits``: delayed state of the 90 degree bit returns 34.6 and 31.9 dB at tt.
   * - F3
     - The per-bit budget table of the plan no longer holds: the states of the 22.5 and 11.25 degree bits differ by 0.53 and 0.48 dB, and some bits return less than 23 dB at some corners and codes.
     - C
     - None in the circuit. The chain meets its rows (rms amplitude error 0.39 dB at worst, return loss 18.3 dB at worst). The missed budgets are listed in doc/failures.rst.
     - ``signoff run``.
   * - F4
     - The stretch row for the rms phase error from 9 to 15 GHz after trim is likely missed. By the reviewer's estimate the chain errs 19.7 degrees rms at 15 GHz and 9.0 degrees at 9 GHz at tt with default codes, mostly from the 180 and 45 degree bits (196.9 and 51.2 degrees at 15 GHz).
     - C
     - None needed for sign-off. The row is a stretch goal of the model and will be printed as measured.
     - Not run yet (pending: model).

Crossings
---------

``make crossings`` ran the trim bench and the bit90 bench once, outside CI, at the crossings that the specification's ranges allow. Every row holds at each of them. The smallest margin is the 90 degree band at ss with bcs passives, 1.6 degrees below 100.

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
     - 89.32
     - 91.22 to 96.48
     - 0.95
     - 0.48
     - 7.33
     - 19.8, 22.9
   * - ss, bcs, 1.08 V, 85 C
     - 90.32
     - 91.29 to 98.43
     - 0.97
     - 0.45
     - 7.76
     - 17.3, 20.6
   * - ss, bcs, 1.08 V, -40 C
     - 90.60
     - 91.45 to 97.50
     - 0.71
     - 0.41
     - 6.79
     - 18.8, 23.9
   * - ff, wcs, 1.32 V, -40 C
     - 90.32
     - 86.96 to 92.24
     - 0.91
     - 0.39
     - 5.36
     - 19.5, 17.7
   * - ff, wcs, 1.08 V, 85 C
     - 90.07
     - 86.50 to 92.64
     - 0.92
     - 0.48
     - 7.00
     - 22.2, 20.1

Angles are in degrees and losses in dB.
