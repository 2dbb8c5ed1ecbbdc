Switch-and-hold core alone, 2.44 GHz and 1.63 GHz RF to 10 MHz across the hold nodes

.param flo = 810e6 frf = 2.44e9 pav_dbm = -20
.param ton = 143p                  ; code 0 at tt in duty_810 (11.6 % of the period), ref0 rising to dl0 falling
.param vcm = 0.28
.param tsettle = 30n tstop = 130n
.param tlo = {1 / flo}
.param edge = 50p

* FOLLOWER INPUT LOAD
* The follower in unity gain shows 5 to 6 fF at its input from 10 MHz to 2.44 GHz
* (AC run of cells/opamp.spice with its bias at tt), and the 100 um route to it
* carries about 10 fF.
.param c_follower = 16f

* SUPPLY
vdd vdd 0 {vdd}

* RF FROM 50 OHM PER SIDE THROUGH DC BLOCKS, 50 OHM TERMINATION TO VCM
.param vrf = {sqrt(8 * 100 * 1e-3 * pow(10, pav_dbm / 10)) / 2}
vrf_p rf_p_src 0 dc 0 sin(0 {vrf} {frf} 0 0 0)
vrf_n rf_n_src 0 dc 0 sin(0 {vrf} {frf} 0 0 180)
rrf_p rf_p_src rf_p_dc 50
rrf_n rf_n_src rf_n_dc 50
cdc_p rf_p_dc rf_p 20p
cdc_n rf_n_dc rf_n 20p
vcm vcm 0 {vcm}
rterm_p rf_p vcm 50
rterm_n rf_n vcm 50

* GATE INPUTS THROUGH 50 OHM
* ref0 is high for half a period and dl0 is its inverse delayed by ton, so the
* stack conducts for ton after each ref0 rise. Phase 180 is half a period later.
vref0 ref0_src 0 pulse(0 {vdd} 0 {edge} {edge} {tlo / 2 - edge} {tlo})
vdl0 dl0_src 0 pulse({vdd} 0 {ton} {edge} {edge} {tlo / 2 - edge} {tlo})
vref180 ref180_src 0 pulse(0 {vdd} {tlo / 2} {edge} {edge} {tlo / 2 - edge} {tlo})
vdl180 dl180_src 0 pulse({vdd} 0 {tlo / 2 + ton} {edge} {edge} {tlo / 2 - edge} {tlo})
rref0 ref0_src ref0 50
rdl0 dl0_src dl0 50
rref180 ref180_src ref180 50
rdl180 dl180_src dl180 50

* CORE AND FOLLOWER LOADS
xcore rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd 0 mixer_core
cin_p hold_p 0 {c_follower}
cin_n hold_n 0 {c_follower}

* The hold nodes have no DC path while the hold-side switches are off, and the
* operating point fails at ss_cold without one. 10 Gohm to vcm gives it, with a
* time constant of 10 ms against the 100 ns IF period.
rdc_p hold_p vcm 10g
rdc_n hold_n vcm 10g

* The extraction with wire resistance has about a thousand nodes, where KLU
* takes less than half the time of the default solver.
.option klu

.csparam tsettle = {tsettle}
.csparam tstop = {tstop}

.control
save v(rf_p) v(rf_n) v(hold_p) v(hold_n)
set wr_singlescale
set wr_vecnames

tran 4p $&tstop $&tsettle 5p
linearize v(rf_p) v(rf_n) v(hold_p) v(hold_n)
let rf = v(rf_p) - v(rf_n)
let if = v(hold_p) - v(hold_n)
wrdata core.dat rf if

* Second LO harmonic plus the IF. Both phases' gate sources are alike, so the
* phases cancel it as far as the core's drivers, rails, plates and routes match.
alterparam frf = 1.63e9
reset
tran 4p $&tstop $&tsettle 5p
linearize v(rf_p) v(rf_n) v(hold_p) v(hold_n)
let rf = v(rf_p) - v(rf_n)
let if = v(hold_p) - v(hold_n)
wrdata core_1g63.dat rf if
.endc
.end
