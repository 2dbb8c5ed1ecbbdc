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
  times. At ss_cold the step is still 1.47 times, and range 0 misses its
  corner limits (see signoff/pending).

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
