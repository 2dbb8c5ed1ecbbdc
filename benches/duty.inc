.csparam flo = {flo}
.csparam lstep = {lstep}
.csparam tstop = {(settle + codes * segment) / flo}
.include benches/lo_drive.inc

* TRIM CODE COUNTING UP
* The bias under the starving gates settles with a time constant near 4 ns after
* start-up, so code 0 holds for settle periods (about 30 ns), and each later code
* for segment periods, in one run that keeps the bias settled.
.param tsettle = {settle / flo} tsegment = {segment / flo} tedge = 50p
vtrim0 trim0 0 pulse(0 {vdd} {tsettle + 1 * tsegment} {tedge} {tedge} {1 * tsegment - tedge} {2 * tsegment})
vtrim1 trim1 0 pulse(0 {vdd} {tsettle + 2 * tsegment} {tedge} {tedge} {2 * tsegment - tedge} {4 * tsegment})
vtrim2 trim2 0 pulse(0 {vdd} {tsettle + 4 * tsegment} {tedge} {tedge} {4 * tsegment - tedge} {8 * tsegment})
vtrim3 trim3 0 pulse(0 {vdd} {tsettle + 8 * tsegment} {tedge} {tedge} {8 * tsegment - tedge} {16 * tsegment})

* LO PATH WITH THE CORE AS ITS LOAD
xbias iref vbs vbo vcm vdd 0 bias
xrf rf_p rf_n vcm 0 rf_input
xlo lo_p lo_n ck0 ck180 vdd 0 lo_buffer
xdl0 ck0 dl0 ref0 trim0 trim1 trim2 trim3 range vbs vdd 0 delay_line
xdl180 ck180 dl180 ref180 trim0 trim1 trim2 trim3 range vbs vdd 0 delay_line
xcore rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd 0 mixer_core

* RF PORT AT REST
* The source's 50 ohm per side through the DC blocks, as in the chain, takes the
* core's kicks at the pins, which would otherwise pump vcm.
rrf_p rf_p_rest 0 50
rrf_n rf_n_rest 0 50
cdc_p rf_p_rest rf_p 20p
cdc_n rf_n_rest rf_n 20p

* SWITCH THRESHOLD
* One unit switch (5 um, 0.13 um) with 50 mV across it and its source at vcm as
* the run leaves it. Its threshold is the gate voltage at which it carries 100 nA
* times W/L (3.85 uA).
vvt_source vt_source 0 0
vvt_drain vt_drain vt_source 50m
vvt_gate vt_gate 0 0
xvt_switch vt_drain vt_gate vt_source 0 sg13_lv_nmos w=5u l=0.13u ng=1

.control
set wr_singlescale
set wr_vecnames

* ON TIME OVER THE CODES
* The save list holds for the threshold sweep too.
save v(xcore.ga0) v(xcore.gb0) v(xdl0.node) v(ck0) v(vdd) v(vcm) v(trim0) v(trim1) v(trim2) v(trim3) i(vvt_drain) v(vt_source)
tran $&lstep $&tstop 0 5p
linearize v(xcore.ga0) v(xcore.gb0) v(xdl0.node) v(ck0) v(vdd) v(vcm) v(trim0) v(trim1) v(trim2) v(trim3)
let gate_a = v(xcore.ga0)
let gate_b = v(xcore.gb0)
let starved = v(xdl0.node)
let clock = v(ck0)
let supply = v(vdd)
let common = v(vcm)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
wrdata duty.dat gate_a gate_b starved clock supply common trim0 trim1 trim2 trim3

* THRESHOLD SWEEP
* With vcm as the last LO period of the run leaves it, since the core's sampling
* moves it from its operating point.
let tlast = tstop - 1 / flo
meas tran vcm_run avg common from=$&tlast to=$&tstop
alter vvt_source dc = $&vcm_run
dc vvt_gate 0 1.4 2m
let switch_current = -i(vvt_drain)
let vcm_level = v(vt_source)
wrdata duty_threshold.dat switch_current vcm_level
.endc
