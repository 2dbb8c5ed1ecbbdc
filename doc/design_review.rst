Design review
=============

The plan was reviewed before any circuit existed (R1 to R7), and again after
the first circuit, when the LO path and the core were changed (R8 to R15).
The table keeps each fault that the reviews could show, with the fix taken
into the plan and the test or run that covers it. Runs are named as they
exist in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The gain estimate took the held sample as the IF. Both phases write
       each hold node, so the followers pass the mean of the tracked and held
       waveform. At code 8 (22.6 % duty) that gives -6.2 to -7.6 dB against
       the -6 dB of the function rows.
     - serious
     - Gain budgeted as the period mean against duty and tau_h. The best code
       is the shortest clean pulse, and the function rows run at code 0.
     - ``function`` bench at tt and ss_cold (rows function_tt and function);
       ``make review-r1`` prints the held value, the correlated IF and the
       chain gain at codes 0, 4, 8 and 12 against the plan's table.
   * - R2
     - With both edges of the delay stage starved, a ramp longer than T/4
       never reaches a rail, so the top codes fold back near 25 % and the
       duty_high rows fail.
     - serious
     - Only the pulse-ending edge is starved. The other edge resets the node
       at full strength.
     - ``duty_810`` and ``duty_302`` benches at every corner print T_on for
       all 16 codes, whether it rises with every code, and the starved node
       at each rising input edge (within 50 mV of its rail);
       ``make starving-shift`` moves the starving current by 10 % both ways.
   * - R3
     - The rejection budget left out the stronger conversion at 1.63 GHz,
       the worst of 20 samples and the kit's 2 nm of L mismatch per device,
       so a 20-sample run would fail about 60 % of the time.
     - serious
     - 1.2 ps rms skew and 0.7 % gain mismatch over the LO path. Starving
       devices at 0.3 V overdrive with L of 1 um or more, restoring
       inverters of 2 um2 or more, identical loads.
     - ``make review-r3`` (20 samples of the LO path alone, skew between the
       two phases' pulse ends and both ON times); ``h2_rejection`` bench over
       20 samples at the committed typical code. See R10 and R13.
   * - R4
     - CI on two cores. The plan's 95 minutes left out the faults, the
       analog configuration, the build and the slower extracted netlist.
     - serious
     - Budget of 180 CPU minutes in all. Trim search at most 4 chain runs,
       icp1db at most 5.
     - CPU time of every bench from the CI run, recorded below.
   * - R5
     - The follower's output pole was computed at the full stage 2 current,
       but the 10 kohm load takes 28 to 41 uA of it, so the margin fell to
       57 to 63 degrees.
     - serious
     - Stage 2 near 130 uA, the pole budgeted at 90 uA, the nulling zero on
       the output pole.
     - ``stability`` bench at every corner with the load current flowing,
       and with the input at 0.42 V; ``make review-r5``.
   * - R6
     - The model would take T_on from the 50 % gate crossings and drive its
       hold node from the source voltage, which uses 0.9 dB of the 1 dB
       model budget.
     - minor
     - T_on with the duty bench's definition plus a fitted edge correction,
       and the model's own pin voltage as the gain reference.
     - Not yet built (the model bench).
   * - R7
     - The pin swing at -2 dBm available was written as 0.33 V peak
       differential. It is 0.355 V.
     - minor
     - Corrected.
     - ``icp1db`` bench prints the pin swing at the compression point.
   * - R8
     - Code 0 of range 0 held about 145 ps of plain logic delay at tt,
       because dl0 passed five stages that ck0 did not. It grew 1.47 times
       at ss_cold, so code 0 gave 17.3 % there against at most 15 %.
     - serious
     - The hold-side gates are driven from a replica of the delay line's
       unstarved stages (output ref), so T_on is the starved stage's delay
       alone. dl must still rise at least 15 ps after ref falls on the
       other edge.
     - ``duty_810`` and ``duty_302`` at every corner and in
       ``make crossings``, printing code 0 and code 15 at both definitions
       of T_on and the gap at the core's gates.
   * - R9
     - Range 0's starving current was set by headroom, since the range
       switch sat in series between the extra fingers and the switch node.
       The charge on that node, dumped onto the starved node at each edge,
       scaled with the supply. Code 15 gave 23.6 % at ff_hot against at
       least 25 %.
     - serious
     - The starving devices stay saturated at 1.08 V with the node at its
       trip point. Range switches the extra fingers on their gate side, and
       no charge that scales with the supply reaches the node.
     - ``make starving`` (starving current in both ranges at every corner
       and crossing, node held at its trip point); the duty benches at the
       crossings.
   * - R10
     - The pulse-end skew was 2.93 ps rms against 1.2 ps, from the 2 nm of
       L mismatch on five PMOS at L 0.13 um that carry the pulse-ending
       edge. The 20-sample h2_rejection pass of 30.35 dB rested on the
       seeds.
     - serious
     - Every PMOS that carries an edge of either gate has L of at least
       0.25 um. Skew budget 1.2 ps rms, aim 0.9 ps.
     - ``make review-r3`` (20 samples); ``make l-shift`` (each device's L
       moved by 2 nm, one at a time); h2_rejection over 20 samples.
   * - R11
     - The follower's phase margin was 60.1 degrees at ff, 1.32 V, -40 C,
       bcs, a crossing that no locked corner covers.
     - serious
     - At least 65 degrees at every corner and crossing on the schematic.
     - ``stability`` at every corner and in ``make crossings``.
   * - R12
     - The duty benches took T_on at half the supply, while the stack
       conducts only above vcm + Vt. The difference reached 55 ps at
       ss_cold.
     - moderate
     - The rows keep the half-supply definition. The benches also print
       T_on at the conduction threshold, found in the same run, and the
       design meets the limits on both.
     - ``duty_810`` and ``duty_302`` print low_vt_pct and high_vt_pct.
   * - R13
     - The changed plan had no skew budget for the starved stage, which
       now sets the whole pulse. Separate starving mirrors and first
       restorers gave about 1.05 % of T_on between the lines.
     - serious
     - One shared starving bias for both lines, large starving devices and
       restorers, so the currents match within 0.3 % rms and the trip
       points within 1 mV rms. The L rule covers the hold-side gate's path.
     - ``make review-r3`` prints the starved stage's share beside each
       device's.
   * - R14
     - With the extracted core in every chain bench, the added
       configuration, the crossings, the model and the faults, the CPU
       budget did not close (about 194 CPU minutes against 180).
     - serious
     - The duty benches run the LO path with the core as load, the fault
       aims at the shortest item, and the first extracted run records the
       factor.
     - The bench times below, from the CI run.
   * - R15
     - A drawn stack with alternating gates and uncontacted middles has one
       middle island per finger pair, while the schematic wrote each path
       as two devices sharing one middle net. LVS would fail.
     - serious
     - Each path is written as the eight two-switch units that the layout
       draws, each with its own middle node.
     - LVS of mixer_core in ``signoff run signoff/mixer_core.toml``.

Results of the design runs
--------------------------

All runs are on the schematic with estimated wire loads.

**R1** (``make review-r1``, tt). The chain gain follows the duty as the
review predicted, and code 0 is the best code at every corner. Above code 0
the chain is better than the plan's table, by 0.7 to 1.5 dB, so the 0.5 dB
agreement asked for holds only at code 0. The table takes the duty from the
gate crossings at half the supply, while the stack conducts only above
vcm + Vt, which is the edge correction of R6. The held value stays within
3.4 dB of the pin at every code, so the loss at long pulses comes from the
tracked part, as R1 found.

.. list-table::
   :header-rows: 1

   * - code
     - duty (%)
     - chain gain (dB)
     - held value (dB)
     - plan's table, tau_h near 65 ps (dB)
   * - 0
     - 11.78
     - -1.36
     - -1.19
     - -1.55
   * - 4
     - 15.92
     - -2.29
     - -1.88
     - -2.98
   * - 8
     - 21.09
     - -4.17
     - -2.77
     - -5.62
   * - 12
     - 26.68
     - -7.45
     - -3.37
     - -8.20

**R2** (``duty_810`` and ``duty_302`` in the CI run, every corner). T_on
rises with every code at every corner in both ranges. The starved node is
within 6.6 mV of its reset rail at every rising input edge (worst at
ff_hot), against the 50 mV asked for. With the 810 MHz LO the range misses
both ends at the outer corners (17.3 % at ss_cold, 23.6 % at ff_hot), which
signoff/pending lists. The rerun with the starving mirror moved by 10 % is
not built.

**R3** (``make review-r3``, 20 samples at tt, code 0). The skew between the
two phases' pulse ends, less half a period, has a mean of 0.96 ps and a
standard deviation of 2.93 ps over the 20 samples, against the 1.2 ps rms
budget. The ON times differ between the phases by 2.6 ps rms on 143 ps.
Over the same 20 samples the h2_rejection bench gives 30.35 dB at worst and
36.5 dB at the median, so the row is met with 0.35 dB to spare. The skew
budget is not met yet.

**R4** (``.ci/run`` on a clean clone, 8 cores). The whole CI run took 16.9
minutes and 111.5 CPU minutes, under the 180 CPU minute budget. Each bench's
time below is the span of its one-thread runs, from ``review/run_times.tcl``,
which ``.ci/run`` prints after the sign-off.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes
   * - h2_rejection
     - 20
     - 54.0
   * - gain_2g4
     - 3
     - 13.8
   * - duty_302
     - 3
     - 13.1
   * - gain_915
     - 3
     - 10.6
   * - duty_810
     - 3
     - 7.5
   * - icp1db
     - 1
     - 6.9
   * - function
     - 3
     - 4.3
   * - fault delay_polarity
     - 1
     - 1.5
   * - power
     - 1
     - 0.6
   * - stability, noise
     - 6
     - under 0.1
   * - total
     -
     - 112.2

A chain run of 130 ns takes about 1.5 minutes, as the plan assumed.

**R5** (``stability`` in the CI run, ``make review-r5``). With the 10 kohm
load and its current flowing, the worst phase margin of the runs at vcm and
at 0.42 V is 65.4 degrees at tt, 69.2 at ss_cold and 62.6 at ff_hot. The
10 MHz loss is at most 0.083 dB.
