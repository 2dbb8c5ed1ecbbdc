Datasheet: x3 sub-sampling mixer, SG13G2
=========================================

The mixer samples the RF pins with a short pulse once per LO half period and
converts the third LO harmonic to a low IF. Each of its four paths is a stack
of two sg13_lv_nmos switches (W 40 um, L 0.13 um). The hold-side switch is
driven by the LO and the RF-side switch by the delay line's inverted,
delayed copy, so a path conducts from the LO's rising edge until the delayed
copy falls. Both phases write each 1 pF hold capacitor through crossed
paths, so at f_RF = 3 f_LO + f_IF the two phases add and at 2 f_LO they
cancel. The IF is taken from two unity-gain followers.

Every figure below is from the schematic with estimated wire loads, from the
``signoff run signoff/mixer.toml`` that ``.ci/run`` made on a clean clone. The corners are tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C, worst-case passives) and ff_hot (ff, 1.32 V,
85 C, best-case passives).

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

Performance
-----------

Gains are the IF fundamental of out_p minus out_n over the RF fundamental of
rf_p minus rf_n, correlated over one whole IF period after 30 ns, with
-20 dBm available from the source.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - bench
   * - gain at code 0, 2.44 GHz to 10 MHz (dB)
     - -1.36
     - -2.92
     - -0.82
     - function
   * - gain at the best code, 915 MHz to 9 MHz (dB)
     - -0.57
     - -1.31
     - -0.37
     - gain_915
   * - follower phase margin (deg)
     - 65.4
     - 69.2
     - 62.6
     - stability
   * - follower unity-gain frequency (MHz)
     - 52.1
     - 56.3
     - 50.0
     - stability
   * - follower loss at 10 MHz (dB)
     - 0.08
     - 0.08
     - 0.07
     - stability
   * - SSB noise figure, estimate (dB)
     - 18.5
     - 21.9
     - 17.9
     - noise

At tt with the 810 MHz LO and code 0, the supply takes 2.82 mW (bench
power), the input 1 dB compression point is +3.4 dBm available (bench
icp1db, 654 mV peak differential at the pins), and the second-harmonic
rejection is 30.3 dB in the worst of 20 mismatch samples (bench
h2_rejection, median 36.5 dB).

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the bench holds the phase-0 stacks ON, integrates the hold-node noise from
.noise, folds it into the band below 810 MHz (half the hold nodes' 1.62 GHz
sampling rate) and divides it by the source's own noise at the RF frequency
at the same nodes.

Trim
----

The switch ON time runs from the hold-side gate rising to the RF-side gate
falling, both at half the supply, averaged over LO periods 3 to 10 (benches
duty_810 and duty_302). The typical trim code, used by icp1db,
h2_rejection and power, is committed in ``benches/typical.inc``.

.. list-table:: Best trim code (benches gain_2g4 and gain_915)
   :header-rows: 1

   * - range
     - tt
     - ss_cold
     - ff_hot
   * - 0 (810 MHz LO)
     - 0
     - 0
     - 0
   * - 1 (302 MHz LO)
     - 0
     - 0
     - 0

.. figure:: ton.png

   ON time against trim code at the three corners, schematic, from the duty
   benches of the same run. Drawn by ``tclsh doc/plots.tcl``.

.. list-table:: ON time in ps against trim code
   :header-rows: 1

   * - code
     - 810 MHz tt
     - ss_cold
     - ff_hot
     - 302 MHz tt
     - ss_cold
     - ff_hot
   * - 0
     - 145
     - 213
     - 108
     - 270
     - 358
     - 238
   * - 1
     - 157
     - 234
     - 115
     - 320
     - 419
     - 283
   * - 2
     - 169
     - 256
     - 123
     - 370
     - 480
     - 328
   * - 3
     - 182
     - 278
     - 132
     - 420
     - 540
     - 373
   * - 4
     - 196
     - 302
     - 141
     - 470
     - 601
     - 419
   * - 5
     - 210
     - 324
     - 152
     - 521
     - 661
     - 465
   * - 6
     - 225
     - 347
     - 163
     - 572
     - 721
     - 511
   * - 7
     - 240
     - 371
     - 174
     - 622
     - 781
     - 557
   * - 8
     - 259
     - 398
     - 189
     - 681
     - 849
     - 611
   * - 9
     - 275
     - 421
     - 202
     - 732
     - 909
     - 658
   * - 10
     - 292
     - 444
     - 216
     - 782
     - 968
     - 704
   * - 11
     - 309
     - 468
     - 230
     - 833
     - 1026
     - 751
   * - 12
     - 326
     - 491
     - 245
     - 884
     - 1085
     - 797
   * - 13
     - 344
     - 514
     - 260
     - 934
     - 1143
     - 844
   * - 14
     - 362
     - 537
     - 276
     - 985
     - 1201
     - 890
   * - 15
     - 379
     - 560
     - 291
     - 1035
     - 1259
     - 936

With the 810 MHz LO the range misses the specification at the outer corners:
code 0 is 17.3 % of the period at ss_cold (at most 15 % needed) and code 15
is 23.6 % at ff_hot (at least 25 % needed). The 302 MHz range meets both
ends at every corner.

Not yet covered
---------------

The core is not drawn, so no figure here is from an extracted layout. The
real-number model and its agreement with the transistors are not built. The
open items are listed in ``signoff/pending``.
