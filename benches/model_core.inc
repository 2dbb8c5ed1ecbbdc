* Parameters from the deck that includes this: gate_list (a control list of
* gate voltages), pin_low, pin_high, hold_low, hold_high and channel_step.
* The unit stack is alone in this deck, so that each point of the grid solves
* two devices; the core's hold capacitance is read in benches/model_hold.inc.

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

.csparam pin_low = {pin_low}
.csparam pin_high = {pin_high}
.csparam hold_low = {hold_low}
.csparam hold_high = {hold_high}
.csparam channel_step = {channel_step}

.control
set wr_singlescale
set wr_vecnames
set appendwrite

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
