* The core's hold capacitance, in a deck of its own so that the stack's DC grid
* (benches/model_core.inc) does not solve the whole core at each point.

vdd vdd 0 {vdd}

* CORE HOLDING
* Every gate input low, so the current into hold_p at 10 MHz gives the
* capacitance that the hold node carries between pulses.
vref0 ref0 0 0
vdl0 dl0 0 0
vref180 ref180 0 0
vdl180 dl180 0 0
vrf_p rf_p 0 0.3
vrf_n rf_n 0 0.3
vhold_p hold_p 0 dc 0.3 ac 1
vhold_n hold_n 0 dc 0.3
xcore rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd 0 mixer_core
cin_p hold_p 0 16f                       ; follower input and its route, as in benches/core_gain.sp
cin_n hold_n 0 16f

.control
ac lin 1 10meg 10meg
let c_hold = imag(-i(vhold_p)) / (2 * pi * 10e6)
echo "c_hold_f = $&c_hold"
.endc
