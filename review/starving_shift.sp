Switch ON time over the trim codes with the starving current moved by 10 % both ways, 810 MHz LO

.param flo = 810e6 rng = 0 code = 0 shift = 0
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

* STARVING CURRENT MOVED
* Extra current drawn through the 76 uA bias diode moves every starving device
* by the same share.
ishift vbs 0 {shift * 76u}

.control
set wr_singlescale
set wr_vecnames
save v(xcore.ga0) v(xcore.gb0) v(xdl0.node) v(ck0) v(vdd)
let tstop = 10 / flo
foreach moved -0.1 0 0.1
  let code = 0
  while code < 16
    alterparam shift = $moved
    alterparam code = $&code
    reset
    tran 1p $&tstop 0 5p
    linearize v(xcore.ga0) v(xcore.gb0) v(xdl0.node) v(ck0) v(vdd)
    let gate_a = v(xcore.ga0)
    let gate_b = v(xcore.gb0)
    let starved = v(xdl0.node)
    let clock = v(ck0)
    let supply = v(vdd)
    wrdata shift_{$moved}_{$&code}.dat gate_a gate_b starved clock supply
    setplot const
    let code = code + 1
  end
end
.endc
.end
