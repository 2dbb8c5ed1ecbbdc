Total supply power at trim codes 0 and 15, 810 MHz LO

.param flo = 810e6 frf = 2.44e9 pav_dbm = -20 code = 0 rng = 0
.include benches/chain.inc
.csparam tlo = {1 / flo}
.csparam supply = {vdd}

.control
save i(vdd)

* The starving devices conduct whenever the reset is off, so power rises with
* the code. The mean is taken after the bias has settled from start-up.
let from = 25 * tlo
let to = 50 * tlo
tran 4p 62n 0 5p
meas tran idd avg i(vdd) from = $&from to = $&to
let total_mw = -1e3 * supply * idd
echo "total_mw = $&total_mw"

alterparam code = 15
reset
tran 4p 62n 0 5p
meas tran idd_15 avg i(vdd) from = $&from to = $&to
let total_code15_mw = -1e3 * supply * idd_15
echo "total_code15_mw = $&total_code15_mw"
.endc
.end
