Nisku 5-bit passive phase shifter
=================================

Nisku is a 5-bit passive phase shifter for the receive channel of a Ku-band phased-array terminal, built on IHP SG13G2. It sets 32 phase states in steps of 11.25 degrees at 12 GHz between 50 ohm ports and draws only leakage from a 1.08 to 1.32 V supply. Five switched networks are cascaded, each selected by sg13_lv_nmos switches in the kit's RF mode and driven by its own pair of CMOS inverters from a static control pin. Every bit carries a 2-bit trim of its main capacitor on static pins, so that one code set a die corrects the step errors that process, supply and temperature leave at 12 GHz.

Figures are at 12 GHz unless a band is named. Each figure names the run that made it and whether it comes from the extracted layout, the schematic or the Tcl model. In every transistor run the five cores and the drivers are simulated from their Magic extraction (wire capacitance). Lines and inductors are lumped models with a Q of 15 at 12 GHz and lie outside the drawn cores.

Block diagram
-------------

::

             phase22   phase11   phase90   phase180   phase45
                |         |         |          |         |
     rfin --> bit22 --> bit11 --> bit90 --> bit180 --> bit45 --> rfout
                |         |         |          |         |
           trim22_1:0              ...              trim45_1:0

.. list-table::
   :header-rows: 1

   * - Bit
     - Network
     - Main (trimmed) capacitor
   * - 11.25, 22.5, 45
     - bridged T: a series switch bypasses a T of two inductors, whose shunt arm is switched to a capacitor in the delayed state
     - the arm capacitor C2, across the arm switch
   * - 90
     - two SPDTs select a shunt parallel resonator (a shorted stub with a capacitor) or a quarter-wave line
     - the resonator capacitor
   * - 180
     - two SPDTs select a high-pass or a low-pass ladder of three T sections, centred near 11.6 GHz
     - the middle low-pass shunt capacitor

The order of the bits was chosen with the model over all 120 orders, for the least rms phase error from 9 to 15 GHz at the typical, slow and fast capacitor corners, with the 90 degree step kept at least 3 degrees inside its band limits. The pins and the state number do not depend on the order.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - rfin, rfout
     - inout
     - 0 V DC
     - 50 ohm RF ports. Both are held at ground at DC by the shunt networks, so they must be AC-coupled.
   * - phase180, phase90, phase45, phase22, phase11
     - input
     - CMOS, 0 or vdd
     - static phase control. High selects the bit's delayed state.
   * - trim180_1, trim180_0 ... trim11_1, trim11_0
     - input
     - CMOS, 0 or vdd
     - static 2-bit trim code of each bit, _1 the more significant
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - drivers and trim gate drive
   * - vss
     - supply
     - 0 V
     - ground, switch bodies and substrate

The state number is s = 16 phase180 + 8 phase90 + 4 phase45 + 2 phase22 + phase11, and the nominal relative phase of state s is a delay of 11.25 s degrees against state 0.

.. list-table:: Default trim codes (spice/default_codes.spice), and the mean step change a code of each core alone on its extraction (``signoff run signoff/cores.toml``)
   :header-rows: 1

   * - Bit
     - 180
     - 90
     - 45
     - 22.5
     - 11.25
   * - Default code
     - 2
     - 2
     - 1
     - 1
     - 1
   * - Step change a code at tt (deg)
     - 1.34
     - -1.01
     - 0.97
     - 0.85
     - 1.06

A higher code adds capacitance. It lengthens the step of every bit except the 90 degree bit, whose trim sits on the resonator and shortens it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - Source and load impedance
     -
     - 50
     -
     - ohm
   * - Frequency
     - 9
     - 12
     - 15
     - GHz
   * - RF input power, reference state, for 1 dB compression
     -
     - 10.5
     -
     - dBm

The corners of the sign-off runs are tt (1.2 V, 27 C, typical passives), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C), both on the slow (wcs) passives, and ff_cold (1.32 V, -40 C) on the fast (bcs) passives. ``make crossings`` ran the trim and bit90 benches once at five crossings of process, passives, supply and temperature outside these four: ff, bcs, 1.08 V, 85 C; ss, bcs, 1.08 V, 85 C and -40 C; ff, wcs, 1.32 V, -40 C; ff, wcs, 1.08 V, 85 C. Every row that these benches measure holds there (doc/design_review.rst, Crossings). The band stretch row is not run at the crossings, and is missed with slow transistors at 1.32 V.

Trim
----

Each bit's main capacitor has two switched cap_cmim units of weight 1 and 2. The trim procedure needs a 12 GHz measurement of the whole shifter: S21 of the 32 states at the default codes, and for each bit the S21 of state 0 and of the state with only that bit set, at each of its four codes with the other bits at their defaults. From these it predicts the error of every state for each of the 1024 code sets and keeps the set with the least worst-state error, breaking ties by the rms error and then by the lower code sum. One code set serves all 32 states of a die.

The procedure is in the nisku Tcl package (tcl/nisku/trim.tcl)::

    lappend auto_path tcl
    package require nisku
    # phases: S21 phases in degrees of states 0 to 31 at the default codes
    set default_errors [nisku::figures::state_errors $phases]
    # pairs: for bit 45, {reference delayed} S21 phases at codes 0 to 3
    dict set steps 45 [nisku::trim::code_errors 45 $pairs]
    # ... the same for bits 180, 90, 22 and 11
    set pick [nisku::trim::pick_codes $default_errors $steps {180 2 90 2 45 1 22 1 11 1}]
    dict get $pick codes

The trim bench (benches/trim_bench.tcl) runs this procedure on the transistors at every corner, and the model bench runs it on the model's 12 GHz prediction (``nisku::model::trim``). Both pick the same codes at every corner.

.. list-table:: Codes picked by the trim bench, ``signoff run signoff/nisku.toml``
   :header-rows: 1

   * - Corner
     - 180
     - 90
     - 45
     - 22.5
     - 11.25
   * - tt
     - 2
     - 2
     - 1
     - 1
     - 1
   * - ss_hot
     - 1
     - 1
     - 1
     - 3
     - 2
   * - ss_cold
     - 1
     - 1
     - 0
     - 1
     - 2
   * - ff_cold
     - 2
     - 3
     - 0
     - 1
     - 1

Performance at 12 GHz
---------------------

The minimum and maximum are taken over the four corners of the sign-off run (``signoff run signoff/nisku.toml``, called by ``make test``), and the typical figure is that of tt. A source of "extracted" means the chain on transistors with every core and driver extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 14 19

   * - Figure
     - Min
     - Typ
     - Max
     - Specification
     - Source
   * - 90 degree step after trim (deg)
     - 89.50
     - 89.71
     - 90.34
     - 85 to 95
     - extracted
   * - 90 degree step from 9 to 15 GHz, default codes, least (deg)
     - 86.51
     - 87.04
     - 87.17
     - at least 80
     - extracted
   * - 90 degree step from 9 to 15 GHz, default codes, greatest (deg)
     - 94.17
     - 95.24
     - 95.24
     - at most 100
     - extracted
   * - rms phase error over 32 states after trim (deg)
     - 0.38
     - 0.38
     - 0.55
     - at most 7
     - extracted
   * - worst state phase error after trim (deg)
     - 0.78
     - 0.78
     - 1.27
     - at most 11.25
     - extracted
   * - worst state phase error at default codes (deg)
     -
     - 0.78
     -
     - at most 11.25
     - extracted
   * - insertion loss, worst state after trim (dB)
     - 6.81
     - 7.74
     - 9.27
     - at most 18
     - extracted
   * - rms amplitude error over 32 states after trim (dB)
     - 0.43
     - 0.47
     - 0.49
     - at most 1.5
     - extracted
   * - input return loss, worst state after trim (dB)
     - 18.5
     - 20.1
     - 20.1
     - at least 10
     - extracted
   * - output return loss, worst state after trim (dB)
     - 16.9
     - 22.2
     - 22.2
     - at least 10
     - extracted
   * - static supply current (uA)
     -
     - 0.025
     -
     - at most 10
     - extracted
   * - input P1dB, reference state, stretch (dBm)
     -
     - 10.52
     -
     - at least 0
     - extracted
   * - model against transistors, worst bit step difference (deg)
     - 0.00
     - 0.00
     - 0.00
     - at most 2
     - model and extracted
   * - rms phase error from 9 to 15 GHz after trim (deg, stretch)
     - 6.39
     - 8.90
     - 9.45
     - at most 10
     - model

Under mismatch at tt (10 fixed-seed samples of the trim bench), the rms phase error after trim lies between 0.38 and 0.41 degree. The 90 degree step before trim has a sigma of 0.027 degree over 30 samples. The stretch row for the rms phase error over the band is met at the four corners of the sign-off run, and is missed with slow transistors at 1.32 V (see Over the band). The input P1dB comes from a transient power sweep in the reference state at tt, each level up to the first one past 1 dB compression read once its last two 1 ns windows agree within 0.01 dB. The row runs on the extracted cores. ``make p1db-states`` records it at tt for other states and on the schematic cores.

.. list-table:: Input P1dB at tt, ``make p1db-states``
   :header-rows: 1

   * - State
     - Cores
     - Input P1dB (dBm)
   * - 0 (reference)
     - extracted
     - 10.52
   * - 22 (largest off-switch swing, 0.334 V peak at 0 dBm, a finger of the arm switch Q2 of the 22.5 degree bit)
     - extracted
     - 10.35
   * - 31
     - extracted
     - 10.84
   * - 0 (reference)
     - schematic with wire loads
     - 11.84

Over the band
-------------

``make sweep`` simulates the whole chain on transistors in all 32 states from 9 to 15 GHz in 50 MHz steps at each corner, at the codes that the trim bench picks at 12 GHz, and runs the model bench at the same corners. It is too long for CI. The tables give the worst of each figure over the band and over the terminal's receive band, 10.7 to 12.75 GHz. The model picks the same codes as the trim bench at every corner and gives the same band figures to the printed digit.

.. list-table:: Worst over 9 to 15 GHz, extracted cores, ``make sweep``
   :header-rows: 1

   * - Corner
     - rms phase error (deg)
     - worst state error (deg)
     - insertion loss (dB)
     - rms amplitude error (dB)
     - input return loss (dB)
     - output return loss (dB)
     - model rms phase error (deg)
   * - tt
     - 8.90
     - 13.01
     - 10.84
     - 1.31
     - 8.53
     - 6.77
     - 8.90
   * - ss_hot
     - 9.30
     - 13.73
     - 12.96
     - 1.50
     - 10.54
     - 7.16
     - 9.30
   * - ss_cold
     - 9.45
     - 14.02
     - 11.60
     - 1.39
     - 9.10
     - 7.06
     - 9.45
   * - ff_cold
     - 6.39
     - 9.47
     - 9.73
     - 1.20
     - 7.88
     - 6.89
     - 6.39

.. list-table:: Worst over 10.7 to 12.75 GHz, extracted cores, ``make sweep``
   :header-rows: 1

   * - Corner
     - rms phase error (deg)
     - worst state error (deg)
     - insertion loss (dB)
     - rms amplitude error (dB)
     - input return loss (dB)
     - output return loss (dB)
   * - tt
     - 0.74
     - 1.52
     - 8.61
     - 0.73
     - 14.25
     - 13.87
   * - ss_hot
     - 1.35
     - 2.61
     - 10.21
     - 0.78
     - 14.47
     - 14.83
   * - ss_cold
     - 1.06
     - 2.51
     - 9.11
     - 0.75
     - 14.41
     - 14.29
   * - ff_cold
     - 0.90
     - 1.82
     - 7.72
     - 0.69
     - 12.77
     - 12.03

The phase error is least near 12 GHz, where the trim acts, and grows toward both band edges. Every worst rms phase error falls at 15 GHz, and the stretch goal of 10 degrees rms over the band is met at the four corners of the sign-off run, and is missed with slow transistors at 1.32 V. Most of the band error is the 180 degree bit's, whose step errs 9.1, 9.6, 10.0 and 6.1 degrees at 15 GHz in the chain after trim at tt, ss_hot, ss_cold and ff_cold (model bench), followed by the 90 degree bit (4.3 to 5.4 degrees). Over the receive band the rms error stays within 1.35 degrees and every state within 2.61 degrees.

.. list-table:: Largest step error of each bit from 9 to 15 GHz in the chain after trim (deg), model bench in ``signoff run``
   :header-rows: 1

   * - Corner
     - 180
     - 90
     - 45
     - 22.5
     - 11.25
   * - tt
     - 9.13
     - 5.24
     - 1.96
     - 2.15
     - 1.36
   * - ss_hot
     - 9.64
     - 5.13
     - -2.81
     - 3.17
     - -1.37
   * - ss_cold
     - 9.99
     - 5.42
     - -2.39
     - 2.05
     - 1.37
   * - ff_cold
     - 6.09
     - 4.25
     - 1.46
     - 2.32
     - 2.03

The specification holds return loss and amplitude error at 12 GHz. Over the band the return loss falls below 10 dB toward both edges, down to 6.8 dB at the output at tt, because the reference state of the 90 degree bit is a shunt susceptance whose lead keeps its step flat. The rms amplitude error reaches 1.50 dB at ss_hot. Over the receive band the return loss stays at 12.0 dB or more and the rms amplitude error within 0.78 dB. A system that uses the band edges must allow for both.

Model
-----

The model of the whole shifter is part of the nisku Tcl package (tcl/nisku/model.tcl). It holds the complex two-port S-parameters (S11, S21, S12, S22) of every bit in both states at each of its four codes, from 9 to 15 GHz in 50 MHz steps. The model bench fills these tables by simulating each bit alone between 50 ohm ports by ngspice .sp at the corner of the run, and the chain is the product of the bits' transfer matrices in the order that spice/nisku.spice instantiates them, so the reflections between bits are carried. The bench also simulates the whole chain on transistors in its 32 states at 12 GHz at the default codes and compares every bit's step in the two.

At small signal each bit is a linear two-port, and the bits meet only at their RF ports, because their supply and control pins carry DC. The cascade of the tables therefore reproduces the chain. The largest difference of any bit's step at 12 GHz is 0.0000 degree (printed to four decimals) at every corner in ``signoff run``, against the specification's 2 degrees, and over the band the model and ``make sweep`` agree to the printed digit. The model leaves out what a small-signal table cannot hold: compression, and the mismatch between dies (the tables belong to one die).

.. list-table:: Model bench figures, ``signoff run signoff/nisku.toml``
   :header-rows: 1

   * - Corner
     - Agreement (deg)
     - rms phase error over the band after trim (deg)
     - at default codes (deg)
     - In-phase return-loss bound, input and output (dB)
   * - tt
     - 0.0000
     - 8.90
     - 8.90
     - 16.8, 18.7
   * - ss_hot
     - 0.0000
     - 9.30
     - 8.89
     - 16.4, 17.1
   * - ss_cold
     - 0.0000
     - 9.45
     - 10.32
     - 16.6, 16.6
   * - ff_cold
     - 0.0000
     - 6.39
     - 7.35
     - 15.4, 16.8

The return-loss bound adds every bit's reflection in phase, each seen through the bits ahead of it, at the default codes. It stays above the specification's 10 dB at every corner, and the chain's own return loss lies above it.

A system model can use the tables directly::

    set model [nisku::model::empty_table]
    # one file a bit, state and code, as written by the model bench (bit45_1_2.txt is bit 45, delayed, code 2)
    set model [nisku::model::add_file $model 45 1 2 bit45_1_2.txt]
    # ... every bit, state and code
    nisku::model::check $model
    set rows [nisku::model::chain_rows $model 15e9 {180 2 90 2 45 0 22 1 11 1}]
    set codes [dict get [nisku::model::trim $model {180 2 90 2 45 1 22 1 11 1}] codes]
    nisku::model::band_rms $model $codes

Curves
------

``make plots`` draws these from the runs of ``make test`` and ``make sweep``, with one schematic run of the model bench at tt (the generators are scripts/plot_data.tcl and plots/). Every transistor curve has every core extracted unless it says otherwise.

.. figure:: phases.png

   Relative phase of the 32 states against state 0 from 9 to 15 GHz at tt, at the trim bench's codes (``make sweep``, extracted cores).

.. figure:: losses.png

   Insertion loss and input and output return loss of the worst state against frequency, at each corner's trim codes (``make sweep``, extracted cores).

.. figure:: bit90_ideal.png

   The 90 degree bit alone between 50 ohm ports at tt and its default code, against the ideal phase difference of the same resonator and a quarter-wave line from the line equations, and against the same circuit built from the lumped ladders with ideal switches (model bench, run by ``make sweep`` on the extracted core and by ``make plots`` on the schematic). The lumped ladders depart from the line equations by up to 1.89 degrees, the schematic bit by up to 0.70 degree and the extracted bit by up to 2.12 degrees. The bit and its curve did not change in the band redesign.

.. figure:: bit_errors.png

   Step error of each bit in the chain after trim from 9 to 15 GHz at tt, the other bits in the reference state (``make sweep``, extracted cores).

.. figure:: mismatch.png

   Phase error of each state after trim at tt, for the 10 fixed-seed mismatch samples of the trim bench (``make test``, extracted cores). Each sample has its own code set.

Layout
------

Every core and the driver are drawn in Magic by one short script each (layout/bit180_core.tcl, layout/bit90_core.tcl, layout/bit45_core.tcl, layout/bit22_core.tcl, layout/bit11_core.tcl, layout/driver.tcl) on the kit's device generators. In each core the main, arm and trim capacitors are equal cap_cmim units of one size in one array, and every unit is its own device. The 180 degree core draws its high-pass and low-pass capacitors from one 7.25 um unit in a 10 by 7 array, mirrored about its centre column, with the five low-pass units on the centre row and the same share of both kinds on the array's edge, so that a gradient or an edge bias moves both paths alike. Its three trim units keep 4 um, because a 7.25 um unit would step about 5.7 degrees a code, and sit in places of the same grid. The 45 degree core's arm capacitor is five 4 um units in a column beside its array. ``signoff run signoff/cores.toml`` finds no DRC error (KLayout with the kit's deck, antenna rules not run) and an LVS match (Netgen) on all six cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - bit180_core
     - 10041
   * - bit90_core
     - 1434.2
   * - bit45_core
     - 1845
   * - bit22_core
     - 1271.6
   * - bit11_core
     - 846.97
   * - driver
     - 37.2

.. figure:: bit180_core.png

   180 degree core.

.. figure:: bit90_core.png

   90 degree core.

.. figure:: bit45_core.png

   45 degree core.

.. figure:: bit22_core.png

   22.5 degree core.

.. figure:: bit11_core.png

   11.25 degree core.

.. figure:: driver.png

   Driver of one bit, two inverters.

The inductors and lines of every bit are not drawn. They are lumped models with a Q of 15, and the level of each bit joins them to the extracted core.

Touchstone files
----------------

``make touchstone`` writes one two-port Touchstone file a state and corner, build/touchstone/nisku_CORNER_sNN.s2p (NN the state number), from the runs of ``make sweep``. Each file holds 121 frequencies from 9 to 15 GHz in Hz, in RI format on 50 ohm, with the corner's trim codes and the source of the data in its comment lines. The files come from the extracted cores and are not committed.
