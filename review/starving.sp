Starving current of one delay line in both ranges with the node held at its trip point

.param rng = 0 code = 0 flo = 810e6
.include benches/lo_drive.inc
.include benches/trim_static.inc
.csparam supply_v = {vdd}

* ONE LINE PER RANGE
* The inputs are held high, so the reset device is off and the starving
* devices alone feed the node, which a source holds at each level of the sweep.
xbias iref vbs vbo vcm vdd 0 bias
xline0 vdd out0 ref0 0 0 0 0 0 vbs vdd 0 delay_line
xline1 vdd out1 ref1 0 0 0 0 vdd vbs vdd 0 delay_line
vnode0 xline0.node 0 0
vnode1 xline1.node 0 0

.control
set wr_singlescale
set wr_vecnames
dc vnode0 0 $&supply_v 2m
let current_0 = i(vnode0)
let restorer_0 = v(xline0.a)
let supply = v(vdd)
alter vnode1 dc = 0
wrdata starving_0.dat current_0 restorer_0 supply
dc vnode1 0 $&supply_v 2m
let current_1 = i(vnode1)
let restorer_1 = v(xline1.a)
let supply = v(vdd)
wrdata starving_1.dat current_1 restorer_1 supply
.endc
.end
