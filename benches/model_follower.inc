* Parameters from the deck that includes this: swing.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbs vbo vcm vdd 0 bias

* FOLLOWER WITH THE IF LOAD
* Its input sits at vcm, where the hold nodes rest, and is swept by swing
* either side.
vin inp vcm dc 0 ac 1
xamp inp out out vbo vdd 0 opamp
cload out 0 1p
rload out 0 10k

.csparam swing = {swing}

.control
set wr_singlescale
set wr_vecnames

* SMALL SIGNAL
op
echo "vcm_v = $&v(vcm)"
ac dec 50 100k 10g
let response = mag(v(out) / v(inp))
let gain = response[0]
let target = gain / sqrt(2)
meas ac pole_hz when response = $&target fall = 1
echo "follower_gain = $&gain"
echo "follower_pole_hz = $&pole_hz"

* STATIC TRANSFER
* A DC sweep, since a 10 MHz run lags more on one edge than the other near the
* low end, and its crossings then read as a slope above one.
save v(inp) v(out)
dc vin -$&swing $&swing 5m
let input = v(inp)
let output = v(out)
wrdata follower.dat input output
.endc
