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
from the clean-clone CI run at commit 5c4f8a8, in which mixer_core ended
SIGNOFF PASS and mixer SIGNOFF OPEN, with only listed rows missing. The
corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case
passives) and ff_hot (ff, 1.32 V, 85 C, best-case passives).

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
   * - settling after power-up
     - vcm charges the RF DC blocks and 2 pF through 28 kohm, a time
       constant near 1.2 us with 20 pF blocks (28 kohm times 42 pF), and the
       figures hold once it has settled

Results against the specification
---------------------------------

Gains are the IF fundamental of out_p minus out_n over the RF fundamental of
rf_p minus rf_n, correlated over one whole IF period after 30 ns, with
-20 dBm available from the 100 ohm source. "Extracted" means the drawn
core's extraction in the chain, "schematic" a block that is not drawn.
"Final" runs are ``signoff sim`` of the row's bench, or the make target
named, on the committed circuit. "CI 5c4f8a8" is the clean-clone ``.ci/run``
at commit 5c4f8a8, whose circuit is the committed one.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - corner
     - run and source
     - status
   * - function_tt, chain gain at code 0, 2.44 GHz
     - at least -6 dB
     - -1.31 dB
     - tt
     - CI 5c4f8a8, extracted; ``make trim-search`` (final) the same codes
     - met
   * - function, the same at every corner
     - at least -6 dB
     - -4.13 dB
     - ss_cold
     - CI 5c4f8a8, extracted; ``make trim-search`` (final) the same codes
     - met
   * - gain_2g4, gain at the best code, 2.44 GHz
     - at least -6 dB
     - -2.26 dB (code 2)
     - ss_cold
     - CI 5c4f8a8, extracted; ``make trim-search`` (final) the same codes
     - met
   * - gain_915, gain at the best code, 915 MHz
     - at least -6 dB
     - -1.89 dB (code 0)
     - ss_cold
     - CI 5c4f8a8, extracted; ``make trim-search`` (final) the same codes
     - met
   * - duty_810_low, shortest ON time, 810 MHz LO
     - at most 15 %
     - 12.95 %
     - ff_hot
     - CI 5c4f8a8, extracted core as load
     - met
   * - duty_810_high, longest ON time, 810 MHz LO
     - at least 25 %
     - 31.73 %
     - ff_hot
     - CI 5c4f8a8, extracted core as load
     - met
   * - duty_302_low, shortest ON time, 302 MHz LO
     - at most 15 %
     - 13.83 %
     - ss_cold
     - CI 5c4f8a8, extracted core as load
     - met
   * - duty_302_high, longest ON time, 302 MHz LO
     - at least 25 %
     - 28.70 %
     - ff_hot
     - CI 5c4f8a8, extracted core as load
     - met
   * - icp1db, input 1 dB compression, 2.44 GHz
     - at least -2 dBm
     - at least +1.97 dBm (linear between the -2 and +4 dBm runs, a lower
       bound)
     - tt
     - CI 5c4f8a8, extracted
     - met
   * - h2_rejection, 1.63 GHz below 2.44 GHz, worst of 20, settled
     - at least 30 dB
     - 33.45 dB (median 40.95 dB; 31.55 dB with ``--seed 2``)
     - tt
     - CI 5c4f8a8 (``--seed 2`` final), extracted
     - met
   * - power, total at code 0, 810 MHz LO
     - at most 6 mW
     - 5.96 mW
     - tt
     - CI 5c4f8a8, extracted
     - met
   * - follower_phase_margin
     - at least 60 deg
     - 71.8 deg
     - ff_hot
     - CI 5c4f8a8, schematic
     - met
   * - core_gain_2g4, core alone, 2.44 GHz to the hold nodes
     - at least -6 dB
     - -2.41 dB
     - ss_cold
     - CI 5c4f8a8, extracted with resistance
     - met
   * - model_810, model against transistors at the best code, 810 MHz LO
     - at most 1 dB
     - 1.20 dB
     - ss_cold
     - CI 5c4f8a8, model against extracted
     - missed, listed
   * - model_302, the same, 302 MHz LO
     - at most 1 dB
     - 0.28 dB
     - ss_cold
     - CI 5c4f8a8, model against extracted
     - met
   * - nf_ssb (stretch), SSB noise figure estimate
     - at most 18 dB
     - 21.9 dB
     - ss_cold
     - CI 5c4f8a8, extracted core (an estimate)
     - missed by 3.9 dB (17.8 dB at ff_hot)

The rows of the project's own hold the duty at the conduction threshold, the
gap between the gates on the other LO edge, the starved node's reset
(46.63 mV at worst, ff_hot), a rising trim map, the duty at the crossings
that bound it, the follower at fast and cold, the skew drift of the
rejection bench (0.013 ps at most), the core's rejection with no mismatch
(64.0 dB at worst, extracted with resistance) and the model at its second
code, at +4 dBm and in compression, all in CI 5c4f8a8. Those that miss
(power at code 15, 6.24 mW, the model's second code at ss_cold, 3.64 dB,
and its compression, 0.62 dB) are listed in signoff/pending with their
attempts.

Per corner
----------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - run
   * - gain at code 0, 2.44 GHz to 10 MHz (dB)
     - -1.31
     - -4.13
     - -1.51
     - function, CI 5c4f8a8
   * - gain at the best code, 2.44 GHz (dB)
     - -1.31 (0)
     - -2.26 (2)
     - -1.51 (0)
     - gain_2g4, CI 5c4f8a8, codes of ``make trim-search`` (final)
   * - gain at the best code, 915 MHz to 9 MHz (dB)
     - -1.28 (0)
     - -1.89 (0)
     - -1.07 (0)
     - gain_915, CI 5c4f8a8, codes of ``make trim-search`` (final)
   * - ON time at code 0 and 15, 810 MHz, half supply (ps)
     - 144 / 448
     - 108 / 534
     - 160 / 392
     - duty_810, CI 5c4f8a8
   * - the same at the conduction threshold, code 0 (ps)
     - 130
     - 62
     - 163
     - duty_810, CI 5c4f8a8
   * - ON time at code 0 and 15, 302 MHz, half supply (ps)
     - 419 / 1119
     - 458 / 1404
     - 409 / 950
     - duty_302, CI 5c4f8a8
   * - follower phase margin (deg)
     - 76.1
     - 81.4
     - 71.8
     - stability, CI 5c4f8a8
   * - follower unity-gain frequency (MHz)
     - 62.8
     - 68.9
     - 59.6
     - stability, CI 5c4f8a8
   * - follower loss at 10 MHz (dB)
     - 0.09
     - 0.08
     - 0.08
     - stability, CI 5c4f8a8
   * - core alone: gain (dB) and rejection with no mismatch (dB)
     - -1.45 / 64.0
     - -2.41 / 69.0
     - -1.51 / 64.1
     - core_gain, CI 5c4f8a8, extracted with resistance
   * - SSB noise figure, estimate (dB)
     - 18.5
     - 21.9
     - 17.8
     - noise, CI 5c4f8a8

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the bench holds the phase-0 stacks ON, integrates the hold-node noise from
.noise, folds it into the band below 810 MHz (half the hold nodes' 1.62 GHz
sampling rate) and divides it by the source's own noise at the RF frequency
at the same nodes.

The rejection bench reads 1.63 GHz from 30 to 130 ns and then 2.44 GHz from
140 to 240 ns in one transient, after the LO path has settled. Settled, the
worst of the 20 committed samples is 33.45 dB (sample 18) and the median
40.95 dB (``signoff sim signoff/mixer.toml h2_rejection --corner tt``,
final, extracted core), with the skew at the stack gates drifting by
0.013 ps at most over the window. On a second seed set (the same with
``--seed 2``) the worst is 31.55 dB (sample 20006) and the median 38.80 dB,
with a drift of at most 0.014 ps. The pulse-end skew between the phases is
1.33 ps rms over 20 samples (``make review-r3``, tt, extracted core,
committed circuit; 1.47 ps on the circuit of CI 943be07), and the h2 bench's
own skew at the stack gates has a
standard deviation of 1.37 ps over the committed samples and 1.79 ps over
the second set, against the plan's 1.2 ps. The row is met on both sets, but
its margin rests in part on the samples drawn:
before the LO path was written as two-finger instances the skew was
2.05 ps rms and the settled worst 28.52 dB on the committed seeds, 31.25 dB
with ``--seed 2``, and a seed set that the project does not use gave
28.6 dB on the landed circuit.

Trim
----

The switch ON time runs from the hold-side gate rising to the RF-side gate
falling, both at half the supply (benches duty_810 and duty_302). Each bench
runs every code in one transient with the RF port at rest: code 0 holds for
25 LO periods at 810 MHz (10 at 302 MHz), about 30 ns, while the starving
bias settles,
the code then counts up every four periods at 810 MHz and every three at
302 MHz, and each code's figure is the mean of its last two pulses. The benches also give the ON time between the
crossings of the switch's conduction threshold, found at the vcm that the run
leaves, where the stack conducts. With the fixed logic delay cancelled by the
replica, the ON time follows C V_trip / I of the starved stage, so the
shortest code 0 comes at ss_cold and the longest at ff_hot.

The best trim code of each corner and range is kept in
benches/best_codes.dat, which gain_2g4 and gain_915 read. ``make
trim-search`` writes it from a neighbour search at each corner (at most four
chain runs, climbing from code 0 in steps of two, then the better
neighbour). The search below ran on the final circuit and gave the same
codes as benches/best_codes.dat held before, so the file is unchanged.

.. list-table:: Neighbour search, chain gain in dB at each code run (``make trim-search``, final, extracted core)
   :header-rows: 1

   * - range and corner
     - code 0
     - code 1
     - code 2
     - code 3
     - code 4
     - best code
   * - 810 MHz LO, tt
     - -1.31
     - -1.54
     - -1.87
     -
     -
     - 0
   * - 810 MHz LO, ss_cold
     - -4.13
     -
     - -2.26
     - -2.40
     - -2.86
     - 2
   * - 810 MHz LO, ff_hot
     - -1.51
     - -1.78
     - -2.09
     -
     -
     - 0
   * - 302 MHz LO, tt
     - -1.28
     - -1.50
     - -1.83
     -
     -
     - 0
   * - 302 MHz LO, ss_cold
     - -1.89
     - -2.41
     - -2.99
     -
     -
     - 0
   * - 302 MHz LO, ff_hot
     - -1.07
     - -1.28
     - -1.54
     -
     -
     - 0

At ss_cold code 1 of the 810 MHz range was not run, because the search
climbs in steps of two and then tries the neighbour on the higher side (code
3). The model's own best code is given beside these in the model section.

.. figure:: ton.png

   ON time at half the supply against trim code at the three corners, with
   the extracted core as load, from the duty benches of the CI run at commit
   b91e94e, before this round's faster starving bias (which moves code 0 by
   under 3 ps). Drawn by ``tclsh doc/plots.tcl``.

At ss_cold code 0 of range 0 conducts for only 62 ps above the switch's
threshold (duty_810, CI 5c4f8a8), so codes 2 and 3 convert 1.87 and
1.73 dB better there (``make trim-search``, final). The typical
code in ``benches/typical.inc``, used by icp1db and h2_rejection, is 0. The
power bench runs code 0 and code 15.

The best code moves with supply and temperature, so it must be set for the
conditions of use. At ss, 1.08 V, 85 C codes 0 to 4 form no pulse, and
code 0, the best code at tt, gives -52.35 dB there (``make crossings``,
final, extracted core).

Real-number model
-----------------

model/ssmix.sv is a real-number SystemVerilog model of the mixer for Icarus
(``iverilog -g2012``), pin for pin with the IP. Its RF inputs are the source's
EMF per side, behind 50 ohm and the 20 pF DC block, and it forms the pin
voltage through the source and the 50 ohm termination itself, with the
current that the stacks draw. At each LO edge it plays back both stack
gates' waveforms for the code and range, as the model's duty run recorded
them with the extracted core as load. Each hold node follows
dv/dt = g(v_gate_rf, v_gate_hold, v_pin, v) (v_pin - v) / C_H, where g is the
unit stack's DC conductance over a grid of both gate voltages and both
channel voltages, times the eight units of a path. Between pulses the node
holds. Each output is the hold node through the follower's DC transfer and
one pole. Nothing in it is fitted at the code and plan on which it is judged.

The parameter table for each corner (model/params/CORNER.params) is written
by the block runs of benches/model.tcl (``make model-params CORNER=...``):

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
   * - gate waveforms of every code in both ranges
     - the model's duty run, LO path with the extracted core as load, the
       best code held 40 ns from start-up and the second code 25 ns
   * - stack conductance against both gates and both channel voltages
     - DC sweeps of one unit stack at the corner
   * - hold capacitance
     - AC run of the extracted core at hold_p with every gate low
   * - follower DC transfer and pole
     - DC sweep and AC run of one follower with its IF load
   * - vcm
     - the end of the 810 MHz duty run

The model bench runs the model at codes 0 to 7 in both ranges and prints its
own best code, and runs the transistor chain at the best code of
benches/best_codes.dat and at a second code (code 0, or code 1 where 0 is
best). At tt it also runs the chain at +4 dBm available. The locked rows
model_810 and model_302 hold the best code, and rows of the project's own
hold the second code, the gain at +4 dBm and the gain drop from -20 to
+4 dBm (within 0.5 dB). tests/model_tb.sv instantiates the model by its pins
at codes 0 and 8 with the tt table and checks the gain against the table's
own prediction within 0.2 dB; an unknown logic input fails it.

The model lies above the transistors at every corner. At ss_cold the
810 MHz range misses: the core takes some 45 fC a period from each hold node
that is not conduction, and the model leaves it out. Three attempts are in
doc/design_notes.rst; a pumped-charge term met ss_cold but missed at tt and
was not kept. model_810, model_810_second and model_compression are listed in
signoff/pending.

.. list-table:: Model against transistors (model bench in CI 5c4f8a8, -20 dBm, extracted core)
   :header-rows: 1

   * - corner
     - LO
     - code
     - model (dB)
     - transistors (dB)
     - error (dB)
   * - tt
     - 810 MHz
     - 0 (best), 1
     - -1.04, -1.37
     - -1.31, -1.54
     - 0.27, 0.18
   * - tt
     - 302 MHz
     - 0 (best), 1
     - -1.21, -1.50
     - -1.28, -1.50
     - 0.07, 0.00
   * - ss_cold
     - 810 MHz
     - 2 (best), 0
     - -1.06, -0.49
     - -2.26, -4.13
     - 1.20, 3.64 (both missed)
   * - ss_cold
     - 302 MHz
     - 0 (best), 1
     - -1.61, -2.15
     - -1.89, -2.41
     - 0.28, 0.26
   * - ff_hot
     - 810 MHz
     - 0 (best), 1
     - -1.49, -1.78
     - -1.51, -1.78
     - 0.02, 0.00
   * - ff_hot
     - 302 MHz
     - 0 (best), 1
     - -1.13, -1.36
     - -1.07, -1.28
     - 0.05, 0.08

At tt the model's gain at +4 dBm lies 0.90 dB from the chain's (row
model_810_large, met), and its drop from -20 to +4 dBm is 0.82 dB against
1.44 dB on transistors (row model_compression, 0.62 dB, missed). The model
puts code 0 first in both ranges at every corner; the trim search puts
code 2 first at ss_cold, 810 MHz.

The planted fault tests/faults/core_port_order.patch swaps dl0 and dl180 on
the core instance in the top cell. The model's block runs wire the blocks
themselves, so only the chain's figure moves: gain_error_810_large_db went
from 0.78 to 6.50 dB on a patched copy at tt (model as of its first
attempt, ``signoff sim signoff/mixer.toml model --corner tt``).

Records from the model
----------------------

The model's long sweeps (compression, IF response, gain against code) are
``make model-sweeps CORNER=...``, with the committed table of the corner.
They were not rerun on the final model of this round, so no plot of them is
given here, and the earlier plots, drawn from a model without pins, were
removed. The last sweep at tt, with the model of the first attempt, gave a
1 dB compression point of +4.63 dBm available (code 0, 810 MHz), against
at least +1.97 dBm on transistors (icp1db, CI 5c4f8a8, the lower bound of
the results table), with a gain that first rose by 0.8 dB from the
follower transfer that the second attempt replaced. Until the sweeps are
rerun, the transistor figures of this datasheet are the record of
compression.

Crossings
---------

The crossings of supply and temperature that no locked corner reaches, and
two corners of the project's own with the MOS against the passives, were run
once with each block's shortest bench on the committed circuit (``make
crossings``, extracted core: ``signoff sim`` of stability, duty_810, duty_302
and function at each crossing with both its supply and temperature given).

.. list-table::
   :header-rows: 1

   * - crossing
     - follower margin (deg)
     - loss at 10 MHz (dB)
     - chain gain, code 0 (dB)
     - duty_810 low / high (%)
     - duty_302 low / high (%)
     - gap, 810 / 302 MHz (ps)
     - reset, 810 / 302 MHz (mV)
   * - ss, 1.08 V, 85 C, wcs
     - 79.2
     - 0.141
     - -52.35
     - no pulse at codes 0 to 4 / 39.84
     - 13.54 / 39.58
     - none / 400.7
     - not read / 24.37
   * - ff, 1.32 V, -40 C, bcs
     - 72.5
     - 0.048
     - -1.19
     - 12.03 / 31.40
     - 11.98 / 28.56
     - 199.1 / 188.8
     - 39.69 / 19.38
   * - ff, 1.08 V, 85 C, bcs
     - 72.0
     - 0.074
     - -1.23
     - 9.65 / 28.28
     - 11.65 / 27.57
     - 340.2 / 312.7
     - 51.33 / 23.07
   * - ss, 1.32 V, -40 C, wcs
     - 80.8
     - 0.084
     - -1.56
     - 13.56 / 44.77
     - 14.12 / 40.65
     - 164.8 / 218.3
     - 37.87 / 18.98
   * - ss, 1.32 V, 85 C, wcs
     - 78.8
     - 0.135
     - -1.66
     - 13.55 / 43.33
     - 13.92 / 39.48
     - 206.4 / 266.4
     - 47.72 / 23.26
   * - ss_bcs (1.32 V, 85 C)
     - 71.8
     - 0.069
     - -1.47
     - 13.25 / 37.17
     - 13.67 / 34.07
     - 270.0 / 276.4
     - 43.64 / 20.21
   * - ff_wcs (1.08 V, -40 C)
     - 80.8
     - 0.089
     - -1.59
     - 9.91 / 35.04
     - 11.73 / 33.37
     - 287.0 / 263.7
     - 48.55 / 22.91

At ss, 1.08 V, 85 C trim codes 0 to 4 of the 810 MHz range form no sampling
pulse: the hold-side gate of the stack never rises, so the duty bench cannot
read its map there and the chain gives -52.35 dB at code 0. Codes 5 to 15
span 8.7 to 39.8 % of the period, read from the same duty run with the
bench's half-supply definition, so the duty can still be trimmed into 15
to 25 % (codes 6 to 8 give 16.1 to 23.4 %). The chain gives -3.14 dB at
code 7 and -4.33 dB at code 8 there (the crossing's function deck run with
the code changed, extracted core), so the gain after trim still meets
-6 dB; the search of ``make trim-search`` was not run at this crossing. The LO buffer keeps ck0 high for 709 of the
1235 ps there (656 ps with the LO buffer before its first NMOS became
3 x 4 um at 0.26 um), and the first restorer then has too little of the
reset to recover: its output reaches 0.71 V, not the supply, before the
next ramp pulls it down. A larger PMOS in the LO buffer's first stage
brings the pulses back, but a longer reset draws more of the starving
current, and power at code 0 rose from 5.96 to 6.01 to 6.05 mW at tt
against the 6 mW row. At ff, 1.08 V, 85 C the starved node's reset reaches
51.33 mV against the 50 mV of the row duty_810_reset. Both are listed in
signoff/pending, with the attempts in doc/design_notes.rst. Everywhere
else the duty rows are met: the shortest ON time is 14.12 % (302 MHz, ss,
1.32 V, -40 C), 0.88 points inside 15 % against the plan's 1.5 (listed as
duty_crossing_margin), the longest at least 27.57 % (302 MHz, ff, 1.08 V,
85 C), and the narrowest gap from the hold-side gate falling to the RF-side
gate rising 164.8 ps (810 MHz, ss, 1.32 V, -40 C), against 15 ps.

Layout
------

.. figure:: mixer_core_layout.png

   mixer_core as drawn by layout/mixer_core.tcl, rendered by
   doc/layout_png.py from build/layout/mixer_core.gds.

The core is 4303 um2 and carries 173.1 fF of extracted wiring capacitance
and 963 wire resistors (``signoff run signoff/mixer_core.toml --only
drc,lvs``, extracted with resistance). Each RF pin has one diffusion strip in
which the phase-0 and phase-180 units alternate finger by finger. The
diffusion runs on past each end under a vss-tied dummy gate at the normal
gate spacing, so the end units see the same surroundings as the rest. vdd and
vss are 2 um M1 rails under 2 um M3 straps, with both pins on the axis of the
mirror, so each phase-0 driver and its phase-180 mirror see the same
resistance to the pin within 3 mohm (2.5 to 4.3 ohm to vdd and 7.0 to 8.8 ohm
to vss, to each device's source). The hold capacitors' bottom plates are
joined on M5 and tied to vss at one point under the vss pin. The two RF-side
gate nets are matched within 0.07 fF and the two hold-side gate nets within
0.2 fF (23.9 and 23.7 fF).

Not yet covered
---------------

Only mixer_core is drawn. The start-up search for the best trim code is later
work, so the trim code is a static pin. The model at ss_cold (810 MHz) and
in compression, power at code 15 and the code-0 gain at ss, 1.08 V, 85 C
are not met, and the plan's targets for the pulse-end skew, the first
restorers' matching, the duty map's 1.5 points at the crossings (302 MHz),
the 3.5 mW power budget, the CPU time of CI and the review's 2 % for the
starving current are missed.
Each is listed in ``signoff/pending`` with its figure and reason.
