.csparam tsettle = {tsettle}
.csparam tstop = {tstop}

.control
save v(rf_p) v(rf_n) v(out_p) v(out_n)
tran 4p $&tstop $&tsettle 5p
linearize v(rf_p) v(rf_n) v(out_p) v(out_n)
let rf = v(rf_p) - v(rf_n)
let if = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata chain.dat rf if
.endc
