Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from ngspice runs of the schematic at the corner named, unless an entry names an extraction.

First cut on the default MOS model
----------------------------------

The entries of this section were met while the core switches still used the kit's default MOS model. The values they end with were changed again when the switches moved to the RF model (next section), and the present values are in the netlists.

90 degree bit
~~~~~~~~~~~~~

Port match without port sections
   The first cut returned 10 dB in the reference state and 15 dB in the delayed state at tt, and the step ran from 101 to 117 degrees over 9 to 15 GHz. About 110 fF of switch capacitance sits at each SPDT common node. A 310 pH series inductor at each port now forms a low-pass section with that capacitance.

Delay line lengthened by the switch junctions
   Six 15 degree, 50 ohm sections returned 16 to 19 dB and gave a step near 102 degrees. The junctions of the line switches (about 43 fF with wire) load and lengthen the line ends. The line is now six 12.5 degree sections of 62 ohm, which act as a 50 ohm quarter wave together with those junctions.

Step falling across the band with the ideal stub
   The 36.62 degree stub of the broadband condition gave 93.9, 91.0 and 89.5 degrees at 9, 12 and 15 GHz at tt, and 85.8 to 96.4 degrees over the corners. The port sections and switch loading steepen the phase of the reference path beyond that of the line. The stub is now 42 degrees with C = Yp cot(theta)/w0 = 295 fF, which holds the tt step within 89.6 to 90.9 degrees and shrinks the 12 GHz corner spread from 6.1 to 4.8 degrees.

Trim unit over 2 degrees a code
   A 3.5 um cmim unit (18.4 fF) moved the step by 2.05 to 2.15 degrees a code at ss_hot, where both the cmim and the junctions sit at their high corner. The unit is now 3.3 um, at most 1.97 degrees a code at every corner.

Wider series switches
   200 um series switches, tried for the ss_hot return loss, needed 380 to 420 pH port inductors, raised the 15 GHz step 3 to 6 degrees above the 12 GHz step and matched no better. The extra port capacitance costs more than the on-resistance saves, so the switches stay at 150 um.

Port inductor against corners
   300 pH left ss_hot at 23.9 dB after trim, while 330 and 340 pH left ff_cold at 24.8 and 23.6 dB at code 3. The inductor offsets the on-resistance, which differs between the corners, so 310 pH balances the two (24.8 and 24.1 dB after trim).

180 degree bit
~~~~~~~~~~~~~~

Switch pins out of order
   The first netlist gave S21 near -55 dB and S11 near 0 dB in both states. The switches were written with their pins as d s g b, while sg13_lv_nmos takes d g s b. The pin order was corrected.

Loss of 60 um switches
   With 60 um switches the bit lost 2.59 and 2.76 dB at tt, over the 2.6 dB budget, because two series on-resistances of about 11 ohm cost 1.9 dB. The low-pass switches are now 80 um and the high-pass switches 65 um.

Match tuned at tt alone
   A first 80 um cut reached 25.6 dB at tt but only 18.1 dB in the delayed state at ff_cold, and S11 differed from S22. The values were tuned at tt alone, and both series switches had their drain on the same side. The output switches are now mirrored and the passives are tuned to the worst corner at its nearest code.

Bridged-T bits
~~~~~~~~~~~~~~

45 degree bit at the starting values
   With Q1 at 80 um, C3 near 220 fF and L2 at 0.76 nH, the reference state returned 21.4 dB and the two states differed by 0.45 dB. Q1's series resistance and port junctions caused both. L2 is now set below resonance so that the arm cancels the junctions, with a wider Q1 and a smaller C3, and the bit returns better than 28 dB at tt.

Arm switch of the 22.5 degree bit
   A 20 um Q2 lost 0.88 dB in the reference state, because the arm current that cancels Q1's junctions flows through it. Q2 is now 50 um (0.77 dB).

Trim range of the 11.25 degree bit
   A 3 fF unit moved the step by only 0.38 degree a code and spanned 1.1 degrees, against a corner spread of 2.2 degrees. The unit is now 7 fF.

Match tuned at the default code only
   At ss_hot with code 3 the delayed state returned 21.8 dB (45 degree bit) and 22.9 dB (11.25 degree bit). L1, the main cmim and L2 were tuned again for the worst return loss over all four codes, which gives 22.8 and 25.0 dB.

Finger width
   Rounding the finger count to the nearest integer gave the 12 um Q3 of the 22.5 degree bit two 6 um fingers, wider than the 5 um used everywhere else. The count now rounds up (three 4 um fingers).

Switches on the RF model
------------------------

RF model with the first cut's values
   With rfmode=1 on every core switch and no other change, ``signoff run`` failed the output return loss (8.0 dB at ff_cold) and the 90 degree band (76.5 degrees at ss_cold), and the loss after trim reached 13.0 dB at ss_hot. In the RF model an off switch's junctions reach the body through the device's bulk resistance, so an off switch costs loss and couples more than in the default model. Every bit was re-centred on the RF model at every corner.

One multi-finger device for each switch
   The kit's RF model puts one bulk resistance of 0.002/(finger width in m) ohm behind all the junctions of a device, whatever its finger count, while Magic extracts one device per finger and each gets a bulk network of its own. At 12 GHz at tt, a 150 um switch that is off shows 48 fF in series and 6 fF to ground at each side as one 30-finger device, about 20 fF and 40 fF as extracted, and 32 fF and 40 fF as 15 parallel two-finger devices. A bit tuned on single multi-finger devices lost 10 to 20 dB of return loss when simulated finger by finger. Every core switch is now written as parallel devices of at most two fingers, and the netlist check fails any core nMOS with more fingers or without rfmode=1.

Corner spread of the 90 degree bit with the stub at Z0
   With the stub sized from the broadband condition at Zp = Z0, the 12 GHz step spread from 87.7 (ss_hot) to 91.7 degrees (ff_cold). The capacitor's corner moved only the reference path. The condition is now taken at Zp = 32.5 ohm (57.69 degrees, 258 fF), so that switch junctions and wiring supply most of the capacitance at r and track the junctions at the line ends.

Bridged-T bits without an arm capacitor
   The first re-centring on the RF model left node m without a capacitor and set L2 at 1.46, 2.5 and 4.0 nH, well above 1/(w0^2 C3), so that the arm stayed inductive and cancelled Q1's port junctions. The chain met its rows, but the cells no longer followed the formulas of the specification, and the two states of each bit differed in loss by 0.53 to 0.63 dB at tt. The bits are now sized from the formulas: a cmim arm capacitor on m makes C3 = 2 L1/Z0^2 with Q3's off capacitance, L2 = 1/(w0^2 C3) opens the arm at 12 GHz, C2 absorbs the off capacitance of Q2 and the trim, and port sections of 85 to 105 pH turn Q1's port junctions into low-pass sections.

11.25 degree bit at its formula values
   With L1 = 65.3 pH and C2 = 51.7 fF the cell stepped only 9.2 degrees at tt. Q1's on-resistance is comparable with 2 w0 L1 (9.9 ohm), so the reference state lags by about 2 degrees. L1 and C2 are now 17 and 16 percent above the formula values, which keeps the delayed T near 50 ohm.

Trim span of the 45 degree bit
   Units of 8 fF moved the step by 0.94 degree a code at tt and spanned 2.8 degrees over the four codes. At ff_cold the last code reached only 45.68 degrees, so a corner slightly further out would have left the range. The sixteen units are now 2.7 um (10.9 fF), about 1.5 degrees a code.

Compression bench
~~~~~~~~~~~~~~~~~

Slow settling of the gate networks
   A window read 1.5 ns after a level step still lost 0.01 dB a period at 16 dBm, and over 30 ns the input P1dB moved from 10.78 to 10.61 dBm. The gate networks and the off delay line settle with a time constant near 2 ns. Each level is now held 6 ns, and a level counts only once its last two 1 ns windows agree within 0.01 dB. The bench fails otherwise.

Integration at the top level
   At 18 dBm the transient stopped on a timestep too small with trap integration. Gear at reltol 1e-4 ran through but took three times the CPU time for 0.003 dB. The sweep now ends at 15 dBm, about 4 dB above the compression point, with trap at reltol 1e-3.

Run time with two-finger devices
   With the switches split into two-finger devices the chain simulates at about 20 s of CPU a nanosecond, so a 30 ns sweep took about 10 CPU minutes. The levels now step -10, 9, 12 and 15 dBm over 21 ns.

Run time and state of the compression bench
   The bench took about 11 CPU minutes at tt, the longest run of CI, and could not report a state other than the reference: in state 31 its 15 dBm level still moved 0.0144 dB between its last two windows, although that state compresses near 11.35 dBm. The settling rule is now applied up to the first level past 1 dB compression, the small-signal gain comes from an ac run of the same netlist in place of a -10 dBm transient level, the run stops after 12 dBm unless that level is still less than 1 dB compressed, and KLU solves the matrix (the same time points for 40 percent less CPU). The bench takes its state from a parameter, and runs in about 3 CPU minutes at tt (9.3 minutes for the old bench under the same load), with the input P1dB of state 0 within 0.03 dB of a run that holds every level 14 ns.

Control language of the compression bench
   ``stop at`` with a time gave a syntax error, and ``stop when time > 12e-9`` stopped again at once after ``resume``, because its condition stays true, so the stop is deleted before the run resumes. A vector made with ``let`` in the ac plot is not found once the transient is the current plot, and is named through its plot (ac1.small). signoff read the printed measures of the transient as figures, so they print to /dev/null. Tcl's ``string is double`` accepts nan and inf, so the readers of the bench reject them by name.

Drawn cores
-----------

These entries come from ``signoff run signoff/cores.toml`` (KLayout DRC, Magic and Netgen LVS) and from the cores bench on the extracted cores.

Metal2 area of the resistor terminals
   KLayout reported M2.d (area at least 0.144 um2) on the rhigh terminals that carry no wire, and on the 0.3 um via stack that ties the trim switches' source spine to their rings. The generator leaves a 0.36 by 0.37 um metal2 pad on each terminal. Every resistor terminal now gets a 0.4 um square metal2 pad in the top cell, and the via stack a 0.5 by 0.4 um pad.

Notches at the gate bars
   KLayout reported M2.b (space or notch under 0.21 um) where a 0.3 um gate wire met a switch's gate bar between the generator's via1 pads. Metal2 is now painted over the whole gate bar before the wire is drawn.

Substrate rings joined only through the substrate
   LVS refused a finger of Q5 that reached the rest of vss only through the substrate. Once the resistors lost their own guard rings, the rings of the trim switches, the vss bus and the main capacitors' bottom plates were joined to the other rings through the substrate alone. A metal1 rail from Q3's ring now runs down the left edge to Q7's ring.

Source-drain coupling along the fingers
   With metal2 along every source and drain strip, the extraction put 37 fF between drain and source of each 100 um switch and 48 fF from r to vss in all, and the step fell to 86.1 degrees at tt, at code 0. With these couplings taken out of the extracted netlist, the step was 90.2 degrees at code 2. The strips are now metal1 alone, and via1 and via2 sit only under the strap of their own net. This halves the coupling (20 fF across a 100 um switch, 30 fF from r to vss) and gives 88.2 degrees at tt.

Rings of the stacked bypass halves
   KLayout reported Act.b (Activ space at least 0.21 um) between the two eight-finger halves of Q1 in the 45 degree core, and LVS refused the trim resistor xrt0, whose vss end reached the rest of vss only through the substrate. The halves were stacked ring against ring, which left 0.06 um between their Activ rings and 0.2 um between their metal1 rings. The lower half, the trim switches and the rail between them therefore formed an island of vss. The halves are now 6.18 um apart, so they share one ring.

Gate bar of a one-finger switch
   KLayout reported M2.d on the upper gate bar of the one-finger trim switch xs0, whose metal2 bar from the generator is 0.51 by 0.29 um less its notches. Metal2 is now painted over both gate bars of that switch.

TopMetal1 beside the capacitor units
   KLayout reported MIM.e (TopMetal1 at least 0.6 um from a MIM) on both sides of the t tab, which left the bottom row of the array between two units 1.75 um apart. The bottom TopMetal1 row now reaches 0.68 um below the units, and the tab leaves the row there.

Step of the first drawn 45 degree core
   In the first drawing of the 45 degree core, before the bridged-T bits were sized from their formulas, and with its wire loads dropped from the level, the extracted core raised the step at code 1 from 44.67 degrees (schematic with wire loads) to 45.85 degrees at tt, and every corner wanted code 0 or 1. The extraction puts 15.3 fF between in and out along the fingers of Q1, 12.3 fF between t and m (the fingers of Q2 and the t ring of TopMetal1 over the shared bottom plate) and 14.9 fF from m to vss. L1 is now 260 pH instead of 270.4 pH, which gives 44.76 degrees at code 1 at tt and leaves every corner within 0.54 degree of 45 at its nearest code.

Metal5 between the array and the arm capacitor
   KLayout reported M5.f (0.6 um space where one line is wider than 5 um over a parallel run of more than 10 um) between the array's bottom plate on m and the arm capacitor's plate on vss, which were 0.21 um apart. The arm capacitor column now sits 0.39 um further out, so the two plates are 0.6 um apart.

Strap joins of the 4.5 um bypass fingers
   KLayout reported M3.b at the in and out spines between the two halves of Q1 in the redrawn 45 degree core. The joins were placed for 5 um fingers, whose spines reach 0.25 um further than those of 4.5 um fingers, and left notches. The straps procedure now sets its bar height from the finger width, which leaves the 90 degree core's GDS unchanged (KLayout LayoutDiff), and the joins cover the whole gap between the halves.

Wire loads of the redrawn 45 degree core
   With the estimated loads (7.5 fF on m and 3 fF on in, out and t), the schematic's step was 0.6 to 0.8 degree above the extraction's at every code at tt (45.52 against 44.94 degrees at code 1). The extraction puts 40 fF from m to vss, mostly between drain and source along the 32 fingers of Q3, 17 fF between in and out and 11.2 fF between t and m. The level now carries these loads, and the schematic tracks the extraction within 0.11 degree at tt and 0.28 degree at any corner.

Arm inductor against the extracted load on m
   An L2 of 0.7 nH, resonant with C3 and the extra 32 fF on m, raised the reference return loss of the extracted 45 degree bit from 27.2 to 37.0 dB at tt and from 22.8 to 30.4 dB at ss_hot, but also raised the step by 3.3 degrees. Bringing the step back with an L1 of 252 pH dropped the delayed return loss at ss_hot from 24.5 to 21.8 dB. L2 therefore stays at 0.8 nH and L1 at 274.7 pH, which keep code 1 at 44.94 degrees at tt on the extracted core.

Bypass-side arm switches moved by the redraw
   The 45 degree core was redrawn by shifting every coordinate above and below the array by 4 um, and the shift also moved the x coordinate of the two halves of Q3, whose transistor calls carry x before y. KLayout reported V1.c1, Act.b, Cnt.b, M1.b, M1.e, M2.b and V1.c around the arm switches and the bypass, and the extraction shorted m to vss. Q3 is back at its x of 5.64 um.

TopVia2 on a 2 um capacitor unit
   LVS counted five cmim in the layout against four in the schematic, with the top plates of the three trim units unconnected, and the cores bench then failed its operating point at every corner. The TopVia2 area was drawn as large as the 1.64 um TopMetal1 plate of a 2 um unit, which holds no cut. It is now 1.9 um square, inside the 2 um MIM, as on the old 2.7 um units, and DRC and LVS pass.

Step of the first drawn 180 degree core
   With the level of the schematic fit (0.366 and 0.271 nH in the low-pass ladder, 0.703 and 4.54 nH in the shunt arms), the cores bench gave 180.97 to 184.77 degrees over the four codes at tt and 182.11 to 185.89 degrees at ss_cold on the extracted core, so no corner's codes straddled 180 degrees, and the band error at code 0 was 7.77 degrees at tt. The extraction puts 27 to 29 fF from hm1 and hm3 to vss against the estimated 44.6 fF, 24 fF from ha and hb to hm2 along side-by-side tracks, 12.5 fF from ha to lm1 and 14.5 fF across each series switch. The level was refitted on the extracted core at the four corners.

Delayed-state match falling with the trim code
   On the first drawn 180 degree core the delayed state returned 27.7 dB at code 0 and 21.0 dB at code 3 at tt, and once the step was re-centred with the inductors alone it returned 19.7 dB at code 3 at ss_cold. The wiring adds about 60 fF to lm1, lm2 and lm3, about two codes, so the match peaked below code 0. Inductor refits alone traded the band error at the slow corners against the match and against the straddle at ff_cold, where the best left code 3 at 179.99 degrees. C2 and C3 now have 10 units in place of 11, which raises the step by 1.3 degrees and lifts the return loss, with the inductors at 0.341 and 0.273 nH in the low-pass ladder and 0.733 and 4.65 nH in the shunt arms.

Trim weight diluted by the plate track
   With the second weight 2 unit of the 180 degree core on the centre row, the extracted trim steps were 1.43, 0.92 and 1.32 degrees at tt, so weight 2 acted as 1.64 times weight 1, and the schematic with wire loads ran 0.56 degree above the extraction at code 3 at tt and 0.70 degree at ss_hot. The 38 um TopMetal2 track of plate1, run over two hm3 units, put 6.6 fF to vss, 2.9 fF to hm3 and 1.5 fF to hm2 on the plate, which stays in series with the units while the switch is off. The unit now sits in row 5 beside its partner. The steps are 1.45, 1.23 and 1.32 degrees (a weight ratio of 1.84), and the schematic tracks the extraction within 0.49 degree.

Metal1 joins at the rings of the 4 um trim switches
   KLayout reported M1.a (width at least 0.16 um) at four places in the first drawing of the 22.5 degree core, where the DC returns xrt0 and xrt1 and the tie to the bottom rail met the rings of xs0 and xs1. The joins were placed from the 5 um trim switches of the 45 degree core, whose rings reach 0.5 um further down, so they overlapped the 0.16 um metal1 ring by only 0.04 um. The joins now cover the ring's corner to its inner edge.

Step of the first drawn 22.5 degree core
   The first drawing had 13 arm units, an L1 of 134.6 pH and an L2 of 1.199 nH. It met its row, but the extracted core stepped 20.01 to 22.52 degrees over the four codes at tt and 18.96 to 21.39 degrees at ss_hot, about 1.5 degrees below the schematic with its estimated loads, so at ss_hot and ss_cold no code reached 22.5 degrees and the band error at the nearest code reached -1.57 degrees at 13.5 GHz at ss_hot. The extraction puts 22.6 fF from m to vss against the estimated 12.5 fF, which takes the arm's resonance below 12 GHz. The arm capacitor is now ten units in 23 of the 24 places of a 6 by 4 array (1271.6 in place of 1413.5 um2), L2 is 1.3 nH, L1 is 139.5 pH and the port sections 95 pH. The four codes now straddle 22.5 degrees at every corner, and the band error at the nearest code is at most 0.58 degree.

Wire loads of the drawn 22.5 degree core
   With the extraction's own loads in the level (20.8 fF on m, 18.8 fF between in and out, 8.4 fF between t and m, 4.35 fF on t, 2.65 and 2.53 fF on in and out), the schematic stepped 0.40 to 0.47 degree above the extraction at code 0 and 0.15 to 0.30 degree above it at code 3. The extraction also puts 2.1 fF between m and the gate wires of Q2 and Q3, which sit near vss at 12 GHz. The level now carries 22.9 fF on m, and the schematic tracks the extraction within 0.26 degree at every code and corner.

Metal1 notch at the bypass ring of the 11.25 degree core
   KLayout reported M1.b in the first drawing of the 11.25 degree core, where the vss rail up the right edge ran 0.09 um past the metal1 of Q1's ring and 0.095 um from the metal1 bar of the lower gate contact. The rail now ends inside the ring.

Gate wire at a resistor pad
   KLayout reported M2.b where the 0.3 um gate wire of xs0 in the 11.25 degree core met the 0.4 um terminal pad of xrgt0 and left a notch. The last segment of the wire is now as wide as the pad.

Step of the first drawn 11.25 degree core
   With three arm units, an L1 of 78.5 pH and an L2 of 2.501 nH, the extracted core stepped 10.44 and 11.46 degrees at codes 1 and 2 at tt, against 11.20 and 12.20 on the schematic with its estimated loads. The step fell by 0.6 degree from 9 to 13.5 GHz, and at ss_hot only code 3 (11.32 degrees) reached 11.25. The gate wiring of Q1 has 7.3 fF to vss and 2.5 fF to each of in and out, which in the reference state alone turns the gate capacitance of the on switch into shunt capacitance at the ports, and with those couplings taken out of the extracted netlist the reference phase rose by 1.1 degrees. Node m also held 12.9 fF of wiring against the 7.5 fF estimate. An L2 of 2.2 nH raised the step but tilted it (+0.96 degree at 9 GHz, -0.09 at 15 GHz, code 1, tt), because the arm's susceptance grows toward low frequency while the added capacitance grows with frequency. The arm capacitor is now two units, which takes capacitance out of the reference state only, with L1 at 81.5 pH and L2 at 2.7 nH. Code 1 now steps 11.14 degrees at tt, and the worst band error at the nearest code is 0.65 degree (ff_cold, 15 GHz), against 0.81 degree for the schematic bit before the drawing.

Wire loads of the 11.25 degree core
   With the extraction's loads at the level's nodes alone (13.1 fF on m), the schematic stepped 0.13 to 0.31 degree above the extraction, most at code 0, because the gate of Q3 and the trim plates couple m to vss inside the core. The level now puts 15 fF on m, and the schematic tracks the extraction within 0.11 degree at every code and corner.

Gate vias of the 0.5 um driver nmos
   With the generator's own vias, the gate pad of a one-finger 0.5 um nmos puts its metal2 0.12 um from the drain's (M2.b needs 0.21 um), as read from the shapes of a trial cell before any DRC run. The driver's nmos are now 1 um and its pmos 2 um, the narrowest pair whose gate and drain vias keep that space, which leaves the switching threshold where it was.

Via2 cuts of the driver
   LVS found 10 nets in the first driver layout against 5 in the schematic, with the drains of both inverters left off their wires. The via2 and via3 squares were drawn 0.19 um wide, and magic writes a cut only where the contact is at least 0.2 um, since it keeps 5 nm of metal around each cut. They are now 0.2 um.

Transient step of the driver bench
   The driver bench stopped at 0.2 ps with a timestep too small at node in (tt, 180 degree core on its schematic) when it asked for a 20 ps step. With a 0.1 ns step and gear, as in the idd bench, the 41 ns transient takes about 3 s of CPU.

Hold of the driver bench
   Read up to the next crossing of phase, both outputs failed to settle, because the inverters start to move as soon as the input ramp leaves its rail, 50 ps before the crossing. Each hold now ends 0.5 ns before the next crossing.

Model and sweeps
----------------

Schematic model run without wire loads
   ``signoff sim signoff/nisku.toml model --schematic --at schematic_cores=1`` gave a 90 degree step of 92.48 degrees at tt and code 2 for the bit alone, against 89.91 degrees from the cores bench on the same schematic with its wire loads. signoff puts a parameter set with --at into $SIGNOFF_HEADER, and the command benches included the header before their own ``.param schematic_cores=0``, which won. The model and trim benches now include the header last in every deck. The schematic model run then gives 89.91 degrees, and the values of ``signoff run`` are unchanged, because no parameter is set there.

``make sim`` in a new clone
   The README's first command stopped at once in a clone where nothing had been built: "layout of bit22_core: there is no file build/gds/bit22_core.gds". Since every leaf of signoff/nisku.toml has a layout key, every transistor run of it extracts the GDS, but only ``make test`` and the targets run outside CI depended on ``make layout``; ``make sim`` had only been run after ``make test``. ``make sim``, ``make bits``, ``make bit90-corners`` and ``make bridge`` now depend on ``make layout``.

Band redesign
-------------

These entries were met while the bits were refitted for 9 to 15 GHz. Each bit was simulated alone between 50 ohm ports from 9 to 15 GHz at the four corners, the 45 degree bit on its extracted core (from a copy of the extraction edited to the new unit count until the core was redrawn), the others on their schematics with wire loads.

45 degree bit on its old drawn core
   The first refit kept the drawn core and erred +4.33 degrees at 15 GHz (ss_cold, code 1), and its delayed state returned 19.6, 20.4 and 21.2 dB at ss_hot code 3, ss_cold code 3 and ff_cold code 0. Q1's off capacitance and 17 fF of wiring between in and out steepen the delayed state's phase, which the arm of the formula does not match, and the 2.7 um units stepped 1.9 degrees a code. L1, L2 and the port sections alone gave at best 1.5 degrees of flatness with 17 dB of return loss. The arm capacitor is now five 4 um units (about 285 fF on m, a third above 2 L1/Z0^2), the main capacitor and trim are 23 equal 2 um units (about 1.1 degrees a code), L1 is 266.3 pH, L2 0.617 nH and the port sections 61 pH.

22.5 and 11.25 degree bits at their first values
   The 22.5 degree bit erred +2.05 degrees at ss_hot and returned 22.9 dB in its delayed state, and the 11.25 degree bit returned 21.9 dB in its delayed state at ss_hot, code 3. Both arms were resized with the step's flatness and the return loss together (13 and 3 units on m, L2 of 1.199 and 2.501 nH), with their capacitors in one unit size a core.

Wider bypass switch
   A 140 um Q1 in the 22.5 degree bit lost 1.44 dB in the reference state at ss_hot against 1.42 dB at 100 um. In the RF model each side of an on switch carries junction conductance that grows with width (about 0.6 mS for 100 um), so widening Q1 past about 100 um trades on-resistance for that loss. Q1 stays near its least-loss width.

Two T sections a path for the 180 degree bit
   Ideal two-T paths centred at 11.6 GHz with a Q of 15 err up to 10.3 degrees at the band edges over the three cmim corners, and three-T paths 9.1 degrees. A first two-T cut with its switches erred 10.20 degrees at 15 GHz at ss_hot. The capacitor corner tilts the U-shaped error by about 2.5 degrees on top of its width. Each path now has three T sections, fitted with the switches for a flat step at all three cmim corners (7.53 degrees worst at the nearest code, bit alone).

Reference-state match of the three-T 180 degree bit
   The high-pass path returns only 13.2 to 14.4 dB at 9 GHz, against 24 to 31 dB for the ideal networks, because its outer arms take up about 64 fF of switch capacitance at each port. Weighting the band return loss in the fit did not lift it above 14 dB and cost flatness, and a 25 dB aim at 12 GHz raised the band error to 9.5 to 10 degrees. The bit keeps 23.1 to 25.2 dB at 12 GHz, and its edge match is left as it is.

Loss of the 180 degree bit at ss_hot
   The bit loses 3.37 dB (reference) and 3.45 dB (delayed) at ss_hot, against a budget of 3.3 dB. Two series switches alone lose at least 2.28 dB there at any width, and the Q of 15 ladders add about 0.6 dB. Switches of 90 to 100 um save 0.1 to 0.2 dB but cost 2 to 2.5 degrees of band error, so they stay at 80 um. The one-T bit lost 3.61 and 3.73 dB at the same corner.

Floating nodes in a level
   Wire loads written in the level on the trim plates, which exist only inside the core, made floating nodes, and ngspice spent almost 9 minutes in gmin stepping on one deck. The trim plates' share of the wire load now sits on lm2, where their bottom plates face.

Open budgets
------------

These per-bit budgets and aims are missed by the present design. The specification's rows for the chain are met, as the README shows. The 12 GHz figures come from ``signoff sim signoff/nisku.toml bits`` at the default codes at the four corners, with every core and driver extracted. The band errors come from the model bench of ``signoff run signoff/nisku.toml``, each bit's largest step error from 9 to 15 GHz in the chain after trim with the other bits in the reference state.

.. list-table::
   :header-rows: 1

   * - Bit
     - Budget or aim
     - Figure
   * - 180
     - loss 3.3 dB at worst
     - 3.33 dB in the delayed state at ss_hot (2.34 and 2.60 dB at tt, within its 2.6 dB)
   * - 180
     - step error within 8 degrees over the band after trim
     - 9.13 (tt), 9.64 (ss_hot) and 9.99 degrees (ss_cold) at 15 GHz, 6.09 degrees at ff_cold; the bit alone errs at most 7.42 degrees at its nearest code
   * - 90
     - return loss 23 dB
     - 21.1 dB in the reference state at ss_hot
   * - 45
     - loss difference 0.3 dB
     - 0.60 dB at tt, 0.71 dB at ss_hot
   * - 45
     - step error within 2 degrees over the band after trim
     - 2.81 degrees at 9 GHz at ss_hot and 2.39 degrees at 9.15 GHz at ss_cold (1.96 and 1.46 degrees at tt and ff_cold)
   * - 22.5
     - loss difference 0.3 dB
     - 0.45 dB at tt (loss 0.95 dB, within its 1.1 dB)
   * - 22.5
     - step error within 1.2 degrees over the band after trim
     - 2.15 (tt), 3.17 (ss_hot), 2.05 (ss_cold) and 2.32 degrees (ff_cold), each at 15 GHz
   * - 11.25
     - loss difference 0.2 dB
     - 0.44 dB at tt (loss 0.83 dB, within its 0.9 dB)
   * - 11.25
     - step error within 1.1 degrees over the band after trim
     - 1.36 (tt), 1.37 (ss_hot, at 13.4 GHz), 1.37 (ss_cold) and 2.03 degrees (ff_cold), at 15 GHz unless named

The chain's loss budget of 8.2 dB at tt is met since every core is drawn (7.74 dB, worst state after trim). In each bridged-T bit the reference state loses more than the delayed state, because the bypass current flows through Q1's on-resistance while the delayed T has only inductor and capacitor losses and Q3 in the arm. In the RF model each side of an on switch also carries junction conductance, so a wider Q1 does not help. The 180 degree bit loses two series on-resistances and the loss of its ladders at a Q of 15. The band aims of the bits were met by each bit alone between 50 ohm ports, and the chain adds loading between the bits, mostly at 15 GHz. With every core drawn the 180 degree bit's band error in the chain rose by 0.8 to 1.4 degrees at every corner and the 22.5 degree bit's by 1.0 degree at ss_hot, against the chain with only the 90 and 45 degree cores drawn, although each bit alone on its extraction errs less than its schematic did, and the stretch row for the chain's band rms keeps 0.55 degree to its limit at ss_cold.
