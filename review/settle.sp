Settling of the LO path from start-up, code 0 of range 0, 810 MHz LO

.param flo = 810e6 code = 0 rng = 0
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

* RF PORT AT REST
* The source's 50 ohm per side through the DC blocks takes the gate kicks on vcm,
* as in the chain.
rrf_p rf_p_dc 0 50
rrf_n rf_n_dc 0 50
cdc_p rf_p_dc rf_p 20p
cdc_n rf_n_dc rf_n 20p

.control
save v(xcore.ga0) v(xcore.gb0) v(xcore.gb180) v(vbs) v(xbias.sref) v(xdl0.bottom3) v(xdl180.bottom3) v(vdd)
let tstop = 160 / flo
tran 1p $&tstop 0 5p

* The simulator's own steps are kept, since they are fine on the edges.
let gate_a0 = v(xcore.ga0)
let gate_b0 = v(xcore.gb0)
let gate_b180 = v(xcore.gb180)
let bias = v(vbs)
let reference = v(xbias.sref)
let plate_0 = v(xdl0.bottom3)
let plate_180 = v(xdl180.bottom3)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata settle.dat gate_a0 gate_b0 gate_b180 bias reference plate_0 plate_180 supply
.endc
.end
