Whole chain, 2.44 GHz RF to 10 MHz IF at trim code 0

.param flo = 810e6 frf = 2.44e9 pav_dbm = -20 code = 0 rng = 0
.param tsettle = 30n tstop = 130n
.include benches/chain.inc
.include benches/chain_tran.inc
.end
