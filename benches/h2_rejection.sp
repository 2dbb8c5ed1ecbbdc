Conversion from 1.63 GHz (second LO harmonic) against 2.44 GHz at the typical trim code

.include benches/typical.inc
.param flo = 810e6 code = {typical_code} rng = 0 pav_dbm = -20
.include cells/ssmix.spice
.include benches/lo_drive.inc
.include benches/trim_static.inc

* TONES IN TURN
* 1.63 GHz is read from 30 to 130 ns, then 2.44 GHz from 140 to 240 ns. The
* small tone goes first, so that what is left of the large IF after the change
* is no error on it. Both tones pass zero at the change. The windows are
* repeated in the bench's post line, and the saved span starts one LO period
* early so that the first pulse end in the window has its partner.
.param tswitch = 130n tstop = 240.5n
.param vrf = {sqrt(8 * 100 * 1e-3 * pow(10, pav_dbm / 10)) / 2}
.csparam tstop = {tstop}

* RF FROM 50 OHM PER SIDE THROUGH DC BLOCKS
brf_p rf_p_src 0 v = {vrf} * sin(6.283185307179586 * (time - {tswitch}) * (time < {tswitch} ? 1.63e9 : 2.44e9))
brf_n rf_n_src 0 v = -{vrf} * sin(6.283185307179586 * (time - {tswitch}) * (time < {tswitch} ? 1.63e9 : 2.44e9))
rrf_p rf_p_src rf_p_dc 50
rrf_n rf_n_src rf_n_dc 50
cdc_p rf_p_dc rf_p 20p
cdc_n rf_n_dc rf_n 20p

* DEVICE AND IF LOADS
xdut rf_p rf_n lo_p lo_n trim0 trim1 trim2 trim3 range iref out_p out_n vdd 0 ssmix
cload_p out_p 0 1p
cload_n out_n 0 1p
rload_p out_p 0 10k
rload_n out_n 0 10k

.control
save v(rf_p) v(rf_n) v(out_p) v(out_n) v(xdut.xcore.gb0) v(xdut.xcore.gb180) v(vdd)
set wr_singlescale
set wr_vecnames
tran 4p $&tstop 28n 5p

* The gates are written on the simulator's own steps, which are fine on the
* edges, so that the skew is read without a 4 ps grid.
let gate_0 = v(xdut.xcore.gb0)
let gate_180 = v(xdut.xcore.gb180)
let supply = v(vdd)
wrdata h2_gates.dat gate_0 gate_180 supply

linearize v(rf_p) v(rf_n) v(out_p) v(out_n)
let rf = v(rf_p) - v(rf_n)
let if = v(out_p) - v(out_n)
wrdata h2.dat rf if
.endc
.end
