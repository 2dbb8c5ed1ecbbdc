Design review
=============

The plan was reviewed before any circuit existed (R1 to R7), again after
the first circuit, when the LO path and the core were changed (R8 to R15),
and a third time after the drawn core, the model and the benches had landed
(R16 to R32).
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
     - ``model`` bench at every corner (rows model_810 and model_302). Met:
       within 0.10 dB at 810 MHz and 0.08 dB at 302 MHz.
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
       of T_on and the gap at the core's gates. Met: code 0 at most
       12.84 % and code 15 at least 27.66 % at the locked corners, gap at
       least 228 ps there and 159.7 ps over the crossings.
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
       crossings. Met: the current moves by at most 0.59 % over 100 mV at
       the trip point.
   * - R10
     - The pulse-end skew was 2.93 ps rms against 1.2 ps, from the 2 nm of
       L mismatch on five PMOS at L 0.13 um that carry the pulse-ending
       edge. The 20-sample h2_rejection pass of 30.35 dB rested on the
       seeds.
     - serious
     - Every PMOS that carries an edge of either gate has L of at least
       0.25 um. Skew budget 1.2 ps rms, aim 0.9 ps.
     - ``make review-r3`` (20 samples); ``make skew-shares`` (each device's
       L and threshold moved by one sigma, one at a time; it was ``make
       l-shift``, L alone); h2_rejection over 20 samples. Skew
       missed at 1.33 ps rms on the final circuit (listed); the settled
       h2_rejection met at 33.45 dB worst on the committed seeds and
       31.55 dB with ``--seed 2``.
   * - R11
     - The follower's phase margin was 60.1 degrees at ff, 1.32 V, -40 C,
       bcs, a crossing that no locked corner covers.
     - serious
     - At least 65 degrees at every corner and crossing on the schematic.
     - ``stability`` at every corner and in ``make crossings``. Met: at
       least 71.8 degrees.
   * - R12
     - The duty benches took T_on at half the supply, while the stack
       conducts only above vcm + Vt. The difference reached 55 ps at
       ss_cold.
     - moderate
     - The rows keep the half-supply definition. The benches also print
       T_on at the conduction threshold, found in the same run, and the
       design meets the limits on both.
     - ``duty_810`` and ``duty_302`` print low_vt_pct and high_vt_pct,
       held by rows of the project's own. Met: 5.6 to 12.9 % at code 0,
       at least 27.7 % at code 15.
   * - R13
     - The changed plan had no skew budget for the starved stage, which
       now sets the whole pulse. Separate starving mirrors and first
       restorers gave about 1.05 % of T_on between the lines.
     - serious
     - One shared starving bias for both lines, large starving devices and
       restorers, so the currents match within 0.3 % rms and the trip
       points within 1 mV rms. The L rule covers the hold-side gate's path.
     - ``make review-r3`` prints the starved stage's share; ``make
       skew-shares`` each device's; ``make restorer-trip``. Missed on the
       final circuit: 0.99 ps rms for the starved stage and 1.28 mV rms
       between the restorers (both listed).
   * - R14
     - With the extracted core in every chain bench, the added
       configuration, the crossings, the model and the faults, the CPU
       budget did not close (about 194 CPU minutes against 180).
     - serious
     - The duty benches run the LO path with the core as load, the fault
       aims at the shortest item, and the first extracted run records the
       factor.
     - The bench times below, from the CI run. Missed: 380 CPU minutes (listed).
   * - R15
     - A drawn stack with alternating gates and uncontacted middles has one
       middle island per finger pair, while the schematic wrote each path
       as two devices sharing one middle net. LVS would fail.
     - serious
     - Each path is written as the eight two-switch units that the layout
       draws, each with its own middle node.
     - LVS of mixer_core in ``signoff run signoff/mixer_core.toml``. Met.
   * - R16
     - h2_rejection read from 30 ns while the shared starving bias and the
       trim leakers settle with time constants near 11 and 15 ns, and the
       phase-to-phase skew moved by 1.44 ps at LO periods 20 to 30 with no
       mismatch. Nothing in the bench showed that its window was settled.
     - moderate
     - Every chain bench reads after the LO path has settled, judged on the
       skew between the phases (R27).
     - ``make settle`` prints code 0's ON time and the pulse-end skew for
       every LO period from start-up at tt and ss_cold; ``h2_rejection``
       worst and median on the committed seeds and with ``--seed 2``.
   * - R17
     - The clean-clone CI took about 380 CPU minutes, and 110 minutes on
       8 cores on a slower host, within 10 minutes of CI's limit. h2_rejection,
       the trim searches, the model bench and its fault made most of it.
     - serious
     - The budget is kept in chain-run units, one 130 ns chain run at tt
       timed in the same CI run.
     - ``.ci/run`` prints the unit, each bench's units and the total
       (review/run_times.tcl); R4's table below.
   * - R18
     - The model rows held by construction: an edge correction was bisected
       to the core run at the code and plan that the rows then judged.
     - serious
     - No parameter is fitted at the code and plan that the model is judged
       on. The rows are judged at the best code and at a second code, and
       the model prints its own best code.
     - ``model`` bench at every corner in both ranges, with the rows of
       the project's own at the second code.
   * - R19
     - The model's 1 dB compression point was near +9.4 dBm against
       +3.19 dBm on transistors, so its compression curve was not usable.
     - serious
     - The follower's output range and the stack's conduction against its
       gate and channel voltages go into the model.
     - A row of the project's own at tt: the model's gain drop at +4 dBm
       within 0.5 dB of a chain run at the same level.
   * - R20
     - The model had no pins and no committed parameter set, so it could
       not be instantiated.
     - moderate
     - The model takes the IP's pins and reads a committed parameter table
       for its corner, written by its block runs.
     - The SystemVerilog testbench in ``make test`` instantiates it by its
       pins at two codes.
   * - R21
     - vdd and vss were single 0.30 um M1 rails fed from one end, so the
       phase-0 drivers saw up to 13 ohm and their phase-180 mirrors 1 to
       6 ohm, about 0.4 to 0.9 ps of systematic skew.
     - serious
     - Wide rails strapped on a second metal, fed on the axis of the mirror
       so that each phase-0 device and its mirror see the same resistance.
     - The core bench of signoff/mixer_core.toml, extracted with resistance,
       prints the rejection with no mismatch, held at 55 dB by a row of the
       project's own.
   * - R22
     - The two hold capacitors' bottom plates met only through vss wiring,
       about 27 ohm plate to plate.
     - serious
     - The plates are joined on M5 and tied to vss at one point.
     - ``core_gain`` with resistance (signoff/mixer_core.toml).
   * - R23
     - The schematic wrote each driver as one instance with fingers, while
       the extraction gives each finger its own instance, so the two views
       drew different L mismatch.
     - serious
     - The schematic writes each driver finger as its own instance.
     - ``make review-r3`` on the schematic and on the extracted core (skew
       rms over 20 samples), and one extracted run at pre_layout = 1.
   * - R24
     - Both end units of each strip were phase 0, with the dummy poly on
       field oxide.
     - moderate
     - The diffusion runs on past each strip end with a vss-tied dummy gate
       at the normal spacing, in the schematic too.
     - LVS and DRC of mixer_core.
   * - R25
     - Row figures came from untested code, and a fall missing mid-run read
       as a period plus the ON time, which passed the duty_high rows.
     - moderate
     - The code moved to tcl/ with tests. An ON time longer than half the
       LO period, or a missing edge between two starts, is an error.
     - The tcltest suite in ``make test``.
   * - R26
     - Power rises with the trim code, and code 15 drew 6.10 mW at tt.
     - moderate
     - The power bench prints code 0 under the locked row and code 15 under
       a row of the project's own.
     - ``power`` at tt (power_code15 is listed in signoff/pending).
   * - R27
     - The settling rule watched code 0's ON time on a run with no
       mismatch, while the rejection sees only the skew between the phases.
     - moderate
     - The h2 bench prints each sample's skew over the first and the last
       20 ns that it reads, held to 0.1 ps by a row of the project's own.
     - ``h2_rejection`` with the row h2_skew_drift, 20 samples.
   * - R28
     - Two tones in one transient cannot be told apart at the row's
       frequencies.
     - serious
     - The frequencies are kept, and the two tones follow each other in one
       transient.
     - ``h2_rejection``.
   * - R29
     - The 60-unit budget did not close at the plan's own counts.
     - serious
     - Gain rows read the datasheet's best code, the neighbour search is
       ``make trim-search``, and the budget is 90 units and 14 units of wall
       time on 8 cores.
     - ``.ci/run`` prints the units; R4's table below.
   * - R30
     - The model's planned inputs could not reach 1 dB at a second code.
     - serious
     - The model plays back the duty runs' gate waveforms, takes the stack's
       conductance over a grid of gate and channel voltages, and the
       follower's range from a 10 MHz run.
     - ``model`` bench; the second-code rows; the compression row.
   * - R31
     - A no-mismatch rejection row on a capacitance-only extraction could
       not see the rails and plates.
     - serious
     - signoff/mixer_core.toml extracts the core with resistance, and its
       row holds 55 dB (0.3 ps of systematic skew).
     - The no-mismatch rejection row in signoff/mixer_core.toml.
   * - R32
     - The rejection's pass rests on the committed seeds. Another seed set
       gave a settled worst of 28.6 dB against 30 dB.
     - serious
     - The next change of the LO path takes the skew to the plan's 1.2 ps
       rms. Until then the datasheet and signoff/pending say that the pass
       rests on the seeds, and no change may raise the skew.
     - ``h2_rejection`` with ``--seed 2``, recorded at every change of the
       LO path or the core; ``make skew-shares``. The skew is 1.33 ps rms
       on the final circuit (``make review-r3``, listed).

Results of the design runs
--------------------------

The figures of the second round come from the ``.ci/run`` on a clean clone
(extracted core in every chain bench, the other blocks as schematics) unless
a paragraph names another run.

**R1** (``make review-r1``, tt, first circuit, schematic). This run was not repeated on the second circuit. The chain gain follows the duty as the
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

**R2** (``duty_810`` and ``duty_302`` in the CI run, every corner;
``make starving-shift``, tt). T_on rises with every code at every corner in
both ranges and at both definitions, and the starved node is within
40.96 mV of its reset rail at every edge that starts a ramp, against 50 mV.
With the starving current moved by 10 %, code 15 moved from 452.8 ps to
497.1 ps (+9.8 %) and to 413.5 ps (-8.7 %), on the line with twelve range-0
fingers and the 47 fF trim unit, and T_on still rose with every code. Only
the pulse-ending edge is starved, so T_on follows C V_trip / I by design and
moves with the current, and no fold-back is left. Three attempts at the
review's 2 % are in the design notes. The only one that met it at tt fed the
ramp mostly through a resistor and formed no code-15 pulse at ss_cold. The
miss is listed in signoff/pending.

The first settled runs of the duty benches also showed that code 15 of range
0 formed no pulse at ss_cold once the starving bias had settled, because its
ramp did not reach the trip point within the half period. The smaller trim
unit brought it to 41.15 % there.

**R3, R10 and R13** (``make review-r3``, 20 samples at tt, code 0, extracted
core, run before the range-0 fingers and the trim unit changed and not run
since). The skew between the two phases' pulse ends, less half a period, is
1.98 ps rms with a mean of -0.24 ps, against the 1.2 ps budget. The starved
stage alone gives 1.08 ps rms against its 0.5 ps. The first circuit had
2.93 ps. The run now measures from period 60, because the trim leakers
settle with a time constant near 15 ns (see the design notes).
``make l-shift`` (since replaced by ``make skew-shares``, which moves the
threshold too) moved each device's L by 2 nm on the schematic core, one
at a time. On the final circuit the largest shifts of the phase-0 pulse end
are 0.67 ps (the core's xp_b0_1), 0.63 ps (xp_restore2), 0.43 ps (the LO
buffer's xp_p2), 0.39 ps (xp_restore3), 0.35 ps (the core's xp_b0_2) and
0.33 ps (xn_restore1). Their root sum of squares over every device is
1.25 ps for one phase, so L mismatch alone would give 1.77 ps between the
phases, about what the 20-sample run shows with all mismatch in. Before the
delay line's last change the h2_rejection bench gave 31.58 dB at worst and
38.28 dB at the median over the same 20 samples on the extracted core, and
29.19 dB and 37.71 dB on the schematic core. With two more range-0 fingers
and the 43 fF trim unit the CI run gives 30.98 dB at worst (sample 9) and
37.89 dB at the median on the extracted core, against 30.35 dB at worst on
the first circuit. The row keeps 0.98 dB, and its pass still depends on the
samples drawn. The skew budget and the
first restorers' 1 mV are still missed. ``make restorer-trip`` gives 1.57 mV
rms between the two lines' first restorers over 20 samples at tt, and three
attempts at less are in the design notes. Both are listed in
signoff/pending.

**R8 and R12** (``duty_810`` and ``duty_302`` in the CI run, rows of the
project's own at the bounding crossings, and ``make crossings``). Each code is
now read after the starving bias has settled (see the design notes). With
the replica the map is 9.45 to 12.84 % at code 0 and 30.70 to 41.15 % at
code 15 with the 810 MHz LO over the locked corners, and 11.80 to 12.49 % and
27.66 to 40.22 % with the 302 MHz LO. At the conduction threshold code 0 is
5.6 to 12.9 % and code 15 at least 27.7 %. The gap from the hold-side gate
falling to the RF-side gate rising is at least 228 ps at half the supply over
the locked corners, and 159.7 ps over the crossings. The crossings are in the
table below. Code 0 is at most 13.41 % (810 MHz, ss, 1.32 V, 85 C) and code
15 at least 26.48 % (302 MHz, ff, 1.08 V, 85 C), so the low end keeps the
plan's 1.5 points and the high end has 1.48.

**R9** (``make starving``, node held at its trip point). The starving current
in range 0 and range 1 is 820 and 373 uA at tt, 707 and 321 at ss_cold, 921
and 418 at ff_hot, 712 and 324 at ss, 1.08 V, 85 C, 939 and 427 at ff,
1.32 V, -40 C, 811 and 369 at ff, 1.08 V, 85 C, 838 and 381 at ss, 1.32 V,
-40 C, and 833 and 379 at ss, 1.32 V, 85 C. It falls by at most 0.59 % over
100 mV around the trip point, so the starving devices stay saturated at
1.08 V.

**R5 and R11** (``stability`` in the CI run and in ``make crossings``). The
worst phase margin of the runs at vcm and at 0.42 V is 76.1 degrees at tt,
81.4 at ss_cold and 71.8 at ff_hot, and 71.8 (ss_bcs) at worst over the
crossings, against 65 on the schematic. The 10 MHz loss is at most
0.141 dB.

**R6** (``model`` in the CI run, every corner). The model takes its window
from the duty deck at the conduction threshold, with the stack's conduction
over the window from the unit switch's DC current against gate voltage, and
forms its own pin voltage through the source and termination. Its edge
correction is fitted on a core run at the same ON time and frequency plan.
The model came within 0.05 and 0.06 dB of the transistor chain at tt (810
and 302 MHz), 0.02 and 0.08 dB at ss_cold and 0.10 and 0.07 dB at ff_hot.
At ss_cold the 810 MHz comparison is at code 2, the trim search's best code
there, and the others at code 0. The two offsets that the review named are
both in: the window starts and ends at the conduction threshold, and the gain
is taken against the model's own loaded pin voltage. The edge correction
came out at 3 to 74 ps, largest where the gates have least overdrive.

**R15** (``signoff run signoff/mixer_core.toml`` in the CI run). LVS matches
82 devices and 10 ports, with each path written as eight two-switch units.
DRC is clean, and core_gain_2g4 is -2.12 dB at worst (ss_cold) on the
extracted core alone.

Third round
~~~~~~~~~~~

Each paragraph names its run. "Final" means ``signoff sim`` of the bench on
the committed circuit. The last clean-clone ``.ci/run`` (commit 5bfaafe)
also had the LO path's multi-finger devices written one instance a finger,
which was reverted (see the design notes).

**R16, R27 and R28** (``make settle``, 810 MHz, code 0, no mismatch,
extracted core before its repair). The starving bias's diode now takes 189 uA in five fingers
(76 uA in two before), and the trim leakers are 7 um long at the same gate
area, so vbs settles with 3.97 ns (9.73 ns before) and the trim plates with
3.6 ns (14.1 ns) at tt, and 3.93 and 3.7 ns at ss_cold. Code 0's ON time
comes within 0.2 ps of its final value from 31.5 ns at tt (57.4 ns before)
and 31.6 ns at ss_cold (68.7 ns), and the skew between the phases within
0.1 ps from 17.9 and 21.8 ns (52.5 and 82.3 ns). A tail of about 0.25 ps
decays over some 20 ns more, so code 0 is 0.22 ps short at 30 ns, which the
skew does not show because both lines share vbs. Every bench therefore keeps
its 30 ns start. h2_rejection reads 1.63 GHz from 30 to 130 ns and 2.44 GHz
from 140 to 240 ns in one transient, the small tone first; reading the large
tone from 132 to 140 ns moved its gain by less than 0.003 dB, and it matched a
separate run of the chain. The skew at the stack gates drifts by at most
0.014 ps between the first and the last 20 ns that the bench reads
(row h2_skew_drift, 0.1 ps). On the repaired core with the LO path as it
was, the worst of 20 was 28.52 dB (sample 9) and the median 36.67 dB on the
committed seeds, and 31.25 and 39.24 dB with ``--seed 2``. The LO path is
now written as two-finger instances with a larger first LO-buffer NMOS (see
R32), and on the committed seeds the worst of 20 is 33.45 dB (sample 18),
the median 40.95 dB and the drift at most 0.013 ps (``signoff sim
signoff/mixer.toml h2_rejection --corner tt``, final), so the settled row
is met. With ``--seed 2`` they are 31.55 dB (sample 20006), 38.80 dB and
0.014 ps (``signoff sim signoff/mixer.toml h2_rejection --corner tt --seed
2``, final). ``make settle`` on the final circuit gives the same picture:
code 0 within 0.2 ps of its final value from 31.5 ns at tt and 32.8 ns at
ss_cold, the skew within 0.1 ps from 17.9 and 23.0 ns, vbs with 4.04 and
4.03 ns, and code 0 0.23 and 0.24 ps short at 30 ns.

**R32.** The pulse-end skew was 2.05 ps rms on the repaired core with the LO
path as it was (``make review-r3``, 20 samples, tt, extracted core), against
1.92 ps before this round and the plan's 1.2 ps. ``make skew-shares`` now
moves each device's L and threshold by one sigma and prints each device's
share. It showed that the LO buffer's and the delay line's multi-finger
devices, written as one instance, drew one L error for all their fingers,
and that the LO buffer's first NMOS (4 um at 0.13 um, 5.4 mV) gave 0.92 ps
alone. Written as two-finger instances, which keep the drawn device's
junctions, and with that NMOS at 3 x 4 um and 0.26 um, the shares fell from
2.14 to 1.54 ps for the pulse ends and from 2.83 to 2.18 ps for the starts,
and the 20-sample skew to 1.47 ps rms (starved stage 0.99 ps), with power
at code 0 at 5.96 mW. With the replica and the reset device written the
same way, the final circuit gives 1.33 ps rms (starved stage 0.82 ps;
``make review-r3``, tt, extracted core), and ``make skew-shares`` 1.55 ps
for the ends and 2.19 ps for the starts. The rule that no change of this
round raises the skew is met against the 1.92 ps before the round, but the
plan's 1.2 ps is not,
so lo_skew_budget stays in signoff/pending. The largest shares left are the
restorers' thresholds (xn_restore3 0.75 ps, xn_restore1 0.74 ps) and the
replica's first stage (1.29 ps of the starts).

**R21, R22, R24 and R31** (``signoff sim signoff/mixer_core.toml core_gain
--corner C``, extracted with resistance, no mismatch). The rejection of the
core alone with its gates driven from sources is 64.01, 69.00 and 64.05 dB
at tt, ss_cold and ff_hot, against the row's 55 dB, and the core gain
-1.45, -2.41 and -1.51 dB. The first layout of the repaired rails gave only
53.8 dB at tt, because the phase-0 hold paths reached 6.8 um less trunk than
the phase-180 paths; swapping the rf_n strip's hold buses evened the sums.
With the old single rails and capacitance only, the same bench gave 67.8 dB,
so resistance is what the row watches. DRC and LVS are clean with the
dummies in both views.

**R23** (``signoff sim review/review.toml lo_skew --corner tt --samples 20``,
with and without ``--schematic``, repaired core, before the bias change).
The skew's rms is 2.15 ps on the schematic and 2.02 ps on the extracted core,
with the per-sample values correlated at 0.91, and 2.03 ps on the extracted
core with its MOS at pre_layout = 1. The overlap capacitance shortens the ON
time by 6.4 ps and moves the skew by 0.01 ps.

**R25.** The rising-map check (duty::falls), the stability bench's worst pick
(benches/stability_post.tcl), the rejection difference and skew drift
(tcl/h2.tcl), icp1db's level schedule (measure::compression_levels) and the
model's readers and grid (tcl/model.tcl) have tests in ``make test``. An ON
time over half the period and a fall missing between two rises both fail.

**R26** (``signoff sim signoff/mixer.toml power --corner tt``, final). Code 0
draws 5.96 mW against the 6 mW row, and code 15 6.24 mW, which misses the
6 mW of the row of the project's own
and is listed. The faster starving bias added 0.14 mW at code 0, and the
two-finger instances left it where it was.

Crossings
~~~~~~~~~

``make crossings``, run on the final circuit with the extracted core, gives
these figures. ss_bcs and ff_wcs are corners of the project's own in
review/review.toml (ss MOS with bcs passives at 1.32 V and 85 C, ff MOS with
wcs passives at 1.08 V and -40 C).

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

Two cases fail, and both are listed in signoff/pending. At ss, 1.08 V, 85 C
codes 0 to 4 of the 810 MHz range form no pulse: the LO buffer's first
NMOS, made 3 x 4 um at 0.26 um for the skew (R32), left ck0 high for 709 of
the 1235 ps there, and the first restorer no longer recovers within the
rest of the period. At ff, 1.08 V, 85 C the starved node's reset reaches
51.33 mV against the 50 mV of duty_810_reset. A larger PMOS in the LO
buffer's first stage mends both (7.65 % at code 0 and a reset of 47.67 mV),
but lengthens the reset at tt too, and power at code 0 then misses its
6 mW row (6.05 mW); see the design notes. Elsewhere the duty rows are met,
with 14.12 % at worst at the low end (302 MHz, ss, 1.32 V, -40 C, 0.88
points inside 15 % against the plan's 1.5) and 27.57 % at the high end, and
the narrowest gap is 164.8 ps against 15 ps.

**R4, R14, R17 and R29** (``.ci/run`` on a clean clone at commit 5c4f8a8,
8 cores, with an empty HOME). The whole run took 46.0 minutes of wall time,
10.3 units against the budget's 14, and 84.4 units in all against its 90.
The unit, one 130 ns chain run at tt timed in the same run, took 4.45
minutes, against 2.2 minutes on an idle machine, because both
configurations and the model bench's own runs shared the cores. The run at
943be07, with the same runs but for the delay line's fault, took 96.8
units, and the one at 5bfaafe 93.4, so the total moves by more than its
margin from run to run and cpu_budget stays listed. The excess over the
specification's 30-minute aim is 16 minutes, and comes from h2_rejection
and the model bench. The CI run before this round took about 115 units and
73 minutes.

.. list-table::
   :header-rows: 1

   * - configuration and bench
     - runs
     - units
   * - mixer, h2_rejection
     - 20
     - 27.33
   * - mixer, model
     - 28
     - 23.97
   * - mixer, duty_302
     - 6
     - 6.48
   * - mixer, duty_810
     - 6
     - 5.72
   * - mixer_core, core_gain (extracted with resistance)
     - 3
     - 4.06
   * - mixer, fault core_port_order (model bench at tt)
     - 10
     - 4.34
   * - mixer, icp1db
     - 3
     - 2.82
   * - mixer, function
     - 3
     - 2.87
   * - mixer, gain_2g4 and gain_915
     - 6
     - 5.39
   * - mixer, power
     - 1
     - 0.73
   * - mixer, fault delay_polarity
     - 1
     - 0.61
   * - mixer, stability and noise
     - 7
     - 0.01
   * - mixer_core, DRC, LVS, extraction and the layout fault
     -
     - under 0.1
   * - total
     -
     - 84.36
