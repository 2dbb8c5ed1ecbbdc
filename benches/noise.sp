SSB noise figure estimate at 2.44 GHz from ON-state noise of the switch-and-hold network

* The phase-0 stacks are held ON and the hold nodes see the source through the
* termination and two switches. The estimate folds the whole ON-state hold
* noise into the band below half the hold sampling rate (2 fLO) and divides it
* by the source noise at the RF frequency, both at the hold nodes.

.param flo = 810e6 frf = 2.44e9 src_noisy = 1
.csparam flo = {flo}
.csparam frf = {frf}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbs vbo vcm vdd 0 bias

* SOURCE, 50 OHM PER SIDE THROUGH DC BLOCKS
vrf_p rf_p_src 0 dc 0 ac 1
vrf_n rf_n_src 0 dc 0 ac -1
rrf_p rf_p_src rf_p_dc 50 noisy = {src_noisy}
rrf_n rf_n_src rf_n_dc 50 noisy = {src_noisy}
cdc_p rf_p_dc rf_p 20p
cdc_n rf_n_dc rf_n 20p
xrf rf_p rf_n vcm 0 rf_input

* CORE WITH PHASE 0 ON
vref0 ref0 0 {vdd}
vdl0 dl0 0 {vdd}
vref180 ref180 0 0
vdl180 dl180 0 0
xcore rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd 0 mixer_core

.control
noise v(hold_p, hold_n) vrf_p dec 20 1meg 200g
setplot noise2
let total = onoise_total^2
set total = "$&total"
set rms_uv = "$&onoise_total"

noise v(hold_p, hold_n) vrf_p lin 1 $&frf $&frf
let spot = onoise_spectrum^2
set spot_total = "$&spot"

alterparam src_noisy = 0
reset
noise v(hold_p, hold_n) vrf_p lin 1 $&frf $&frf
let spot = onoise_spectrum^2
set spot_circuit = "$&spot"

let fs = 2 * flo
let folded = $total * 2 / fs
let source = $spot_total - $spot_circuit
let nf = 10 * log10(folded / source)
let rms_uv = 1e6 * $rms_uv
echo "hold_noise_uv = $&rms_uv"
echo "nf_ssb_db = $&nf"
.endc
.end
