* CONVERGENCE
* A starved node whose reset is off has no DC path but the starving current, and
* the operating point then fails at -40 C. A 1 Tohm shunt on every node gives it one.
.option rshunt=1e12

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u

* LO, RAIL TO RAIL THROUGH 50 OHM PER SIDE
.param tlo = {1 / flo}
vlo_p lo_p_src 0 pulse(0 {vdd} 0 50p 50p {tlo / 2 - 50p} {tlo})
vlo_n lo_n_src 0 pulse({vdd} 0 0 50p 50p {tlo / 2 - 50p} {tlo})
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50

* RANGE
vrange range 0 {vdd * rng}
