Datasheet: x3 sub-sampling mixer, SG13G2
=========================================

The mixer samples the RF pins with a short pulse once per LO half period and
converts the third LO harmonic to a low IF. Each of its four paths is eight
parallel units of two series sg13_lv_nmos switches (5 um, L 0.13 um) on one
diffusion with an uncontacted middle island. The hold-side switch is driven
from the LO through a replica of the delay line's fixed stages (ref) and the
RF-side switch from the delay line's inverted, delayed copy (dl). A path
conducts from ref rising until dl falls, so the pulse lasts as long as the
starved stage's delay and the fixed logic delay cancels. Both phases write
each 1 pF hold capacitor through crossed paths, so at f_RF = 3 f_LO + f_IF
the two phases add and at 2 f_LO they cancel. The IF is taken from two
unity-gain followers.

The switch-and-hold core with its final LO drivers is drawn
(doc/mixer_core_layout.png, 4100 um2) and every chain figure below comes from
the core's extraction (capacitance only) with the other blocks as schematics
with estimated wire loads. Unless a row says otherwise, the figures come
from the ``signoff run signoff/mixer.toml`` that ``.ci/run`` made on a clean
clone. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C,
worst-case passives) and ff_hot (ff, 1.32 V, 85 C, best-case passives).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - rf_p, rf_n
     - input
     - RF, 100 ohm differential termination, biased at vcm inside
   * - lo_p, lo_n
     - input
     - complementary rail-to-rail LO square wave at f_RF / 3
   * - trim0 to trim3
     - input
     - static duty trim code, trim3 is the MSB
   * - range
     - input
     - static, 0 for the 810 MHz LO and 1 for the 302 MHz LO
   * - iref
     - input
     - 10 uA reference current into the cell
   * - out_p, out_n
     - output
     - IF at vcm, each side drives 1 pF and 10 kohm to vss
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - reference current into iref
     - 10 uA
   * - LO
     - rail-to-rail, complementary, 810 MHz (range 0) or 302 MHz (range 1)
   * - RF source
     - 100 ohm differential, AC coupled
   * - IF load, each side
     - 1 pF and 10 kohm to vss

Results against the specification
---------------------------------

Gains are the IF fundamental of out_p minus out_n over the RF fundamental of
rf_p minus rf_n, correlated over one whole IF period after 30 ns, with
-20 dBm available from the 100 ohm source. "Extracted" means the drawn
core's extraction in the chain, "schematic" a block that is not drawn.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - corner
     - margin
     - source and bench
   * - function_tt, chain gain at code 0, 2.44 GHz
     - at least -6 dB
     - -1.58 dB
     - tt
     - 4.42 dB
     - extracted, function
   * - function, the same at every corner
     - at least -6 dB
     - -2.54 dB
     - ss_cold
     - 3.46 dB
     - extracted, function
   * - gain_2g4, gain at the best code, 2.44 GHz
     - at least -6 dB
     - -2.23 dB (code 1)
     - ss_cold
     - 3.77 dB
     - extracted, gain_2g4
   * - gain_915, gain at the best code, 915 MHz
     - at least -6 dB
     - -1.62 dB (code 0)
     - ss_cold
     - 4.38 dB
     - extracted, gain_915
   * - duty_810_low, shortest ON time, 810 MHz LO
     - at most 15 %
     - 12.82 %
     - ff_hot
     - 2.18 points
     - extracted core as load, duty_810
   * - duty_810_high, longest ON time, 810 MHz LO
     - at least 25 %
     - 31.92 %
     - ff_hot
     - 6.92 points
     - extracted core as load, duty_810
   * - duty_302_low, shortest ON time, 302 MHz LO
     - at most 15 %
     - 12.22 %
     - ss_cold
     - 2.78 points
     - extracted core as load, duty_302
   * - duty_302_high, longest ON time, 302 MHz LO
     - at least 25 %
     - 29.50 %
     - ff_hot
     - 4.50 points
     - extracted core as load, duty_302
   * - icp1db, input 1 dB compression, 2.44 GHz
     - at least -2 dBm
     - +3.51 dBm
     - tt
     - 5.51 dB
     - extracted, icp1db
   * - h2_rejection, 1.63 GHz below 2.44 GHz, worst of 20
     - at least 30 dB
     - 31.58 dB (median 38.28 dB)
     - tt
     - 1.58 dB
     - extracted, h2_rejection
   * - power, total with the 810 MHz LO
     - at most 6 mW
     - 5.69 mW
     - tt
     - 0.31 mW
     - extracted, power
   * - follower_phase_margin
     - at least 60 deg
     - 71.8 deg
     - ff_hot
     - 11.8 deg
     - schematic, stability
   * - core_gain_2g4, core alone, 2.44 GHz to the hold nodes
     - at least -6 dB
     - -2.12 dB
     - ss_cold
     - 3.88 dB
     - extracted, core_gain (signoff/mixer_core.toml)
   * - model_810, model_302
     - at most 1 dB
     - not built
     -
     -
     - listed in signoff/pending
   * - nf_ssb (stretch), SSB noise figure estimate
     - at most 18 dB
     - 21.9 dB
     - ss_cold
     - missed by 3.9 dB (18.5 dB at tt)
     - extracted core, noise (an estimate)

The rows of the project's own hold the duty at the conduction threshold, the
gap between the gates on the other LO edge, the starved node's reset, a
rising trim map, the duty at the crossings that bound it and the follower at
fast and cold. They are all met in the same run. The smallest gap in that
run is 194 ps (ss_cold), and 29.3 ps over the crossings (ss, 1.32 V, 85 C),
against at least 15 ps.

Per corner
----------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - bench
   * - gain at code 0, 2.44 GHz to 10 MHz (dB)
     - -1.58
     - -2.54
     - -1.84
     - function
   * - gain at the best code, 915 MHz to 9 MHz (dB)
     - -1.18
     - -1.62
     - -0.98
     - gain_915
   * - ON time at code 0 and 15, 810 MHz, half supply (ps)
     - 143 / 453
     - 112 / 521
     - 158 / 394
     - duty_810
   * - the same at vcm + Vt of the switch (ps)
     - 130 / 439
     - 67 / 477
     - 161 / 396
     - duty_810
   * - ON time at code 0 and 15, 302 MHz, half supply (ps)
     - 391 / 1149
     - 405 / 1439
     - 387 / 977
     - duty_302
   * - follower phase margin (deg)
     - 76.1
     - 81.4
     - 71.8
     - stability
   * - follower unity-gain frequency (MHz)
     - 62.8
     - 68.9
     - 59.6
     - stability
   * - follower loss at 10 MHz (dB)
     - 0.09
     - 0.08
     - 0.08
     - stability
   * - SSB noise figure, estimate (dB)
     - 18.5
     - 21.9
     - 17.8
     - noise

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the bench holds the phase-0 stacks ON, integrates the hold-node noise from
.noise, folds it into the band below 810 MHz (half the hold nodes' 1.62 GHz
sampling rate) and divides it by the source's own noise at the RF frequency
at the same nodes.

Trim
----

The switch ON time runs from the hold-side gate rising to the RF-side gate
falling, both at half the supply, averaged over LO periods 3 to 10 (benches
duty_810 and duty_302). The benches also give it between the crossings of
vcm + Vt of the switch, found in the same run, where the stack conducts.
With the fixed logic delay cancelled by the replica, the ON time follows
C V_trip / I of the starved stage, so the shortest code 0 comes at ss_cold
and the longest at ff_hot.

.. list-table:: Best trim code (benches gain_2g4 and gain_915, extracted core)
   :header-rows: 1

   * - range
     - tt
     - ss_cold
     - ff_hot
   * - 0 (810 MHz LO)
     - 0
     - 1
     - 0
   * - 1 (302 MHz LO)
     - 0
     - 0
     - 0

.. figure:: ton.png

   ON time at half the supply against trim code at the three corners, with
   the extracted core as load, from the duty benches of the CI run. Drawn by
   ``tclsh doc/plots.tcl``.

At ss_cold the top codes of range 0 come close to the half period, and the
step from code 14 to 15 shrinks to 2.9 ps, but the ON time still rises
with every code. At ss_cold code 0 of range 0 is only 67 ps above the
switch's threshold, so code 1 converts 0.31 dB better there. The typical code in
``benches/typical.inc``, used by icp1db, h2_rejection and power, is 0.

Crossings
---------

The crossings of supply and temperature that no locked corner reaches, and
two corners of the project's own with the MOS against the passives, were run
once with each block's shortest bench (``make crossings``, extracted core).

.. list-table::
   :header-rows: 1

   * - crossing
     - follower margin (deg)
     - loss at 10 MHz (dB)
     - chain gain, code 0 (dB)
     - duty_810 low / high (%)
     - duty_302 low / high (%)
     - gap, 810 / 302 MHz (ps)
   * - ss, 1.08 V, 85 C, wcs
     - 79.2
     - 0.141
     - -3.32
     - 6.73 / 41.09
     - 12.50 / 40.49
     - 263.4 / 368.6
   * - ff, 1.32 V, -40 C, bcs
     - 72.5
     - 0.048
     - -1.45
     - 11.96 / 31.88
     - 10.98 / 29.39
     - 190.1 / 186.5
   * - ff, 1.08 V, 85 C, bcs
     - 72.0
     - 0.074
     - -1.42
     - 10.25 / 28.93
     - 11.01 / 28.21
     - 331.5 / 307.8
   * - ss, 1.32 V, -40 C, wcs
     - 80.8
     - 0.084
     - -1.85
     - 12.91 / 43.50
     - 12.63 / 41.87
     - 87.4 / 208.3
   * - ss, 1.32 V, 85 C, wcs
     - 78.8
     - 0.135
     - -2.00
     - 13.09 / 43.92
     - 12.95 / 40.59
     - 29.3 / 250.5
   * - ss_bcs (1.32 V, 85 C)
     - 71.8
     - 0.069
     - -1.81
     - 12.92 / 37.20
     - 12.75 / 34.88
     - 225.9 / 270.6
   * - ff_wcs (1.08 V, -40 C)
     - 80.8
     - 0.089
     - -1.63
     - 10.04 / 35.72
     - 10.81 / 34.38
     - 254.2 / 258.3

All figures are from the final circuit with the extracted core, from
``make crossings`` (``signoff sim`` of stability, duty_810, duty_302 and
function at each crossing with both its supply and temperature given). No
crossing missed a limit. Code 0 is shortest at ss, 1.08 V, 85 C, where it is
only 3.5 % of the 810 MHz period above the switch's threshold, and the chain
at code 0 gives its lowest gain there, -3.32 dB. That leaves 2.68 dB to the
limit, so it is not kept as a row of its own. The narrowest gap from the
hold-side gate falling to the RF-side gate rising is 29.3 ps at ss, 1.32 V,
85 C, against 15 ps. The low end keeps the plan's 1.5 points at every
crossing (13.09 % at worst) and so does the high end (28.21 %).

Layout
------

.. figure:: mixer_core_layout.png

   mixer_core as drawn by layout/mixer_core.tcl, rendered by
   doc/layout_png.py from build/layout/mixer_core.gds.

The core is 4100 um2 and carries 164 fF of extracted wiring capacitance
(``signoff run signoff/mixer_core.toml``). Each RF pin has one diffusion
strip in which the phase-0 and phase-180 units alternate, with a dummy gate
at each end. The two RF-side gate nets are matched to each other within
0.3 % (gb0 and gb180 near 20 fF of wiring), and so are the two hold-side
gate nets (near 25 fF). The hold capacitors are mirrored about the centre.

Not yet covered
---------------

The real-number model and its agreement with the transistors are not built.
Only mixer_core is drawn. The open items, with the plan's targets that are
still missed (pulse-end skew, the first restorers' matching, the 3.5 mW power
budget and the CPU time of CI), are listed in ``signoff/pending``.
