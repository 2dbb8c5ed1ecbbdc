Conversion from 1.63 GHz (second LO harmonic) against 2.44 GHz at the typical trim code

.include benches/typical.inc
.param flo = 810e6 frf = 2.44e9 pav_dbm = -20 code = {typical_code} rng = 0
.include benches/chain.inc

.control
save v(rf_p) v(rf_n) v(out_p) v(out_n)
set wr_singlescale
set wr_vecnames

tran 4p 130n 30n 5p
linearize v(rf_p) v(rf_n) v(out_p) v(out_n)
let rf = v(rf_p) - v(rf_n)
let if = v(out_p) - v(out_n)
wrdata h2_2g4.dat rf if

alterparam frf = 1.63e9
reset
tran 4p 130n 30n 5p
linearize v(rf_p) v(rf_n) v(out_p) v(out_n)
let rf = v(rf_p) - v(rf_n)
let if = v(out_p) - v(out_n)
wrdata h2_1g63.dat rf if
.endc
.end
