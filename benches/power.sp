Total supply power at the typical trim code, 810 MHz LO

.include benches/typical.inc
.param flo = 810e6 frf = 2.44e9 pav_dbm = -20 code = {typical_code} rng = 0
.include benches/chain.inc
.csparam tlo = {1 / flo}
.csparam supply = {vdd}

.control
save i(vdd)
tran 4p 62n 0 5p
let from = 10 * tlo
let to = 50 * tlo
meas tran idd avg i(vdd) from = $&from to = $&to
let total_mw = -1e3 * supply * idd
echo "total_mw = $&total_mw"
.endc
.end
