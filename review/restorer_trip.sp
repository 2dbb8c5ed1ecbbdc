Trip points of the two lines' first restorers against each other

.param rng = 0 code = 0 flo = 810e6
.include benches/lo_drive.inc
.include benches/trim_static.inc
.csparam supply_v = {vdd}

* TWO LINES, NODES HELD TOGETHER
* The inputs are held high, so the reset devices are off. A source holds line 0's
* node at each level of the sweep and line 1's node follows it exactly.
xbias iref vbs vbo vcm vdd 0 bias
xline0 vdd out0 ref0 0 0 0 0 0 vbs vdd 0 delay_line
xline1 vdd out1 ref1 0 0 0 0 0 vbs vdd 0 delay_line
vnode0 xline0.node 0 0
enode1 xline1.node 0 xline0.node 0 1

.control
dc vnode0 0.2 0.7 0.1m
let half = $&supply_v / 2
meas dc trip_0 when v(xline0.a) = half fall = 1
meas dc trip_1 when v(xline1.a) = half fall = 1
let trip_mv = 1000 * trip_0
let difference_mv = 1000 * (trip_0 - trip_1)
print trip_mv difference_mv
.endc
.end
