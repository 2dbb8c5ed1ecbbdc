* Parameters from the deck that includes this: gate_list (a control list of
* gate voltages), pin_low, pin_high, hold_low, hold_high and channel_step.

vdd vdd 0 {vdd}

* UNIT STACK
* One unit of a path, as the core draws it: the RF-side and hold-side switch on
* one diffusion with an uncontacted middle island. A path is eight of these.
vpin pin 0 0
vhold hold 0 0
vgate_rf gate_rf 0 0
vgate_hold gate_hold 0 0
xunit_rf pin gate_rf middle 0 sg13_lv_nmos w=5u l=0.13u ng=1
xunit_hold middle gate_hold hold 0 sg13_lv_nmos w=5u l=0.13u ng=1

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

.csparam pin_low = {pin_low}
.csparam pin_high = {pin_high}
.csparam hold_low = {hold_low}
.csparam hold_high = {hold_high}
.csparam channel_step = {channel_step}

.control
set wr_singlescale
set wr_vecnames
set appendwrite

* HOLD CAPACITANCE
ac lin 1 10meg 10meg
let c_hold = imag(-i(vhold_p)) / (2 * pi * 10e6)
echo "c_hold_f = $&c_hold"

* STACK CURRENT OVER THE GATES AND CHANNEL VOLTAGES
* The pin and hold grids are offset by half a step, so that no point has the
* two channel ends at one voltage.
save v(gate_rf) v(gate_hold) v(pin) v(hold) i(vpin)
foreach rf $gate_list
  foreach hold_gate $gate_list
    alter vgate_rf dc = $rf
    alter vgate_hold dc = $hold_gate
    dc vpin $&pin_low $&pin_high $&channel_step vhold $&hold_low $&hold_high $&channel_step
    let current = -i(vpin)
    let g_rf = v(gate_rf)
    let g_hold = v(gate_hold)
    let v_pin = v(pin)
    let v_hold = v(hold)
    wrdata stack.dat g_rf g_hold v_pin v_hold current
  end
end
.endc
