.csparam flo = {flo}
.csparam lstep = {lstep}
.include benches/lo_drive.inc

* LO PATH WITH THE CORE AS ITS LOAD
xbias iref vbs vbo vcm vdd 0 bias
xrf rf_p rf_n vcm 0 rf_input
xlo lo_p lo_n ck0 ck180 vdd 0 lo_buffer
xdl0 ck0 dl0 ref0 trim0 trim1 trim2 trim3 range vbs vdd 0 delay_line
xdl180 ck180 dl180 ref180 trim0 trim1 trim2 trim3 range vbs vdd 0 delay_line
xcore rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd 0 mixer_core

* SWITCH THRESHOLD
* One unit switch (5 um, 0.13 um) with its source at vcm and 50 mV across it. Its
* threshold is the gate voltage at which it carries 100 nA times W/L (3.85 uA).
* The buffer keeps the test switch from loading vcm.
evt_source vt_source 0 vcm 0 1
vvt_drain vt_drain vt_source 50m
vvt_gate vt_gate 0 0
xvt_switch vt_drain vt_gate vt_source 0 sg13_lv_nmos w=5u l=0.13u ng=1

.control
set wr_singlescale
set wr_vecnames

* THRESHOLD SWEEP
dc vvt_gate 0 1.4 2m
let switch_current = -i(vvt_drain)
let vcm_level = v(vcm)
wrdata duty_threshold.dat switch_current vcm_level

* ON TIME OVER THE CODES
* Loop vectors live in the const plot, since each analysis opens a plot of its own.
setplot const
save v(xcore.ga0) v(xcore.gb0) v(xdl0.node) v(ck0) v(vdd)
let tstop = 10 / flo
let step = lstep
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran $&step $&tstop 0 5p
  linearize v(xcore.ga0) v(xcore.gb0) v(xdl0.node) v(ck0) v(vdd)
  let gate_a = v(xcore.ga0)
  let gate_b = v(xcore.gb0)
  let starved = v(xdl0.node)
  let clock = v(ck0)
  let supply = v(vdd)
  wrdata duty_{$&code}.dat gate_a gate_b starved clock supply
  let code = code + 1
end
.endc
