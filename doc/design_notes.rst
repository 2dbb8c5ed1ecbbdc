Design notes
============

Each note is a failure met while designing, with its cause and the fix. All
figures are from the schematic. They come from block decks run while
designing, each block alone with its real source and load, at tt unless a
corner is named. Those decks are not kept in the repository. The figures of
the finished cells are in the datasheet.

Simulation
----------

- **Transient stopped with "timestep too small".** A plain inverter deck at
  810 MHz stopped at its last breakpoint with the default trapezoidal method.
  The kit's PSP models need ``method=gear reltol=1e-4``, which is now in the
  ``[spice]`` options of every configuration.
- **Duty deck stopped at an LO edge.** With a 1 ps print step over 33 ns,
  ngspice stopped exactly at an LO breakpoint. The 302 MHz duty deck uses a
  2 ps step and a 5 ps maximum step.

IF follower (opamp)
-------------------

- **Output stuck at 0.01 V.** The input pair drains were swapped, so the
  loop had the wrong sign. The input that drives the output-side drain was
  exchanged.
- **0.34 dB loss at 10 MHz.** With the load mirror at L 0.18 um the loop
  gain was 39.5 dB and the unity-gain frequency 36 MHz. The input pair was
  widened to 20 um, the load mirror and output device lengthened and the
  Miller capacitor reduced.
- **Margin lost to a mirror pole.** An L 1 um input pair and load mirror
  dropped the margin to 48 to 61 degrees, through the mirror pole and the
  pole of the nulling resistor with the stage 1 node. Both went back to
  L 0.5 um.
- **0.3 pF Miller capacitor.** With the zero on the output pole the closed
  loop is nearly one-pole and needs a unity-gain frequency above about
  65 MHz for less than 0.1 dB of loss at 10 MHz. Near 0.3 pF the 60 degree
  margin and the loss could not both be met, so Cc is 0.22 pF and the
  nulling resistor 3.7 kohm.
- **Margin lost through the input pair's gate capacitance.** The tail swings
  with about half the input, and the 20/0.5 um pair's 45 fF of gate
  capacitance coupled it into the 28 kohm vcm node that drives inp in the
  stability bench. Stage 1's transconductance lagged 16 to 19 degrees at 50
  to 90 MHz, and the margin was 60.1 degrees at ff, 1.32 V, -40 C. A 6/0.3 um
  pair gained 9 to 15 degrees. With the 1 pF hold capacitor at inp, as in
  the chain, the margin at that crossing is 76.2 degrees instead of 72.0.
- **Margin against loss is set by temperature.** gm1 is in weak inversion
  and moves 1.4 times from -40 to 85 C, so the 10 MHz loss limits the design
  at slow and hot and the margin at fast and cold. Three tries over every
  corner and crossing (``signoff sim ... stability``): a 10/0.5 um pair with
  0.22 pF lost 0.25 dB at ss, 1.08 V, 85 C; the same pair with 0.15 pF and
  3.7 kohm had 59.7 degrees at ff, -40 C; a 6/0.3 um pair with 0.15 pF and
  5.2 kohm met both (71.3 degrees, 0.139 dB at worst).
- **Chain operating point at ss_cold hung on the nulling resistor.** With a
  static LO the hold nodes float and settle on leakage at 0.47 to 0.77 V,
  above the follower's input range at 1.08 V, so the operating point was
  ill-conditioned. It converged with the resistor at 21 um and failed at 18,
  19, 20 and 22 um. The LO benches now set ``rshunt`` (see the delay line's
  notes), which gives every node a DC path.

Delay line
----------

- **Restorers too slow.** Three plain restoring inverters at L 0.25 um gave
  212 ps at code 0 against the 185 ps limit. Each restorer is now skewed for
  the pulse-ending edge, with 2 um2 devices at L 0.13 to 0.15 um.
- **One restorer gave a slow output edge.** A single restorer was fast but
  made the output fall in 130 to 140 ps, which would spread the sampling
  instant over the core pre-driver's mismatch. Three restorers are kept.
- **vbp drift.** Gate charge pumped through the starving drains pulled vbp
  down by 40 to 70 mV, and it recovered through the 10 uA bias diode only
  after some 30 ns. T_on at code 15 moved from 389 ps at period 9 to 440 ps
  at period 60. The starving gates now hang on a local 100 uA PMOS diode fed
  from vbn, decoupled by 0.5 pF, and vbp is left unconnected in the cell.
- **Trip point tracked the NMOS threshold.** A strong-NMOS first restorer
  set a low trip point, so the code step was 1.55 times the tt step at
  ss_cold and 0.62 times at ff_hot. A balanced trip brought ff_hot to 0.78
  times. At ss_cold the step was still 1.47 times, and range 0 missed its
  corner limits. The replica and the new starving source below fixed this.

The second cut of the delay line (replica, shared starving bias, starving
devices on the node) met these while it was designed, in
``signoff sim signoff/mixer.toml duty_810`` and its kin at single corners.

- **Supply-side ramp switch kicked the shared bias.** A switch on the
  supply side of the starving devices moved the shared starving gate line by
  about 0.17 V at each edge. The starving devices now sit on the node and
  never switch, and a full-strength reset NMOS holds the node against their
  current between ramps.
- **Starving mirror in triode.** The bias NMOS that copies the reference sat
  at 0.13 to 0.3 V of drain voltage and collapsed at ss, 1.08 V, 85 C, where
  code 15 never formed a pulse. It now has its own 10 uA reference of low
  overdrive, so the copy keeps its headroom at 1.08 V.
- **Floating trim bottom plates.** An off bit's bottom plate kept its
  start-up charge, so the two lines differed by 1.1 ps at code 0 and 0.08 ps
  at code 15. A long NMOS leaker on each bottom plate pulls it to vss with a
  time constant near 15 ns. With 1.5 ns leakers the offset went away but
  code 0 grew by about 20 ps, so the slow ones were kept.
- **Operating point failed at -40 C.** A starved node whose reset is off
  has no DC path but the starving current. The LO benches set
  ``.option rshunt=1e12`` (1 Tohm on every node), a numerical aid only.
- **Heavier second restorer.** At 16 um it slowed the first restorer's
  reset to about 600 ps at ss, 85 C, and no pulse formed. It went back to
  10 um.
- **Long-channel first restorer.** At L 1 um (NMOS) and 0.8 um (PMOS) its
  output took about 400 ps to reset. It is now at 0.5 and 0.4 um.
- **Slow drivers stretched the pulse.** With every driver PMOS at L 0.25 um
  and the first stages as before, ref0 to ga0 rising took 103 ps and dl0 to
  gb0 falling 198 ps at tt, and the chain lost 1.4 dB at code 0
  (``signoff sim signoff/mixer.toml function --corner tt``: -2.84 dB against
  -1.44 dB). The first-stage PMOS went from 12 to 24 um and the final PMOS
  from 48 to 32 um, after which the two edges took 115.9 and 113.9 ps.
- **Low end short of the plan's margin at ss, 1.32 V.** With nine starving
  fingers for range 1 and twenty-one with range low, code 0 took 13.60 and
  13.72 % of the 810 MHz period at ss, 1.32 V, -40 and 85 C, and 14.17 and
  14.42 % of the 302 MHz period. That is inside the 15 % row, but not by the
  plan's 1.5 points. One more finger a line (ten and twenty-two) gives 12.92,
  13.09, 12.63 and 12.95 %, while the longest ON time at ff, 1.08 V falls to
  28.93 % (810 MHz) and 28.21 % (302 MHz), against 25 % (``signoff sim
  signoff/mixer.toml duty_810 duty_302 --corner ss_cold``, then ``--corner
  ff_hot``, extracted core).

- **ON time read before the bias had settled.** The duty benches ran each
  code from its operating point for ten LO periods and averaged periods 3 to
  10. The node edges pump the shared starving gates (vbs) through the
  starving devices' gate charge, and vbs rose from 0.256 to 0.322 V at tt
  with a time constant near 10 ns. Code 0 of range 0 grew from 130 ps in
  period 3 to 164 ps after 30 periods, and code 15 from 395 to 515 ps, while
  the chain benches measure after 30 ns, where the bias has settled. In
  36-period runs of the duty deck at one code (extracted core, not kept),
  code 0 took 181.7 ps (14.72 %) at ff_hot and 191.6 ps (15.52 %) at ss,
  1.32 V, 85 C, where the benches had shown 12.82 and 13.09 %, and code 15
  formed no pulse at ss_cold, because its ramp did not reach the trip point
  within the half period. A 5 pF capacitor on vbs only slowed the drift. The
  duty benches now run every code in one transient: code 0 holds for 36 LO
  periods at 810 MHz (12 at 302 MHz), the code then counts up every four
  periods, and each code's figures are the mean of its last two pulses
  (tcl/duty.tcl). One run of 100 periods replaces sixteen of ten. At 302 MHz
  the figures moved by less than 0.3 points, since ten periods there already
  span 33 ns. The earlier choice of slow trim leakers rested on the same
  unsettled runs.
- **Trim leakers to the node.** To keep an off bit's bottom plate from
  pumping, its leaker went from vss to the starved node (same 15 um NMOS).
  Code 0 grew to 273 ps at once and drifted to 340 ps over 36 periods (tt,
  810 MHz, same kind of run), because the leakers' gate-to-channel
  capacitance then loads the node itself. The drift came from the starving
  bias, not the plates (code 15, with every plate held, drifted as much), so
  the leakers were left as they were.
- **Weaker replica first stage.** To open the window later, xp_replica1 went
  from 7.5 to 5 um. Code 0 at ss, 1.32 V, 85 C fell to 85.7 ps (6.9 %), and
  at ff, 1.08 V the top codes formed no pulse, because the replica no longer
  tracked the restorer over the corners. It was not kept.
- **Two more range-0 fingers and a smaller trim unit.** With fourteen
  range-0 fingers (twenty-four with range low) code 0 took 167.3 ps
  (13.55 %) at ss, 1.32 V, 85 C, and code 15 29.96 % at ff, 1.08 V, but code
  15 still formed no pulse at ss_cold. The trim unit went from 5.6 to 5.3 um
  (47 to 43 fF). Then code 15 took 508 ps (41.1 %) at ss_cold, code 0 at ss,
  1.32 V, 85 C 13.41 % (810 MHz) and 13.22 % (302 MHz), and code 15 at ff,
  1.08 V 26.48 % of the 302 MHz period (``signoff sim signoff/mixer.toml
  duty_810 --corner ss_cold`` and ``duty_302 --corner ss_cold,ff_hot``,
  extracted core). Power at tt rose from 5.69 to 5.81 mW (``signoff sim
  signoff/mixer.toml power --corner tt``).
- **vcm pumped in the duty deck.** The duty deck left the RF pins on the
  termination alone. The core's gate edges then pumped vcm, held by the
  28 kohm bias resistor and 2 pF, from 0.28 V to about 0.46 V in the first
  LO periods, and it fell back towards 0.35 V with a time constant near
  56 ns (tt, 810 MHz). In the chain the source's 50 ohm through the DC
  blocks takes those kicks, and vcm stays near 0.30 V (0.3016 to 0.3008 V
  from 30 to 130 ns at ss_cold, code 1). At ss_cold the switches have only
  about 0.2 V of overdrive, so this mattered: the core alone gave -2.39, -3.37
  and -5.70 dB at 0.30, 0.344 and 0.40 V of vcm. The duty deck now has the
  RF port at rest, and the switch threshold is found at the vcm that the run
  leaves.

Drawn core (mixer_core)
-----------------------

These come from ``signoff extract`` and ``signoff run signoff/mixer_core.toml``
while the core was drawn.

- **Kit generator cannot leave the middle bare.** The MOS generator contacts
  both sides of every finger, so a stack drawn from it would have a
  contacted middle. The switch strips are painted by the script (diffusion,
  poly, contacts), and the drivers and hold capacitors come from the kit's
  generators.
- **LVS failed on the wire loads.** The schematic's estimated wire
  capacitors count as ideal elements. The WIRE LOADS section was removed
  from cells/mixer_core.spice, since the extraction now carries the wiring.
- **M1.b, M1.c1 and M1.d at the left dummy-gate tie.** The metal was grown
  on the wrong side of the poly head. It is now grown from the head's outer
  edge.
- **MIM.i.** A vss Via4 landed on a hold capacitor's bottom plate. It was
  moved to an M5 tab outside the plate.
- **M2.d at the vss rail ends.** The stacked Via1 and Via2 had too little M2
  area. A 0.6 um M2 pad was added.
- **Core bench lost its operating point at ss_cold.** The hold nodes have no
  DC path while the hold-side switches are off, and a ``.nodeset`` did not
  help. benches/core_gain.sp ties each hold node to vcm through 10 Gohm,
  which moved the gain only in the fourth digit.

Pulse-end skew and rejection
----------------------------

The skew is the spread over 20 fixed-seed samples of the phase-180 pulse end
less the phase-0 pulse end less half a period (``make review-r3``, tt). The
kit draws one L error of 2 nm for each device instance, whatever its area or
fingers, so a PMOS on a slow input edge turns it into time through its
threshold roll-off. ``make l-shift`` moved each device's L by 2 nm alone and
printed the shift of the pulse end (now ``make skew-shares``, which moves
the threshold as well).

- **Attempt 1, first cut of the replica line.** 3.65 ps standard deviation
  with a mean of 2.7 ps (schematic core).
- **Attempt 2, sharper edges.** Larger restorers, replica and LO buffer
  first stage gave 2.42 ps, and 2.64 ps once the trim leakers were in.
- **Attempt 3, end of the first round.** 2.29 ps with a mean of 1.44 ps.
  ``make l-shift`` gave 1.39 ps rss for each phase, nearly all from six
  devices: xp_restore2 0.81 ps, the core's xp_b0_1 0.71 ps, xp_restore3
  0.43 ps, the LO buffer's xp_p2 0.43 ps, the core's xp_b0_2 0.35 ps and
  xn_restore1 0.30 ps. h2_rejection missed with 29.81 dB in its worst sample
  (median 39.99 dB, schematic core).
- **Start-up offset in the skew run.** The mean of 1.44 ps was also there
  without mismatch. It came from the trim leakers, which settle with a time
  constant near 15 ns, while the run measured periods 20 to 30. The run now
  lasts 72 periods and measures from period 60, where the nominal skew is
  0.001 ps.
- **Attempt 4, committed.** xp_restore2 and its replica went to 16u/0.4u at
  the same drive, with stronger NMOS in the second and third restorers and a
  6 um first-restorer PMOS. Skew 1.66 ps rms with a mean of -0.13 ps, of
  which the starved stage gives 0.95 ps (``make review-r3``, extracted core).
  h2_rejection now has 31.67 dB in its worst sample and 39.20 dB median
  (``signoff sim signoff/mixer.toml h2_rejection --corner tt --samples 20``,
  extracted core). The 1.2 ps budget is still missed and is listed in
  signoff/pending.
- **One more starving finger.** With the finger added for the duty margin
  (Delay line, above) the same run gives 1.98 ps rms with a mean of
  -0.24 ps, and 1.08 ps for the starved stage. Single samples moved by up
  to 1 ps both ways, more than a 5 % change of the range-0 current explains.
  h2_rejection gives 31.58 dB at worst and 38.28 dB median over the same
  20 samples (``signoff sim signoff/mixer.toml h2_rejection --corner tt``,
  extracted core).
- **Longer L everywhere cost power and gain.** L 0.4 to 0.5 um with wider
  PMOS on the core's first stage and the LO buffer's second stage as well
  gave 1.16 ps rss in ``make l-shift``, but 6.35 mW at tt and -5.07 dB at
  ss_cold in ``function``. Only the restorer pair kept the longer L.
- **First restorer left node a floating.** With the second restorer's gate
  four times larger, the weak first-restorer PMOS no longer pulled node a
  back up between ramps, and in one variant the phase-180 pulse never ended.
  The first-restorer PMOS went from 5 to 6 um.
- **Pulse shrank with longer L.** A longer-L PMOS loads the replica's stages
  more than the pulse-end path, so code 0 fell to 32 ps in one variant. The
  replica's first PMOS went from 6 to 7.5 um, which brought code 0 at tt back
  to 150 ps.

Power
-----

The specification's row is 6 mW at tt, and the plan's budget 3.5 mW.

- **Attempt 1, first cut of the replica line.** 4.71 mW
  (``signoff sim signoff/mixer.toml power --corner tt``, schematic core).
- **Attempt 2, one restorer and one replica stage fewer.** About 0.65 mW
  less in a block deck, but code 0 at ss_cold fell to 17 ps, so it was
  dropped.
- **Attempt 3, the committed LO path.** 5.44 mW at the end of the first
  round, 5.63 mW with the longer second restorer and 5.69 mW with the
  starving finger added for the duty margin, on the extracted core. The
  starving devices carry about 0.8 mA a line in range 0 whenever the reset
  holds the node (``make starving``, 820 uA at tt with the node at its trip
  point), which is the largest part. The 3.5 mW budget is listed in
  signoff/pending.

Restorer matching
-----------------

The plan asks for the two lines' first restorers to trip within 1 mV rms of
each other. ``make restorer-trip`` holds both starved nodes at one voltage,
sweeps it, and prints the difference of the two restorers' half-supply
crossings over 20 fixed-seed samples at tt. The committed restorers (6 um2
NMOS, 2.4 um2 PMOS) give 1.57 mV rms. The attempts below changed a trial
copy of the delay line. Their ON times and power come from ``signoff sim
signoff/mixer.toml duty_810 power --corner tt`` (extracted core), their trip
points from ``make restorer-trip``.

- **Attempt 1, 18 um2 restorers.** Code 0 grew from 128 to 223 ps in a
  block deck, beyond the 185 ps that 15 % of the 810 MHz period allows.
- **Attempt 2, 2.5 times the area and 1.7 times the starving current.**
  15 um2 NMOS and 6 um2 PMOS gave 1.10 mV rms. With seventeen and
  twenty-two starving fingers code 0 fell to 64 ps, and the mixer drew
  7.00 mW against the specification's 6 mW.
- **Attempt 3, the same restorers with 1.3 times the starving current.**
  Code 0 took 111 ps and code 15 310 ps (25.1 % of the period, so nothing is
  left for the corners at the high end), and the mixer drew 6.40 mW.

The restorer's gate is the largest fixed load on the starved node, so each
halving of its mismatch costs about four times the gate and the starving
current to match. The 1 mV target stays in signoff/pending with 1.57 mV. The
skew run carries its effect on the pulse end.

Real-number model
-----------------

Each try below ran ``signoff sim signoff/mixer.toml model`` at one corner
with the extracted core and compared the model's gain at its best code with
one transistor chain at that code.

- **Rectangular window, fitted on a short core run.** The first model opened
  a window of the threshold ON time plus a fitted edge correction, with the
  core run at an IF of f_LO / 20 to keep it short. At tt the model was within
  0.29 dB (810 MHz) and 0.04 dB (302 MHz) of the transistors, but at ss_cold
  the core's -5.89 dB at code 0 lay outside what any window could give
  (-1.41 to -3.91 dB).
- **Gate edges and a conductance scale at f_LO / 20.** Linear gate edges
  between the threshold and the full supply, with the switch conductance
  scaled to fit the core run, gave 0.40 dB at tt and 0.08 dB at ff_hot, but
  1.66 dB at ss_cold (-0.85 dB against -2.51 dB at code 1). At f_LO / 20 the
  hold nodes' own bandwidth sets much of the core's loss, and the scale fitted
  there overstated the gain at 10 MHz.
- **Core runs at the chain's frequency plan.** With the core at 2.44 GHz and
  10 MHz, no conductance scale from 0.25 to 4 brought the model below
  -1.02 dB at tt, against the core's -1.60 dB. The missing loss hardly
  depends on the hold bandwidth, so the fitted quantity went back to the
  window's length.
- **Conduction profile from the switch's DC curve.** Each window now carries
  the stack's conductance over time, from the gate waveforms and the unit
  switch's current against gate voltage, and the edge correction lengthens
  it. At tt the model was within 0.33 dB and at ff_hot within 0.05 dB. At
  ss_cold the core lost 3.57 dB at code 0, more than the longest window gave
  (1.48 dB), because its gates rose only 0.18 V above the threshold there
  with the duty deck's vcm at the time.
  Where the window cannot reach the core's gain, the switch conductance is
  scaled down instead. The fitted model then converted best at the last code
  run at ss_cold, where its correction no longer holds.
- **vcm of the block runs.** The duty deck pumped vcm to 0.344 V at ss_cold,
  while the chain stays near 0.301 V (see the delay line's notes), and the
  core run took the deck's vcm. With the RF port at rest in the duty deck,
  the core run at ss_cold lost 3.30 dB at code 0, as the chain did (3.53 dB),
  and the model came within 0.04 dB there.
- **Correction fitted at one code.** Fitted at code 0 at ss_cold, the model
  put code 2 first, where its scaled-down conductance overstated the gain.
  The bench now runs the core again at the code that the corrected model puts
  first and fits there, at most twice, and compares at the code of the last
  fit. At ss_cold the refit at code 2 needs no conductance scale and a 74 ps
  correction, and the model is within 0.02 dB of the chain's -2.24 dB there.
  At tt and ff_hot the first fit holds (0.05 and 0.10 dB at code 0).

Starving-current sensitivity
----------------------------

The review asks that code 15 in range 0 move by less than 2 % when the
starving current moves by 10 % both ways. The line as it stood then (twelve
range-0 fingers, 47 fF trim unit) gave +9.78 and -8.69 % (``make
starving-shift``, tt), because T_on follows C V_trip / I of the one starved
edge. Each attempt below changed a copy of that delay line, run at tt on the
schematic in a short deck of codes 0 and 15 at the three currents over 10 LO
periods, averaged from period 2 as the review's run does (``signoff sim``
with a copy of review/starving_shift.sp). The copies and decks are not kept.
On the line as it stood the short deck gave 143.2 and 453.0 ps, +9.75 and
-8.70 % at code 15. These 10-period means are not settled (see the delay
line's notes), and in the last period alone code 15 moved by +9.38 and
-8.72 %.

- **Attempt 1, ramp current mostly from a resistor.** A 1.07 kohm rppd (2 um
  by 8 um) fed the node from vdd through a 20/0.13 um PMOS that is on with
  range low. Range 0 kept two starving fingers, and a second pass gate turned
  the ten range-1 fingers off with range low. The mirror then gave 67 of the
  756 uA into the node at 0.4 V. Code 15 moved by +0.76 and -0.75 % (493.7
  ps) and code 0 by +1.06 and -1.05 % (142.5 ps), and the deck drew 0.14 mA
  less. At ss_cold the resistor's current fell as the node rose towards the
  higher trip point, so the code-15 ramp reached only 0.54 V inside the half
  period and no pulse formed. At ff_wcs code 15 took 589.3 ps against 440.9
  ps. A 0.94 kohm resistor still formed no code-15 pulse at ss_cold.
- **Attempt 2, trip point from the starving mirror.** The first restorer's
  PMOS became four starving fingers (16/1.2 um on vbs, 152 uA) against a
  24/0.5 um NMOS, with a 4/0.13 um PMOS on the line's input to reset node a
  between ramps. The static trip point moved by only -1.97 and +1.84 % (0.385
  V), because the NMOS works near threshold. Code 15 moved by +8.61 and
  -8.65 % (435.6 ps), and the deck drew 0.25 to 0.42 mA more.
- **Attempt 3, trip point on an I R reference.** The first restorer's NMOS
  source went onto a node fed by two starving fingers (76 uA) into a 1.07
  kohm rppd, held by 0.94 pF. The restorer then tripped near 0.8 V, so thirty
  range-0 fingers were needed to bring code 0 back to 136.3 ps. Code 15 took
  355.3 ps and moved by +7.20 and -5.90 %, and the deck drew 1.0 to 1.5 mA
  more.

Only attempt 1 met the 2 % at tt, and it traded the mirror's spread for the
resistor's sheet spread and the trip point's spread at cold, which its
slowing ramp makes larger. In attempts 2 and 3 the restorer's own Vgs of
about 0.4 V stays in the trip point and does not follow the current. A trip
point that is exactly I R needs a comparator against a resistor reference in
each line, which was not tried. The target stays in signoff/pending.

CPU time
--------

One chain run (``signoff sim signoff/mixer.toml function --corner tt``,
extracted core) takes 220 s, and h2_rejection alone makes 40 of them over
its 20 samples. Each attempt below was one such run.

- **Attempt 1, KLU.** ``.option klu`` in the LO decks took 208 s, with the
  same gain to four digits.
- **Attempt 2, reltol 1e-3.** 169 s, and the gain moved by 0.004 dB. It was
  not kept, because the kit's models needed ``reltol=1e-4`` with gear to get
  past "timestep too small" (see Simulation), and this was run at tt alone.
- **Attempt 3, 10 ps maximum step.** 243 s, and the gain moved by 0.007 dB.
  The LO edges, not the limit, set the step.

- **Duty benches in one run.** Running every code in one settled transient
  (see the delay line's notes) took the two duty benches from 99 to 48 CPU
  minutes in CI.

The number of chain runs follows from the rows and their samples, and the
model bench and its fault add about 100 CPU minutes, so the plan's 180 CPU
minutes stay in signoff/pending (about 380 in the CI run at b91e94e).

Model fault
-----------

The model takes its parameters from block runs of the same netlists, so a
slip inside a block moves the model with the transistors. Each try below
ran the model bench at tt on a patched copy (``signoff sim
signoff/mixer.toml model --corner tt``).

- **Follower Miller capacitor at a tenth (3 by 5 um).** The chain gave
  -1.26 dB against -1.36 dB, and the model followed within 0.37 dB. The
  follower peaks near 150 MHz but stays one-pole at 10 MHz.
- **Nulling resistor ten times too long.** The phase margin fell to 22 to
  33 degrees and the loss at 10 MHz rose to 0.43 to 0.48 dB, of which the
  model's one pole takes little, too little for the 1 dB row.
- **hold_p's wire load written 10p instead of 10f in the top cell.** The
  chain lost 0.69 dB, and the model stayed within 0.36 dB.
- **dl0 and dl180 swapped on the core instance in the top cell.** The chain
  fell to -6.91 dB while the model, whose block runs wire the delay lines to
  the core themselves, kept -1.69 dB. This is the planted fault
  (tests/faults/core_port_order.patch), and the CI run caught it at two of
  the three corners (8.67 dB at ff_hot).

Extraction against the schematic
---------------------------------

The core's extraction (capacitance only) replaced its schematic and wire
loads in every chain bench.

- **Core alone.** core_gain_2g4 with 120 ps between ref0 and dl0 went from
  -2.70, -3.27 and -2.38 dB on the schematic to -2.36, -2.85 and -2.10 dB
  extracted (tt, ss_cold, ff_hot; ``signoff sim signoff/mixer_core.toml
  core_gain --corner C`` with and without ``--schematic``, drivers of the
  first cut). The ON time at the gates shrank from 218 to 207 ps at tt.
- **Whole chain.** function at tt went from -2.85 dB on the schematic to
  -2.59 dB extracted, with the first LO path and the replica not yet in
  (``signoff sim signoff/mixer.toml function --corner tt`` with and without
  the core's layout key), and the run took 1.5 times as long.
- **Final circuit.** At tt the schematic core against the extracted one
  gives -1.64 against -1.58 dB for function and gain_2g4 (code 0 is best in
  both), 11.60 / 36.70 % against 11.59 / 36.68 % for duty_810 at code 0 and
  15, and 29.19 against 31.58 dB for h2_rejection at worst of 20, with
  medians of 37.71 and 38.28 dB. The schematic figures come from
  ``signoff sim signoff/mixer.toml function gain_2g4 duty_810 --corner tt
  --at vdd=1.2 --at temp=27 --schematic`` and ``signoff sim
  signoff/mixer.toml h2_rejection --corner tt --schematic``, the extracted
  ones from the CI run. The extraction moves the gain by less than 0.1 dB
  and the duty by a hundredth of a point. The rejection's
  worst sample moves most, by 2.4 dB, so on the schematic core the row
  would miss in one of its 20 samples.

Measurement code and CI time
----------------------------

- **A missing fall read as a longer pulse.** measure::intervals paired each
  rise of the hold-side gate with the next fall of the RF-side gate without
  looking at the rise after it, so one fall missing mid-run read as a period
  plus the ON time (about 80 % of the period), which passes the duty_high
  rows. The reader now fails where the RF-side gate has no fall between two
  rises, and duty::read fails on an ON time longer than half the LO period
  (tests in tests/measure.test and tests/duty.test).
- **Three compression levels.** icp1db now runs -20, -2 and +4 dBm side by
  side (measure::compression_levels), in place of two runs that chose three
  more. At tt the 1 dB point reads +2.65 dBm, interpolated between -2 and
  +4 dBm, where the five levels gave +3.19 dBm between +1 and +4 dBm
  (``signoff sim signoff/mixer.toml icp1db --corner tt``, extracted core,
  before the changes to the bias and the core in this round). The coarser
  step reads low, so the figure is conservative, with 4.6 dB to spare.
- **Gain rows at the committed code.** gain_2g4 and gain_915 ran a
  neighbour search of up to four chain runs at every corner. They now run the
  code that benches/best_codes.dat gives for the corner and range, and the
  search is ``make trim-search``, which rewrites that table.

Core rails, plates and end dummies
----------------------------------

The second cut of mixer_core keeps the switch array, the drivers and the
gate routes of the first, and changes what lies around them:

- vdd and vss are 2 um of Metal1 under a 2 um Metal3 strap, joined by via
  stacks every 1.5 um wherever no driver input or output crosses on Metal2.
  Both pins sit on the axis (x = 0), so every phase-0 device and its
  phase-180 mirror see the same resistance to the pin.
- The hold capacitors' bottom plates are joined on Metal5 across the 1.2 um
  gap between them, and a 2 um Metal5 line takes them to the vss strap under
  the vss pin. That is their only tie to vss.
- Each strip's diffusion runs on past its end columns under a vss-tied dummy
  gate at the units' own gate spacing, with a contacted column beyond it tied
  to the substrate ring. The four dummies are in the schematic (xd_p1,
  xd_p2 on hold_p, xd_n1, xd_n2 on hold_n).
- The schematic writes each driver finger as its own instance, as the
  extraction gives it (68 driver instances), so that both views draw one L
  error per finger.
- signoff/mixer_core.toml extracts the core with wire resistance
  (``parasitics = "rc"``). core_gain runs a second transient at 1.63 GHz and
  prints the conversion from 2.44 GHz over that from 1.63 GHz with no
  mismatch as rejection_db. A row of the project's own holds it at 55 dB,
  which is the plan's 0.3 ps of systematic skew.

The resistances from each pin to the drivers' source terminals, computed
from the resistor network of ``signoff extract signoff/mixer_core.toml
mixer_core`` (extracted layout), are below. Each phase-0 figure equals its
phase-180 mirror within 3 mohm.

.. list-table::
   :header-rows: 1

   * - devices
     - to vdd
     - to vss
   * - first stage, ref0 and ref180
     - 2.72 ohm
     - 7.15 ohm
   * - first stage, dl0 and dl180
     - 2.53 ohm
     - 7.02 ohm
   * - final stage, ga0 and ga180
     - 4.31 ohm
     - 8.79 ohm
   * - final stage, gb0 and gb180
     - 4.21 ohm
     - 8.70 ohm

The figures run to each device's source terminal, so they include the source
columns and contacts between the device and its rail.

DRC and LVS are clean (``signoff run signoff/mixer_core.toml --only
drc,lvs``). The layout fault still fails LVS on the gb180 and ga180 nets
(``signoff run signoff/mixer_core.toml --only faults``, after the patch was
refreshed for the new script).

- **No-mismatch rejection 53.8 dB with wire resistance.** The first layout
  of this cut gave 53.81 dB at tt, against 67.83 dB with capacitance only
  and 220.8 dB on the schematic, whose two phases are exactly alike
  (``signoff sim signoff/mixer_core.toml core_gain --corner tt``, the
  capacitance-only run from a copy of the configuration with
  ``parasitics = "c"``, and the schematic run with ``--schematic``). The
  gate crossings at the switches were equal within 5 fs between the phases
  in a 12 ns run of the extracted core with no RF, so the drivers and rails
  were not the cause. A short deck of the same extraction (a 101.25 MHz IF
  read over eight LO periods, which gave 53.69 dB against 53.81) gave
  67.34 dB with every resistance divided by 1000, and 64.44 dB with those of
  the hold nets alone. Each hold trunk rises from its capacitor, and both
  phase-0 hold buses were the lower bus of their strip, so the phase-0 paths
  reached 6.8 um less of trunk in sum than the phase-180 paths. The rf_n
  strip's hold buses were exchanged (phase 0 now on top), which makes the
  sums equal. The rejection is now 64.01 dB at tt.
- **Core bench took 9.0 minutes at tt.** The extraction with resistance has
  963 resistors and 805 capacitors, against 276 capacitors without. KLU
  (``.option klu`` in benches/core_gain.sp) gave the same figures, to the
  digits printed, in the short deck in 30 s against 71 s, and the whole
  bench takes 4.0 minutes at tt.

The core bench on the extracted layout, ``signoff sim
signoff/mixer_core.toml core_gain --corner C``, one ngspice thread:

.. list-table::
   :header-rows: 1

   * - corner
     - core_gain_2g4
     - from 1.63 GHz
     - rejection, no mismatch
     - run time
   * - tt
     - -1.45 dB
     - -65.46 dB
     - 64.01 dB
     - 4.0 min
   * - ss_cold
     - -2.41 dB
     - -71.41 dB
     - 69.00 dB
     - 3.9 min
   * - ff_hot
     - -1.51 dB
     - -65.55 dB
     - 64.05 dB
     - 3.9 min

The hold bus exchange left the hold-side gate nets less well matched. Their
wiring is 23.92 fF (ga0) against 23.72 fF (ga180), where the first layout
of this cut had 23.90 and 23.87 fF, nearly all of the difference in the
coupling to vss. The RF-side pair stays at 18.52 and 18.45 fF, and the hold
nodes went from 26.18 and 26.54 fF to 26.29 and 26.33 fF (capacitances
summed from ``signoff extract signoff/mixer_core.toml mixer_core``). The
core bench above includes this, and the cause was not found.

The chain with the new core extracted (capacitance only) gives -1.33 dB for
function at tt (``signoff sim signoff/mixer.toml function --corner tt``).
h2_rejection was not rerun with the new core.

Pulse-end skew, schematic against extracted core
------------------------------------------------

With one instance a driver finger in both views, the skew run draws nearly
the same mismatch on the schematic and on the extracted core. Over the 20
committed seeds the two views' samples correlate with a coefficient of 0.91,
and no sample moves by more than 1.7 ps. The extracted devices run with
``pre_layout = 0``, which drops the overlap capacitance that the schematic's
``pre_layout = 1`` estimates. A third run of the same extracted netlists with
``pre_layout = 1`` bounds that effect.

.. list-table::
   :header-rows: 1

   * - view
     - skew rms
     - mean
     - standard deviation
     - ON time, phase 0
   * - schematic
     - 2.15 ps
     - -0.47 ps
     - 2.15 ps
     - 143.1 ps
   * - extracted layout
     - 2.02 ps
     - -0.55 ps
     - 1.99 ps
     - 145.1 ps
   * - extracted layout, ``pre_layout = 1``
     - 2.03 ps
     - -0.58 ps
     - 2.00 ps
     - 138.7 ps

The starved stage gives 0.97 ps rms in all three. The runs are at tt over
20 samples:

- schematic: ``signoff sim review/review.toml lo_skew --corner tt --samples
  20 -j 1 --schematic --out build/skew_schematic``;
- extracted (capacitance only, as signoff/mixer.toml extracts the core for
  the chain): the same without ``--schematic`` and with ``--out
  build/skew_extracted``, after ``make layout``;
- ``pre_layout = 1``: each sample folder of the extracted run
  (``build/skew_extracted/spec/lo_skew/tt_sample_N``) copied with
  ``pre_layout=0`` replaced by ``pre_layout=1`` in its cells.spice and its
  own ``seed=N`` in run.sp, then ``ngspice -b run.sp`` in the copy (with the
  run's ``spice/.spiceinit`` beside it) and ``SIGNOFF_DIR=COPY tclsh
  review/lo_skew_post.tcl``. No configuration or signoff file was changed
  for it.

The overlap capacitance shortens the ON time by 6.4 ps and moves the skew's
rms by 0.01 ps, so it does not explain the 0.13 ps between the schematic and
the extracted core. The drawn wiring and the junctions, which the per-finger
schematic instances do not share, are what is left between the two views.
The skew is still above the plan's 1.2 ps (lo_skew_budget). These runs used
the new core only. The landed core was not rerun on this LO path, so the
table does not say whether the new core moved the skew against it.

``make l-shift`` (review/l_shift.tcl) named the drivers' former instances
and was replaced by ``make skew-shares`` (review/skew_shares.tcl), which
finds each cell's instances in the netlist (see Device shares and two-finger
instances).

Model with pins and block tables
--------------------------------

The model (model/ssmix.sv) now takes the IP's pins and reads a table for its
corner (model/params/CORNER.params). The model bench writes the table from
block runs at the corner and judges it with no parameter fitted: the gate
waves of every code from a duty run of each range (benches/model_duty.inc),
the unit stack's conductance over a grid of both gate voltages and both
channel voltages from DC sweeps, the hold capacitance from an AC run of the
core with every gate low, the follower's pole from an AC run and its static
transfer from a DC sweep of 0.45 V either side of vcm (attempt 2 below).
The committed tables are those of the block runs that ``make model-params``
makes.

Figures of attempt 1 from ``signoff sim signoff/mixer.toml model --corner C``
(model against the transistor chain with the extracted core as drawn before
the current layout, -20 dBm available):

=========  ====  ====  =========  =============  ==========
corner     LO    code  model dB   transistor dB  error dB
=========  ====  ====  =========  =============  ==========
tt         810   0     -1.140     -1.357         0.22
tt         810   1     -1.448     -1.552         0.10
tt         302   0     -1.203     -1.182         0.02
tt         302   1     -1.471     -1.374         0.10
ss_cold    810   2     -0.540     -2.235         1.69
ss_cold    810   0     +0.014     -3.533         3.55
ss_cold    302   0     -0.778     -1.636         0.86
ss_cold    302   1     -1.229     -2.042         0.81
ff_hot     810   0     -0.918     -1.514         0.60
ff_hot     810   1     -1.181     -1.760         0.58
ff_hot     302   0     -0.498     -0.986         0.49
ff_hot     302   1     -0.701     -1.164         0.46
=========  ====  ====  =========  =============  ==========

The first code of each range is the datasheet's best code. The model puts
code 0 first in both ranges at every corner, also at ss_cold, where the
datasheet gives code 2 at 810 MHz. At tt and +4 dBm available (code 0,
810 MHz) the model gives -1.826 dB and the transistors -2.609 dB (0.78 dB
apart, row model_810_large), so the model's gain falls by 0.69 dB from
-20 dBm and the transistors' by 1.25 dB (row model_compression).

- **vvp crashed reading the table.** A string passed out of a nested
  automatic task, and an output argument bound to an array element indexed
  by an automatic variable, made vvp stop with a segmentation fault before
  the first line of output. The reader now keeps the current word and
  number in module variables.
- **Words split at every r.** Icarus reads "\r" in a string literal as a
  plain r, so the reader took r as white space and read r_source as _sou.
  The carriage return is written as 8'd13.
- **Capacitance on the wrong node.** The hold capacitance taken from the
  current into rf_p with phase 0 on was 1256 fF at tt, because it held the
  pin side's junctions and gate overlap too. Taken at hold_p with every gate
  low it is 1099 fF (999 fF at ff_hot, 1199 fF at ss_cold).
- **Model run of 33 s.** Automatic functions and two passes of the pin
  solution over the four-dimensional grid took 33 s for one 120 ns run. The
  gate positions are now found once a step for both pins and the
  conductance is taken at the pin voltage of the step before, which gives
  12.7 s and the same gain within 1e-5 dB.
- **ON time of the second code not settled.** In a run counting the codes
  up with four LO periods each, the ON time kept rising after each change
  of code, with about 9 ns, and code 1 read 1.14 ps short at 810 MHz (tt).
  The model's duty run now holds the best code for 100 ns from start-up and
  the second code next. With 25 ns the second code read 0.21 ps (810 MHz)
  and 0.37 ps (302 MHz) short at tt, so it holds for 40 ns, which leaves
  0.004 to 0.042 ps at ss_cold and ff_hot for the codes read.
- **An ON interval across a change of code.** The last interval of the best
  code at ss_cold 302 MHz started just before the trim bits moved and read
  422.9 ps against 413.8 ps, which showed as a settling remainder of
  1.65 ps. The reader (model::on_by_code) now leaves out an interval whose
  code differs at its start and end. The model's waves take whole LO periods
  of one code and were not affected.
- **Prediction of the testbench 3.4 dB off at code 8.** The table's own
  prediction first took the half period from the LO edge, while the waves
  start 460 ps after it and reach past half the period at 810 MHz. It now
  integrates over the half period from the wave's start, and lies within
  0.02 dB of the model at codes 0 and 8 (tests/model_tb.test).

Rows that miss, with the attempt behind each:

- **model_810 and model_810_second at ss_cold (1.69 and 3.55 dB).**
  Attempt 1 is the model above. Its stack conducts with a per-pulse
  settling of 0.23 at code 0 (137 ohm a path at the pulse's peak, with the
  gates reaching 1.04 V and 1.17 V), so it samples nearly as an ideal
  sampler (+0.01 dB), while the transistors lose 3.53 dB, which needs a
  settling near 0.04. The table's prediction (model::predict) gives the same
  as the model, so the loss lies outside what the DC conductance and the
  gate waves give. The charge of the middle island and of the channel, which
  the DC grid leaves out, and the gate waves under the RF's kick are not yet
  in the model. The ON time's start-up is not the cause: in the model's duty
  run at ss_cold the best code is 3.3 ps short at 30 ns, where the chain
  starts to read, and settled by 65 ns. Until then the locked row model_810
  misses at ss_cold.
- **model_compression at tt (0.56 dB against 0.5 dB).** Attempt 1 is the
  model above: its hold nodes lose 0.43 dB and its follower 0.26 dB from -20
  to +4 dBm, against 1.25 dB in all on transistors (0.57 dB apart). The same missing charge
  is signal dependent, so it is a likely cause.
- **The errors at tt and ff_hot (0.02 to 0.60 dB)** all have the model above
  the transistors, which points the same way.

``make model-sweeps CORNER=tt`` with the tt table gives a 1 dB compression
point of +4.63 dBm available (code 0, 810 MHz), against +9.4 dBm for the
model before and +3.19 dBm on transistors. Its gain first rises, from
-1.14 dB at -20 dBm to -0.32 dB at -4 dBm. The follower's transfer from the
10 MHz run has a slope of 1.13 from 0.23 to 0.28 V, which a follower cannot
have statically: the reader averages the rising and falling crossings, and
the output stage lags more on one of them near its low end. This is open,
and the compression curve of the datasheet should not be taken from the
model until it is fixed. The IF response falls by 1.0 dB from 2 to 40 MHz.

The planted fault (dl0 and dl180 swapped on the core instance in the top
cell) aims at the row model_810_large, the model against the chain at
+4 dBm available at tt. The model's block runs wire the delay lines to the
core themselves, so only the chain's figure moves. On a patched copy
(``signoff sim signoff/mixer.toml model --corner tt``) the chain gave
-8.33 dB at +4 dBm against the model's unchanged -1.83 dB, so
gain_error_810_large_db moved from 0.78 to 6.50 dB, and every other model
row missed too (5.77 dB for model_810, 8.86 dB for model_302).

Attempts 2 and 3
~~~~~~~~~~~~~~~~

With the current layout, attempt 1 gives at ss_cold (``MODEL_JOBS=1 signoff
sim signoff/mixer.toml model --corner ss_cold``, model against the chain with
the extracted core):

=====  ====  =========  =============  ==========
LO     code  model dB   transistor dB  error dB
=====  ====  =========  =============  ==========
810    2     -0.491     -2.227         1.74
810    0     +0.055     -3.768         3.82
302    0     -0.835     -1.757         0.92
302    1     -1.322     -2.136         0.81
=====  ====  =========  =============  ==========

Before the attempts, the loss at ss_cold was split with design runs of the
chain and the core at 810 MHz, code 0 (ngspice on decks under build/, with the
bench's header and extracted core):

- **Sampler or follower.** The transistors lose 3.67 dB from the RF pins to
  the hold nodes and 0.09 dB in the followers. The model loses 0.44 dB to
  the hold nodes and gains 0.48 dB in its follower, because the follower
  transfer read from the 10 MHz run has a slope of 1.057 at vcm.
- **Not the pins.** With ideal sources on the RF pins in place of the 50 ohm
  source, the chain still loses 3.87 dB to the hold nodes.
- **Not the stack's conduction.** The unit stack driven by the recorded gate
  waves, with its pins held at vcm +- 20 mV, carries 5.2e-14 C/V per pulse
  against 4.4e-14 from the DC grid. The core in its LO path with both pins
  and hold nodes on sources carries 3.9e-13 C/V per pulse and path at DC,
  and 3.7e-13 at 2.43 GHz, against 3.5e-13 and 3.4e-13 from the table.
- **Pumped charge.** With the pins and hold nodes at vcm, the core takes
  45 fC from each hold node every LO period, which is not conduction. Left
  free, the hold nodes settle 60 mV below the pins (0.239 V in the chain
  run), where DC current flows across every stack. There, the charge per
  period moves by 1.15e-12 C/V with the hold voltage and by 0.35e-12 C/V
  with one pin, because the conductance rises as its low side falls. The
  stack then passes less than half of the pin's swing to the node.

**Attempt 2: the follower's static transfer from a DC sweep.** The 10 MHz
run was replaced by a DC sweep of the follower's input over 0.45 V either
side of vcm (benches/model_follower.inc, read by model::transfer). Its
slope at vcm is 0.999 at ss_cold. The ss_cold figures come from the bench's
block and chain runs (``MODEL_JOBS=2 signoff sim signoff/mixer.toml model
--corner ss_cold``). The bench's own model stage failed, because the model
source was changed during the run, and its 16 model runs were repeated with
the bench's table and settings.

=====  ====  =========  =============  ==========
LO     code  model dB   transistor dB  error dB
=====  ====  =========  =============  ==========
810    2     -1.039     -2.227         1.19
810    0     -0.496     -3.768         3.27
302    0     -1.380     -1.757         0.38
302    1     -1.865     -2.136         0.27
=====  ====  =========  =============  ==========

It helped every row but does not close model_810, so attempt 3 was made on
top of it.

**Attempt 3: the pumped charge.** A block run for each range
(benches/model_pump.inc) holds the core in its LO path at the range's best
code, with the RF pins on sources that follow vcm and both hold nodes on one
source stepped from 0.10 to 0.40 V in 50 mV steps, each held for two LO
periods after 20 ns of start-up. The charge that each hold node takes over
the second period of each step, less the DC conduction that the table's own
stacks give at that hold voltage and the run's pin voltage
(model::conduction_charge), is the pump (pump_axis, pump_0 and pump_1 in the
table). The model puts half of it into each hold node at every LO edge. At
ss_cold the pump is -38 to -62 fC per period (810 MHz, code 2) and -25 to
-69 fC (302 MHz, code 0). The pins were first left at rest behind the 50 ohm
source, as in the duty run, but the hold sources then pulled vcm down to
0.14 to 0.25 V. The two pump runs cost 35 and 60 ns of the LO path, less than
one chain run.

The pump holds the model's hold nodes near 0.25 V, and the gain falls
through the conductance's dependence on the channel voltages that the DC
grid already holds. For this attempt the table's prediction
(model::predict) linearized the stack at that level, with the pin and hold
sides' own slopes, and put the pump at the LO edge. At ss_cold, 810 MHz, it gives -5.10 dB (code 0) and
-3.28 dB (code 2) against the model's -4.62 and -3.13 dB.

ss_cold figures, from the same block and chain runs as attempt 2 and the two
pump runs of benches/model_pump.inc, with the model stage run as in attempt 2
(table with the pump added):

=====  ====  =========  =============  ==========
LO     code  model dB   transistor dB  error dB
=====  ====  =========  =============  ==========
810    2     -3.125     -2.227         0.90
810    0     -4.622     -3.768         0.85
302    0     -2.232     -1.757         0.48
302    1     -2.615     -2.136         0.48
=====  ====  =========  =============  ==========

At tt (``MODEL_JOBS=2 signoff sim signoff/mixer.toml model --corner tt``,
the whole bench) the pump is -53.7 fC (810 MHz) and -51.4 fC (302 MHz) at
0.25 V. model_compression is met at last, with a drop of 1.280 dB against
1.392 dB on transistors (0.11 dB). However, the model now lies below the
transistors at 810 MHz, and model_810 misses at tt:

=====  ======  =========  =============  ==========
LO     code    model dB   transistor dB  error dB
=====  ======  =========  =============  ==========
810    0       -2.474     -1.323         1.15
810    1       -2.587     -1.528         1.06
302    0       -1.519     -1.161         0.36
302    1       -1.777     -1.361         0.42
810    0, +4   -3.754     -2.714         1.04
=====  ======  =========  =============  ==========

Attempt 3 moves the right way at ss_cold and for compression, but it takes
too much at tt, so its code was reverted and the committed model is
attempt 2. The ff_hot bench was not run with it. What it leaves out, and
what should come next:

- The pump is taken at the best code and used for every code, while the
  design runs at ss_cold show it steeper at code 0 than at code 2.
- The pump run holds the hold nodes at DC, whereas in the chain they kick by
  about 10 mV at each LO edge. In a design run with free hold nodes and the
  pins on sources, a 20 mV step on one pin moved its hold node by 8.8 mV,
  where the held run's slopes give 6.1 mV.
- The model puts the pump in at the LO edge as a step, while the core takes
  it across the gate edges, inside the pulse.
- The table's prediction still differs from the model by 0.15 to 0.5 dB with
  the pump, so tests/model_tb.test would need a closer prediction first.

Attempt 2 at tt (``MODEL_JOBS=2 signoff sim signoff/mixer.toml model
--corner tt``, the whole bench, model against the chain with the extracted
core):

=====  ======  =========  =============  ==========
LO     code    model dB   transistor dB  error dB
=====  ======  =========  =============  ==========
810    0       -1.002     -1.323         0.32
810    1       -1.303     -1.528         0.22
302    0       -1.089     -1.161         0.07
302    1       -1.354     -1.361         0.01
=====  ======  =========  =============  ==========

model_810_large is met (0.92 dB), and model_compression still misses: the
model's gain drops 0.789 dB from -20 to +4 dBm against 1.392 dB on
transistors (0.60 dB). The committed tables of tt and ss_cold are those of
the two attempt 2 bench runs above, and the ff_hot table comes from the
block runs alone (``signoff sim review/review.toml model_params --corner
ff_hot``). The ff_hot bench was not run with
attempt 2, so ff_hot is not yet shown to hold, and model_810 at ss_cold and
model_compression at tt stay open. The pumped charge of attempt 3 is the
likely cause of both.

Settling of the LO path
-----------------------

``make settle`` prints code 0's ON time (ga0 rising to gb0 falling) and the
pulse-end skew t(gb0 falls) - t(gb180 falls) - T/2 for every LO period from
start-up, with no mismatch, at 810 MHz and range 0 (``signoff sim
review/review.toml settle --corner tt,ss_cold``, extracted core). It also fits
time constants to the period means of vbs, of the reference node of its
mirror (sref) and of the largest trim plate of each line.

- **Slow starving bias and trim plates.** The node edges pump vbs, whose mean
  rose from 0.281 to 0.324 V after start-up with a time constant of 9.7 ns,
  while the trim plates of the line that starts with its node high settled
  from 0.40 V with 14 to 16 ns. At 30 ns, where every chain bench starts to
  read, code 0 was 2.4 ps (tt) and 3.3 ps (ss_cold) short of its final
  145.22 and 117.49 ps, and the skew was still -0.85 ps (tt) and -2.39 ps
  (ss_cold). The ON time came within 0.2 ps of its final value only after
  57 and 69 ns.
- **Fix.** The vbs diode went from two starving fingers at 76 uA to five at
  189 uA, and each leaker from 15 um to 7 um long at the same gate area (W/L
  4.6 times larger). The gate area is kept because the leaker's channel is
  part of the plate's load on the starved node at code 0. The time constants
  fell to 4.0 ns (vbs) and 3.6 to 3.7 ns (plates) at tt and ss_cold. At
  30 ns code 0 is now within 0.22 ps (tt) and 0.23 ps (ss_cold) of its final
  142.49 and 114.04 ps, and the skew is 0.018 and 0.026 ps against a final
  0.008 and 0.006 ps.
- **Tried on the way.** Four fingers at 152 uA with 8 um leakers gave 4.9 ns
  and 4.6 ns, too close to the plan's 5 ns. With five fingers and the 7 um
  leakers the settled code 0 at tt moved steeply with the diode current:
  147.33, 144.26, 142.49 and 141.31 ps at 185, 188, 189 and 190 uA. At
  188 uA code 0 took 13.53 % of the 810 MHz period at ss, 1.32 V, 85 C, short
  of the plan's 1.5 points inside the 15 % row. 190 uA shortens every code
  by about 2 % more, which the long end at ff, 1.08 V (26.84 % at 188 uA,
  302 MHz) could not spare, so the diode runs at 189 uA. The duty benches
  were not run at 190 uA.
- **Duty after the change.** The shortest and longest ON times are below
  (``signoff sim signoff/mixer.toml duty_810 --corner ss_cold`` and
  ``duty_302 --corner ss_cold`` and ``--corner ff_hot``, extracted core).
  Before the change the two crossings that bound the rows gave 13.41 %
  (810 MHz, ss, 1.32 V, 85 C) and 26.48 % (302 MHz, ff, 1.08 V).

  ====================  ========  ========  ========
  corner                LO        low       high
  ====================  ========  ========  ========
  ss_cold               810 MHz   9.23 %    41.72 %
  ss, 1.32 V, 85 C      810 MHz   13.38 %
  ss_cold               302 MHz   12.90 %   40.51 %
  ss, 1.32 V, -40 C     302 MHz   13.34 %
  ff_hot                302 MHz   11.84 %   27.81 %
  ff, 1.08 V, 85 C      302 MHz             26.61 %
  ====================  ========  ========  ========

- **Power.** The larger diode and its sink draw 113 uA more. Power at code 0
  went from 5.81 to 5.95 mW against the specification's 6 mW (``signoff sim
  signoff/mixer.toml power --corner tt``, extracted core), so little is left
  for a faster bias.
- **Skew.** Over the 20 committed samples the pulse-end skew went from
  1.92 ps rms (sigma 1.96 ps, mean -0.23 ps) to 1.97 ps rms (sigma 2.01 ps,
  mean -0.19 ps), and the starved stage's share from 0.97 to 0.91 ps rms
  (``make review-r3``, tt, extracted core, before and after the change).
  Single samples moved by -0.30 to +0.44 ps, the largest on the samples
  with the largest skew. Since the starved stage gives less, the rise of
  0.04 ps comes from the other stages, and its cause is not known yet.
- **Remaining slow part.** After the fast settling a tail of about 0.25 ps in
  the ON time decays with some 20 ns, so code 0 is within 0.2 ps of its
  final value from 31.5 ns on. The skew does not show it, because both lines
  share vbs.

Settled rejection bench
-----------------------

h2_rejection runs both tones in one transient. 1.63 GHz is read from 30 to
130 ns, and 2.44 GHz from 140 to 240 ns after a change of tone at 130 ns.
The small tone goes first, so that what is left of the large IF after the
change is no error on it. The bench also prints the pulse-end skew at the
stack gates (t(gb0 falls) - t(gb180 falls) - T/2) averaged over the first and
the last 20 ns of the span that it reads, and the row h2_skew_drift holds
their difference at 0.1 ps. The arithmetic is in tcl/h2.tcl.

- **Wait after the change of tone.** In one run with no mismatch (``signoff
  sim signoff/mixer.toml h2_rejection --corner tt --samples 0``, extracted
  core, diode at 188 uA), the 2.44 GHz gain read from 132, 134, 136, 138 and
  140 ns gave -1.3607, -1.3596, -1.3588, -1.3583 and -1.3581 dB. function,
  which reads the same tone from 30 ns after start-up, gave -1.3581 dB on
  the same circuit. The 10 ns wait is therefore settled to better than
  0.001 dB.
- **Figures with no mismatch.** -1.336 dB at 2.44 GHz, -66.783 dB at
  1.63 GHz and 65.45 dB of rejection. The skew moved from 0.026 ps in the
  first 20 ns to 0.005 ps in the last (same command, diode at 190 uA).
- **First ten samples.** The committed seeds 1 to 10 gave 30.68 dB at worst
  (sample 9) and a median of 37.54 dB, and the skew drift was 0.012 ps at
  most (``signoff sim signoff/mixer.toml h2_rejection --corner tt --samples
  10``, extracted core). Samples 11 to 20 were not run.
- **Run time.** The transient is 240 ns against the chain run's 130 ns. One
  h2 run took 246 s while a function run took 137 s beside it, so a sample
  costs 1.8 chain-run units. That is more than the plan's 1.6, because the
  two 100 ns windows and the 30 ns start alone are 1.77 times the chain
  run's span. It replaces two chain runs a sample.
- **KLU.** ``.option klu`` in the same deck took 253 s against 256 s
  without it (the two run side by side), with every figure the same to the
  printed digits, so it was not kept.

Settled rejection on the repaired core
--------------------------------------

- **The settled row missed on the committed seeds.** With the faster
  starving bias, the repaired core and both tones in one settled transient,
  h2_rejection gave 28.52 dB at worst (sample 9) and 36.67 dB at the median
  over the committed seeds (``signoff sim signoff/mixer.toml h2_rejection
  --corner tt``, extracted core), where the CI run before this round gave
  30.98 dB. The skew drift stayed at 0.014 ps or less, so the window is
  settled and the miss is the skew itself: the pulse-end skew is 2.05 ps rms
  (``make review-r3``, 20 samples, tt, extracted core, same circuit),
  against 1.92 ps before this round and the plan's 1.2 ps. The repaired core
  adds dummies and writes its drivers finger by finger, so the same seeds
  draw other values for many devices.
- **Edge devices one instance a finger (tried, not kept).** The LO buffer
  and the delay line write their multi-finger devices (xp_p2, xp_restore2,
  xp_restore3, the replica and others) as one instance, which draws one L
  error for all fingers. Written one instance a finger, as the core's drivers
  are, h2_rejection gave 29.72 dB at worst (sample 16) and 38.20 dB at the
  median (same command), but the change redrew most samples (sample 9 went
  to 43.3 dB and sample 16 from 32.2 to 29.7 dB), so the worst of 20 still
  rested on the seeds. The separate drains of the fingers also raised power
  at code 0 to 6.13 mW and at code 15 to 6.38 mW (``.ci/run`` on a clean
  clone at commit 5bfaafe), above the 6 mW row, so the change was reverted.
  The row keeps its 28.52 dB and is listed.
- **Open.** The row is listed in signoff/pending. Only a smaller skew fixes
  it for any seed set: the starved stage's 0.94 ps against its 0.5 ps and
  the first restorers' matching are the largest known parts (restorer_matching
  and lo_skew_budget).

Device shares and two-finger instances
--------------------------------------

``make skew-shares`` (review/skew_shares.tcl, which replaces ``make
l-shift``) moves each device on the phase-0 path by one sigma of the kit's
mismatch, one device at a time: by 2 nm of L on one instance, counted once
for each instance, and by its threshold sigma, 3.9 mV um (NMOS) or
2.2 mV um (PMOS) over the square root of its whole area, through a source in
series with its gate. It prints each device's share of the phase-to-phase
skew of the pulse ends (sqrt(2) times the root sum of squares of its two
shifts), the starved stage's share, and each device's share of the skew of
the pulse starts. The runs are on the schematic core at tt, code 0 (``make
skew-shares``).

- **Shares before this change.** Pulse ends 2.14 ps in all, 1.54 ps from L
  and 1.49 ps from thresholds; pulse starts 2.83 ps. The largest shares of
  the ends: xp_restore2 0.94 ps (L: 0.64 ps a phase for 2 nm at 0.4 um,
  through the slow edge of node a), the LO buffer's xn_p1 0.92 ps
  (threshold: 4 um at 0.13 um has 5.4 mV), xn_restore1 0.79 ps (the
  restorer's trip), xn_restore3 0.71 ps (threshold), the LO buffer's xp_p2
  0.67 ps (L), xp_restore3 0.56 ps (L), the core's xp_b0_1 0.54 ps and
  xn_b0_2 0.39 ps, and xn_in 0.35 ps. The starved stage gave 0.96 ps.
- **Attempt 3 on the settled rejection, kept: two-finger instances and a
  larger first LO-buffer NMOS.** The LO buffer's and the delay line's
  multi-finger devices on both gates' paths are written as instances of two
  fingers, which share their drain as drawn fingers do, so the junctions
  stay those of one multi-finger instance while the L errors average over
  the instances (xp_p2 six instances; xp_restore2, xp_restore3,
  xp_replica2, xp_replica3 and xn_reset four; xn_restore1 three; xp_slow
  five; xp_fast seven; xn_restore3 and xp_replica1 two). The LO buffer's
  first NMOS went from 4 um at 0.13 um to 3 x 4 um at 0.26 um (2.2 mV); its
  gate load falls on the LO source, not on the supply. The narrower fingers
  lengthened code 0, and xp_replica1 went from 7.5 um to 2 x 3.3 um, which
  puts code 0 at 142.9 ps at tt (``signoff sim review/review.toml lo_skew
  --corner tt``, extracted core; 142.2 ps before). The duty benches give the
  other corners.

  The shares are now 1.54 ps for the pulse ends (0.88 ps from L, 1.27 ps
  from thresholds) and 2.18 ps for the starts. The 20-sample skew of the
  pulse ends is 1.47 ps rms (mean -0.14 ps, standard deviation 1.51 ps;
  starved stage 0.99 ps) against 2.05 ps before (``make review-r3``,
  extracted core). New instances draw the later devices' mismatch afresh, so
  20 samples give the rms within about 16 %; the shares are the steadier
  figure. h2_rejection gives 33.07 dB at worst (sample 14) and 42.10 dB
  median on the committed seeds, with the skew drift at 0.011 ps or less
  (``signoff sim signoff/mixer.toml h2_rejection --corner tt``, extracted
  core), so the row is met. Power at code 0 is 5.95 mW and at code 15
  6.24 mW (``signoff sim signoff/mixer.toml power --corner tt``).
- **Trims on the way to the replica's width.** Code 0 at tt (``signoff sim
  review/review.toml lo_skew --corner tt``, extracted core, no mismatch):
  xp_replica1 at 7.0 and 6.5 um gave 137.6 and 129.2 ps against 145.1 ps
  at 7.3 um with the replica in one instance a device; written as two
  instances, 2 x 3.5, 2 x 3.7 and 2 x 3.3 um gave 149.5, 155.3 and 142.9 ps,
  and 2 x 3.5 um gave 110.1 ps at ss_cold and 164.8 ps at ff_hot. Copying
  xn_restore3 at 0.2 um into xn_replica3 gave 136.9 ps, xp_restore2 as two
  instances of 4 um fingers 151.8 ps, and xn_in left as it was 149.5 ps
  (each against 148.4 ps with the first set of changes).
- **Left.** The largest shares of the ends are now the restorers'
  thresholds: xn_restore3 0.75 ps and xn_restore1 0.74 ps, then the core's
  xp_b0_1 0.55 ps. Of the starts: xp_replica1 1.29 ps, the core's xn_a0_1
  1.00 ps and xn_replica2 0.99 ps, all short NMOS or the replica's slow
  first stage. A larger xn_restore3 costs supply power on node b (below),
  and the core's drivers are drawn.
- **Tried on the way, not kept.** xn_in and xn_restore3 at 3 x 4 um and
  0.2 um (2.5 mV) brought the end shares to 1.38 ps and the 20-sample skew
  to 1.28 ps rms, and h2_rejection to 31.18 dB at worst (sample 7) on the
  committed seeds, with the replica as it was. But power at code 0 rose to
  6.03 mW, over the 6 mW row, and xn_restore3 at 0.2 um shortened code 0 at
  ss_cold from 113.0 to 97.6 ps. xp_in at 8 um brought power back to
  5.91 mW, because the node is reset later and holds the starving current
  for less of the period, but at ss_cold node a then had no time to recover
  between the reset and the next ramp, and code 0 formed no pulse (``signoff
  sim review/review.toml lo_skew --corner ss_cold``). xp_restore3 at
  2 x 4 um saved 0.08 mW but shortened code 0 at tt by 24 ps. With
  xn_restore3 at 2 x 4 um and 0.13 um and the replica still one instance a
  device, the skew was 1.40 ps rms and h2_rejection 32.24 dB at worst
  (sample 9), 41.39 dB median; writing the replica as two-finger instances
  took the starts' shares from 2.66 to 2.18 ps and the worst to 33.07 dB.
- **Final figures.** With the reset device at two instances of 10 um (see
  the next section), which draws the samples anew, h2_rejection gives
  33.45 dB at worst (sample 18) and 40.95 dB median on the committed seeds,
  and 31.55 dB (sample 20006) and 38.80 dB with ``--seed 2``, with the skew
  drift at 0.014 ps or less (``signoff sim signoff/mixer.toml h2_rejection
  --corner tt``, with and without ``--seed 2``, extracted core).

Reset device and the delay line's fault after the two-finger instances
----------------------------------------------------------------------

- **The starved node's reset rose above its row.** In the clean-clone CI run
  at 943be07 the node stood 51.13 mV above vss at a ramp-starting edge at
  ss_cold, against the 50 mV of the row duty_810_reset. The reset device was
  then four instances of 5 um in two 2.5 um fingers. Run at ss_cold with the
  same 20 um (``signoff sim signoff/mixer.toml duty_810 --corner ss_cold``),
  one instance of five 4 um fingers, as before, gave 47.34 mV, two instances
  of two 5 um fingers 46.32 mV, and four instances of 6 um 39.33 mV; the
  narrow fingers hold the node less firmly. The last moved code 0 at ss,
  1.32 V, 85 C from 13.45 to 13.97 % of the period, since it loads the
  node more, so the reset device is now two instances of 10 um in 5 um
  fingers. It gives 44.34 mV at tt, 46.32 mV at ss_cold and 46.63 mV at
  ff_hot (``signoff sim signoff/mixer.toml duty_810 --corner C``, extracted
  core as load), against 46.83, 51.13 and 48.41 mV with the narrow
  fingers. Power at code 0 is 5.96 mW (``signoff
  sim signoff/mixer.toml power --corner tt``).
- **The planted delay-line fault stopped applying.** tests/faults/
  delay_polarity.patch named the last restorer's former one-instance
  devices, so in the same CI run its patch failed and the fault was an
  error. The patch now moves the gates of all six instances of the last
  restorer from node b to node a. On a patched copy of the committed
  circuit the chain gives -10.36 dB at tt (``signoff sim signoff/mixer.toml
  function --corner tt``), so function_tt fails as the fault expects. The
  whole fault check was not run again.
- **The duty map's margin at the crossings shrank.** In the same CI run code
  0 at 302 MHz took 14.12 % at ss, 1.32 V, -40 C and 13.83 % at ss_cold,
  and at 810 MHz 13.52 % at ss, 1.32 V, -40 C, against 13.34, 12.89 and
  13.41 % before, so the plan's 1.5 points inside the 15 % rows are missed
  at 302 MHz. The first restorer's NMOS now has 2 um fingers instead of
  6 um ones, which raise its trip point, and range 1's slower ramp turns
  that into more time. The replica was trimmed for range 0's code 0 at tt.
  It is listed as duty_crossing_margin. Going back to wide fingers for that
  device gives up part of its L averaging; this was not tried.

The LO buffer's duty at ss, 1.08 V, 85 C
----------------------------------------

- **Codes 0 to 4 formed no pulse at one crossing.** ``make crossings`` on
  the final circuit gave -52.35 dB at code 0 at ss, 1.08 V, 85 C, where the
  circuit before this round gave -7.87 dB, and the duty_810 bench stopped
  there because the hold-side gate never rose. Read from the same duty run,
  codes 0 to 4 form no pulse and codes 5 to 15 take 8.7 to 39.8 % of the
  period. The same crossing at 302 MHz, and every other crossing, form
  every pulse.
  The chain gives -3.14 dB at code 7 and -4.33 dB at code 8 there (the
  crossing's function deck with the code changed), so the gain after trim
  is met.
- **Cause.** A run of the LO path with the core as load at that crossing
  (code 0, 30 ns, internal nodes saved) showed ck0 high for 709 of the
  1235 ps, against 656 ps with the LO buffer of 2e7a465. The first stage's
  NMOS, now 3 x 4 um at 0.26 um, pulls a0 down faster than the 12 um PMOS
  pulls it up, so ck0 rises early and falls late. The starved node then
  stays below the first restorer's trip for 505 ps instead of 572 ps, and
  the restorer's output, charged by its 6 um PMOS into the gates of the
  second restorer, reaches only 0.71 V before the next ramp pulls it down,
  so dl0 never rises. The delay line of 2e7a465 with the committed LO
  buffer fails the same way, and the circuit of 2e7a465 forms a 71.7 ps
  pulse.
- **Attempts**, each the same 30 ns run at the crossing for ck0's high
  time and code 0's ON time, and ``signoff sim signoff/mixer.toml power
  --corner tt``'s deck with the cell swapped for power at code 0 (5.96 mW
  with the committed cells):

  - first stage's NMOS 2 x 4 um at 0.26 um: ck0 high 688 ps, still no
    pulse;
  - first stage's PMOS 3 x 6 um: 666 ps, code 0 66.5 ps, 6.01 mW;
  - first stage's PMOS 4 x 6 um: 644 ps, code 0 94.3 ps, 6.05 mW. In the
    duty_810 bench on a copy it gave 7.65 % at code 0 and a reset of
    48.71 mV at the crossing, 47.67 mV at ff, 1.08 V, 85 C (51.33 mV with
    the committed cells) and every row met at ss, 1.32 V, -40 C;
  - NMOS 2 x 4 um with PMOS 3 x 6 um: 645 ps, 92.6 ps, 6.02 mW, and with
    PMOS 4 x 6 um: 623 ps, 106.4 ps, 6.05 mW;
  - a 2 um or 4 um PMOS that pulls the first restorer's output up while
    the delay line's input is low: 6.06 and 6.16 mW, since it fights the
    restorer's NMOS until the node has reset.

  Every cure lengthens the reset at tt as well, and the starving current
  flows through the reset device for as long as the reset lasts, so power
  at code 0 follows the reset's share of the period and misses the 6 mW
  row. None was kept. Both crossing cases are listed in signoff/pending
  (duty_810_ss_1v08_85c, duty_810_reset_ff_1v08_85c) until the LO path's
  next change takes power down (power_budget), which leaves room for a
  first stage whose rise and fall match.

CI time in chain-run units
--------------------------

The budget is kept in chain-run units: one 130 ns chain run at tt with the
extracted core, timed in the same CI run (review/run_times.tcl, printed by
``.ci/run``). The clean-clone run before this round took about 115 units.

- **Attempt 1, fewer runs.** gain_2g4 and gain_915 run the best code of
  benches/best_codes.dat (6 runs, against 19 for the searches), icp1db runs
  three levels side by side, the model bench holds its codes for less time
  with the faster bias and runs the model at codes 0 to 7 only, and the duty
  benches hold code 0 for about 30 ns. Both configurations run side by side.
  The ``.ci/run`` at commit 5bfaafe took 93.4 units in all and 11.4 units of
  wall time (40 minutes on 8 cores), with 26.4 for h2_rejection, 26.2 for
  the model bench and 4.9 for its fault.
- **Attempt 2, KLU.** In the core bench with wire resistance (about a
  thousand nodes) KLU took a tt run from 9.0 to 4.0 minutes with the same
  figures, and is kept there. In the h2 deck it took 253 s against 256 s
  with the same figures, so it was not kept in the chain decks.
- **Attempt 3, both tones in one transient.** h2_rejection reads 1.63 GHz
  and then 2.44 GHz after one start-up, 1.8 units a sample against 2.0 for
  two runs. The plan's 1.6 is out of reach, because the two 100 ns windows
  and the 30 ns start alone are 1.77 times a chain run's length.
- **Attempt 4, the model's stack grid alone and shorter codes at 302 MHz.**
  The model bench's grid of unit-stack currents (196 DC sweeps) ran in the
  same deck as the whole extracted core, which it needs only for the hold
  capacitance, so every point solved the core too. That took about 2.5
  minutes a corner in the CI run at 5bfaafe. The grid now runs with the unit
  stack alone (benches/model_core.inc) and the hold capacitance in a deck of
  its own (benches/model_hold.inc). In ``make model-params CORNER=tt`` the
  grid took seconds, and the table's hold capacitance, conductance grid and
  follower lines came out the same to the printed digits as the committed
  ones. duty_302 holds each code after the first for 3 LO periods instead
  of 4 (9.9 ns), which shortens its run by a fifth. On the same circuit at tt
  and its three crossing settings (``signoff sim signoff/mixer.toml
  duty_302 --corner tt``, segment 4 and segment 3 side by side) every figure
  moved by 0.003 points or less and the reset level by 0.03 mV. duty_810
  keeps 4 periods, since 3 periods there are 3.7 ns, less than the leakers'
  time constant, and it was not tried.
  The clean-clone ``.ci/run`` at 943be07 took 96.8 units in all and 11.7
  units of wall time (48.7 minutes), with the unit at 4.15 minutes against
  3.50 before: h2_rejection 28.5 units, the model bench 31.8 and its fault
  5.1, the duty benches 15.1. The LO path written as two-finger instances
  has 14 more devices in the LO buffer and 27 more in each delay line,
  which slows every run with the LO path, and most the duty runs, where the
  LO path is a larger part of the circuit. The spans that review/run_times.tcl
  counts also hold the waits of runs that share the cores, so the units
  move by several from run to run.
- **Open.** The clean-clone ``.ci/run`` at 5c4f8a8, with the same runs as
  at 943be07 and the delay line's fault running again, took 84.4 units in
  all and 10.3 units of wall time (46.0 minutes), with the unit at 4.45
  minutes: h2_rejection 27.3 units, the model bench 24.0 and its fault 4.3,
  the duty benches 12.2. Nothing was changed to cut time between the two
  runs, so the 12 units between them are the noise of a ratio taken under
  load, and cpu_budget stays listed until the total holds with margin.
  In the run at 5bfaafe the unit took 3.50 minutes, against 2.2 minutes on an
  idle machine, because both configurations and the model bench's own
  runs shared the cores, so the units are a ratio under load. The model
  bench and h2_rejection are the next places to look: the model bench
  starts late among the benches and is the longest serial chain of the run.
