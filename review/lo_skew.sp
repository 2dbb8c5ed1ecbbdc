Skew between the two phases' pulse ends over the LO path alone, typical trim code

.include benches/typical.inc
.param flo = 810e6 code = {typical_code} rng = 0
.csparam flo = {flo}
.include benches/lo_drive.inc
.include benches/trim_static.inc

* LO PATH WITH THE CORE AS ITS LOAD
xbias iref vbs vbo vcm vdd 0 bias
xrf rf_p rf_n vcm 0 rf_input
xlo lo_p lo_n ck0 ck180 vdd 0 lo_buffer
xdl0 ck0 dl0 ref0 trim0 trim1 trim2 trim3 range vbs vdd 0 delay_line
xdl180 ck180 dl180 ref180 trim0 trim1 trim2 trim3 range vbs vdd 0 delay_line
xcore rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd 0 mixer_core

.control
save v(xcore.ga0) v(xcore.gb0) v(xcore.ga180) v(xcore.gb180) v(xdl0.x) v(xdl0.a) v(xdl180.x) v(xdl180.a) v(vdd)
let tstop = 72 / flo
tran 1p $&tstop 0 5p
linearize v(xcore.ga0) v(xcore.gb0) v(xcore.ga180) v(xcore.gb180) v(xdl0.x) v(xdl0.a) v(xdl180.x) v(xdl180.a) v(vdd)
let gate_a0 = v(xcore.ga0)
let gate_b0 = v(xcore.gb0)
let gate_a180 = v(xcore.ga180)
let gate_b180 = v(xcore.gb180)
let input_0 = v(xdl0.x)
let restorer_0 = v(xdl0.a)
let input_180 = v(xdl180.x)
let restorer_180 = v(xdl180.a)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata lo_skew.dat gate_a0 gate_b0 gate_a180 gate_b180 input_0 restorer_0 input_180 restorer_180 supply
.endc
.end
