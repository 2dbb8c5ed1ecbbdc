* Parameters from the deck that includes this: flo, rng, lstep and tstop. The
* deck also gives the trim sources vtrim0 to vtrim3, which step through the
* codes in the order that the model's reader expects.
.csparam flo = {flo}
.csparam lstep = {lstep}
.csparam tstop = {tstop}
.include benches/lo_drive.inc

* LO PATH WITH THE CORE AS ITS LOAD
xbias iref vbs vbo vcm vdd 0 bias
xrf rf_p rf_n vcm 0 rf_input
xlo lo_p lo_n ck0 ck180 vdd 0 lo_buffer
xdl0 ck0 dl0 ref0 trim0 trim1 trim2 trim3 range vbs vdd 0 delay_line
xdl180 ck180 dl180 ref180 trim0 trim1 trim2 trim3 range vbs vdd 0 delay_line
xcore rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd 0 mixer_core

* RF PORT AT REST
* The source's 50 ohm per side through the DC blocks, as in the chain.
rrf_p rf_p_rest 0 50
rrf_n rf_n_rest 0 50
cdc_p rf_p_rest rf_p 20p
cdc_n rf_n_rest rf_n 20p

.control
set wr_singlescale
set wr_vecnames
save v(xcore.ga0) v(xcore.gb0) v(vdd) v(vcm) v(trim0) v(trim1) v(trim2) v(trim3)
tran $&lstep $&tstop 0 5p
linearize v(xcore.ga0) v(xcore.gb0) v(vdd) v(vcm) v(trim0) v(trim1) v(trim2) v(trim3)
let gate_a = v(xcore.ga0)
let gate_b = v(xcore.gb0)
let supply = v(vdd)
let common = v(vcm)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
wrdata duty.dat gate_a gate_b supply common trim0 trim1 trim2 trim3
.endc
