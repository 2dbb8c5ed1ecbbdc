Design review
=============

The plan was reviewed before any circuit existed. The table keeps each fault
that the review could show, with the fix taken into the plan and the test or
run that covers it. Runs are named as they exist in this project.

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
       at each rising input edge (within 50 mV of its rail). The rerun with
       the starving mirror moved by 10 % is not yet built.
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
       20 samples at the committed typical code.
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
