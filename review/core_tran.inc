.csparam tsettle = {tsettle}
.csparam tstop = {tstop}

.control
save v(rf_p) v(rf_n) v(out_p) v(out_n) v(xdut.hold_p) v(xdut.hold_n) v(xdut.xcore.ga0) v(xdut.xcore.gb0) v(vdd)
tran 4p $&tstop $&tsettle 5p
linearize v(rf_p) v(rf_n) v(out_p) v(out_n) v(xdut.hold_p) v(xdut.hold_n) v(xdut.xcore.ga0) v(xdut.xcore.gb0) v(vdd)
let rf = v(rf_p) - v(rf_n)
let if = v(out_p) - v(out_n)
let hold = v(xdut.hold_p) - v(xdut.hold_n)
let gate_a = v(xdut.xcore.ga0)
let gate_b = v(xdut.xcore.gb0)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata chain.dat rf if hold gate_a gate_b supply
.endc
