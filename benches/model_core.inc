* Parameters from the deck that includes this: flo, frf, pav_dbm, ton, vcm,
* tsettle and tstop.

.param tlo = {1 / flo}
.param edge = 50p
.param c_follower = 16f                  ; follower input and its route, as in benches/core_gain.sp

* SUPPLY
vdd vdd 0 {vdd}

* RF FROM 50 OHM PER SIDE THROUGH DC BLOCKS, 50 OHM TERMINATION TO VCM
* The sense sources carry the current into each RF pin of the core.
.param vrf = {sqrt(8 * 100 * 1e-3 * pow(10, pav_dbm / 10)) / 2}
vrf_p rf_p_src 0 dc 0 ac 1 sin(0 {vrf} {frf} 0 0 0)
vrf_n rf_n_src 0 dc 0 ac 1 180 sin(0 {vrf} {frf} 0 0 180)
rrf_p rf_p_src rf_p_dc 50
rrf_n rf_n_src rf_n_dc 50
cdc_p rf_p_dc rf_p 20p
cdc_n rf_n_dc rf_n 20p
vcm vcm 0 {vcm}
rterm_p rf_p vcm 50
rterm_n rf_n vcm 50
vsense_p rf_p rf_p_core 0
vsense_n rf_n rf_n_core 0

* GATE INPUTS THROUGH 50 OHM
* The stack conducts for ton after each ref0 rise, and phase 180 half a period
* later. von holds ref0 high for the AC run, with dl0 high at its pulse's start.
vref0 ref0_pulse 0 pulse(0 {vdd} 0 {edge} {edge} {tlo / 2 - edge} {tlo})
von ref0_src ref0_pulse 0
vdl0 dl0_src 0 pulse({vdd} 0 {ton} {edge} {edge} {tlo / 2 - edge} {tlo})
vref180 ref180_src 0 pulse(0 {vdd} {tlo / 2} {edge} {edge} {tlo / 2 - edge} {tlo})
vdl180 dl180_src 0 pulse({vdd} 0 {tlo / 2 + ton} {edge} {edge} {tlo / 2 - edge} {tlo})
rref0 ref0_src ref0 50
rdl0 dl0_src dl0 50
rref180 ref180_src ref180 50
rdl180 dl180_src dl180 50

* CORE AND FOLLOWER LOADS
xcore rf_p_core rf_n_core hold_p hold_n ref0 ref180 dl0 dl180 vdd 0 mixer_core
cin_p hold_p 0 {c_follower}
cin_n hold_n 0 {c_follower}

* The hold nodes have no DC path while the hold-side switches are off. 10 Gohm
* to vcm gives them one, slow against the IF period.
rdc_p hold_p vcm 10g
rdc_n hold_n vcm 10g

.csparam tsettle = {tsettle}
.csparam tstop = {tstop}
.csparam vdd = {vdd}

.control
set wr_singlescale
set wr_vecnames

* HOLD BANDWIDTH
* Phase 0 held on. The pin-to-hold pole gives the switch resistance times the
* hold capacitance, and the current into the pin at 10 MHz the capacitance.
alter von dc = $&vdd
op
ac dec 40 10meg 500g
let track = mag(v(hold_p) / v(rf_p))
let target = track[0] / sqrt(2)
meas ac pole_hz when track = $&target fall = 1
let admittance = i(vsense_p) / v(hold_p)
let c_hold = imag(admittance[0]) / (2 * pi * frequency[0])
echo "pin_to_hold_pole_hz = $&pole_hz"
echo "c_hold_f = $&c_hold"
alter von dc = 0

* SAMPLING
setplot const
save v(rf_p) v(rf_n) v(hold_p) v(hold_n) v(xcore.ga0) v(xcore.gb0)
tran 4p $&tstop 0 5p
linearize v(rf_p) v(rf_n) v(hold_p) v(hold_n) v(xcore.ga0) v(xcore.gb0)
let rf = v(rf_p) - v(rf_n)
let hold = v(hold_p) - v(hold_n)
let gate_a = v(xcore.ga0)
let gate_b = v(xcore.gb0)
wrdata core.dat rf hold gate_a gate_b
.endc
