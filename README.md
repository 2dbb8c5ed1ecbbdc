# x3 sub-sampling mixer on IHP SG13G2

Hard IP for the I channel of a low-IF receiver at 2.44 GHz and 915 MHz. The
mixer is a double-balanced passive sampler that converts the third LO
harmonic, so the synthesizer runs at 810 MHz (2.44 GHz band) or 302 MHz
(915 MHz band). Each of the four mixing paths is a stack of two series
sg13_lv_nmos switches on one diffusion. The hold-side switch is gated by the
LO through a replica of the delay line's fixed stages (ref), and the RF-side
switch by the delay line's inverted, delayed copy (dl), so the sampling pulse
exists only inside the stack and no AND gate or pulse shaper is needed. The
pulse lasts as long as the starved stage's delay, which a 4-bit capacitor
trim and a range pin set. Two PMOS-input Miller op-amps buffer the hold
capacitors to the IF outputs. The switch-and-hold core with its final LO
drivers is drawn (layout/mixer_core.tcl) and every chain bench simulates its
extraction.

```
 rf_p, rf_n ── rf_input (50 ohm each to vcm) ─────────────────┐
                                                              ▼
 lo_p ─ lo_buffer ─ ck0 ─── delay_line ─ ref0 ──────► ┌──────────────┐ hold_p ─ opamp ─ out_p
                                       └ dl0 ───────► │  mixer_core  │
 lo_n ─ lo_buffer ─ ck180 ─ delay_line ─ ref180 ────► │  (drawn)     │ hold_n ─ opamp ─ out_n
                                       └ dl180 ─────► │  drivers,    │
 trim0..trim3, range ─► both delay lines              │  4 stacks,   │
 iref (10 uA) ─ bias ─ vbs (shared starving bias),    │  2 x 1 pF    │
                       vbo, vcm                       └──────────────┘
```

## Results

The chain figures simulate the drawn core's extraction (capacitance only)
with the other blocks as schematics with estimated wire loads; signoff's own
table calls these rows "met on the schematic", because the blocks around the
core are not drawn. Each row names its run. "CI 5c4f8a8" is the clean-clone
`.ci/run` at commit 5c4f8a8, whose circuit is the committed one; "final"
runs are `signoff sim` of the row's bench on the committed circuit. The
worst corner is given.

| row | limit | figure | where | run and source | status |
|---|---|---|---|---|---|
| function_tt: chain gain at code 0, 2.44 GHz | at least -6 dB | -1.31 dB | tt | CI 5c4f8a8, extracted core | met |
| function: the same at every corner | at least -6 dB | -4.13 dB | ss_cold | CI 5c4f8a8, extracted core | met |
| gain_2g4: gain at the best code, 2.44 GHz | at least -6 dB | -2.26 dB (code 2) | ss_cold | CI 5c4f8a8, extracted core | met |
| gain_915: gain at the best code, 915 MHz | at least -6 dB | -1.89 dB (code 0) | ss_cold | CI 5c4f8a8, extracted core | met |
| duty_810_low: shortest ON time, 810 MHz | at most 15 % | 12.95 % | ff_hot | CI 5c4f8a8, extracted core as load | met |
| duty_810_high: longest ON time, 810 MHz | at least 25 % | 31.73 % | ff_hot | CI 5c4f8a8, extracted core as load | met |
| duty_302_low: shortest ON time, 302 MHz | at most 15 % | 13.83 % | ss_cold | CI 5c4f8a8, extracted core as load | met |
| duty_302_high: longest ON time, 302 MHz | at least 25 % | 28.70 % | ff_hot | CI 5c4f8a8, extracted core as load | met |
| icp1db: input 1 dB compression, 2.44 GHz | at least -2 dBm | at least +1.97 dBm (linear between the -2 and +4 dBm runs, a lower bound) | tt | CI 5c4f8a8, extracted core | met |
| h2_rejection: 1.63 GHz below 2.44 GHz, worst of 20, settled | at least 30 dB | 33.45 dB (median 40.95 dB; 31.55 dB with `--seed 2`) | tt | CI 5c4f8a8 (the `--seed 2` run final), extracted core | met |
| power: total at code 0, 810 MHz LO | at most 6 mW | 5.96 mW | tt | CI 5c4f8a8, extracted core | met |
| follower_phase_margin | at least 60 deg | 71.8 deg | ff_hot | CI 5c4f8a8, schematic | met |
| core_gain_2g4: core alone (signoff/mixer_core.toml) | at least -6 dB | -2.41 dB | ss_cold | CI 5c4f8a8, extracted with resistance | met |
| model_810: model against transistors at the best code | at most 1 dB | 1.20 dB | ss_cold | CI 5c4f8a8, model against extracted core | missed, listed |
| model_302: the same, 302 MHz LO | at most 1 dB | 0.28 dB | ss_cold | CI 5c4f8a8, model against extracted core | met |
| nf_ssb (stretch, an estimate from ON-state .noise) | at most 18 dB | 21.9 dB | ss_cold | CI 5c4f8a8, extracted core | missed (17.8 to 21.9 dB over the corners) |

The settled h2_rejection is met on the committed seeds (33.45 dB at sample
18, `signoff sim signoff/mixer.toml h2_rejection --corner tt`) and on a
second seed set (31.55 dB with `--seed 2`). The skew at the stack gates
drifts by at most 0.014 ps over the window that the bench reads, so the
figure is settled. The pulse-end skew is 1.33 ps rms over 20 samples
(`make review-r3`, tt, extracted core, committed circuit) against the plan's
1.2 ps, so the margin still rests in part on the samples drawn
(lo_skew_budget is listed). `make skew-shares` prints each device's share
of it.

At the crossing of ss, 1.08 V and 85 C (`make crossings`, extracted core,
committed circuit) trim codes 0 to 4 of the 810 MHz range form no sampling
pulse, and codes 5 to 15 span 8.7 to 39.8 % of the period. The LO buffer
keeps ck0 high for 709 of 1235 ps there, so the first restorer has too
little of the reset to recover; a longer reset costs power, which stands at
5.96 of the 6 mW at tt. At ff, 1.08 V, 85 C the starved node's reset reaches
51.33 mV against the 50 mV of a row of the project's own. Both are listed in
[signoff/pending](signoff/pending) with the attempts.

The drawn core passes DRC and LVS and ends `SIGNOFF PASS` in its own
configuration, with its rejection at 64.0 dB or more with no mismatch (a row
of the project's own at 55 dB). signoff/mixer.toml cannot end `SIGNOFF
PASS` yet: model_810 and rows of the project's own (the model's second code
and compression, and power at code 15) miss and are listed in
[signoff/pending](signoff/pending) with their figures and attempts, so its
best verdict is `SIGNOFF OPEN`. The clean-clone CI run at 5c4f8a8 ended
224 passed, 0 failed: mixer_core `SIGNOFF PASS` with its layout fault
caught, and mixer `SIGNOFF OPEN` with both planted faults caught and only
listed rows missing. It took 46.0 minutes on 8 cores, 10.3 chain-run units
of wall time and 84.4 in all, against the plan's 14 and 90; the run before
it (943be07) took 96.8 units, so the total moves by more than its margin
from run to run (cpu_budget stays listed). The datasheet in
[doc/datasheet.rst](doc/datasheet.rst) gives every corner, the ON time of
every code, the best trim codes, the model and the crossings, and
[doc/design_review.rst](doc/design_review.rst) the review's findings with
the runs that cover them.

## Set-up

The project needs these tools on the PATH:

- `signoff`, the project's sign-off command, which judges every row of the
  specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF
  OPEN` means that everything that failed is on the pending list.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT`
  (`$PDK_ROOT/ihp-sg13g2`).
- Magic, netgen and KLayout, for the drawn core (`make layout` and the
  core's sign-off).
- tclsh 8.6 with tcltest, GNU make and patch.
- Icarus Verilog (`iverilog -g2012` and `vvp`) for the real-number model.
- gnuplot, only to redraw the datasheet's plots (`doc/plots.tcl`).

Two commands cover normal use:

```
make demo     # whole chain at tt, code 0, prints its gain
make check    # what CI runs: the measurement tests, then the layout and signoff run on both configurations
```

`make check` runs `signoff run` on signoff/mixer_core.toml (the drawn core:
DRC, LVS, extraction and its own row) and then on signoff/mixer.toml (every
row of the specification, with the core's extraction in every chain bench).

`make demo CORNER=ss_cold` runs the chain at another corner, and builds the
layout first where it is missing. `make layout` writes
build/layout/mixer_core.gds and `make layout-png` redraws
doc/mixer_core_layout.png from it. `make test` runs the measurement tests and
the model's SystemVerilog testbench alone.

The gain rows run the best trim code that benches/best_codes.dat gives for
the corner and range. `make trim-search` runs the neighbour search at the
three corners in both ranges and rewrites that table. The other design runs
are `make settle` (code 0's ON time and the phases' skew for every LO period
from start-up), `make review-r1`, `make duty`, `make review-r3`, `make
review-r5`, `make starving`, `make starving-shift`, `make skew-shares`, `make
restorer-trip` and `make crossings` (`CROSSINGS="ss_bcs ff_wcs"` runs some of
them). Their results are in [doc/design_review.rst](doc/design_review.rst)
and the datasheet.

## Model

model/ssmix.sv is the mixer's real-number model for Icarus (`iverilog
-g2012`), pin for pin with the IP. It reads a parameter table for its corner,
model/params/CORNER.params, given by its TABLE parameter or by
`+ssmix_table=PATH`. `make model-params CORNER=tt` writes the table from the
block runs (the duty run's gate waves of every code, the unit stack's DC
conductance over both gates and both channel voltages, the hold capacitance
and the follower's pole and DC transfer), and `make model-sweeps
CORNER=tt` runs the model's long sweeps with it.

| port | type | function |
|---|---|---|
| rf_p, rf_n | real input | EMF of the RF source per side, behind its 50 ohm and the 20 pF DC block; the model forms the pin voltage itself |
| lo_p, lo_n | logic input | LO pins |
| trim0 to trim3, range | logic input | trim code and range, as on the IP |
| out_p, out_n | real output | IF outputs in V, NaN while any logic input is unknown |

## Pins

| pin | direction | function |
|---|---|---|
| rf_p, rf_n | input | RF, 100 ohm differential termination, biased at vcm inside |
| lo_p, lo_n | input | complementary rail-to-rail LO square wave at f_RF / 3 |
| trim0 to trim3 | input | static duty trim code, trim3 is the MSB |
| range | input | static, 0 for the 810 MHz LO and 1 for the 302 MHz LO |
| iref | input | 10 uA reference current into the cell |
| out_p, out_n | output | IF at vcm, each side drives 1 pF and 10 kohm to vss |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top cell ssmix |
| benches/ | ngspice decks and Tcl command benches, one a row |
| tcl/ | measurement code (correlation gain, crossings, ON time, picks, compression, trim search, settling) and the model's table and runner |
| model/ | the real-number SystemVerilog model of the mixer and its parameter table for each corner |
| layout/ | the Magic script that draws mixer_core from the kit's device generators |
| signoff/ | the locked limits, the two sign-off configurations and the pending list |
| review/ | design runs for the review's findings, the crossings and the corners of the project's own |
| tests/ | tcltest tests of the measurement code and the model, the model's SystemVerilog testbench, test inputs and planted faults |
| doc/ | datasheet, design review, design notes and the plots with their scripts |
