* Parameters from the deck that includes this: swing.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbs vbo vcm vdd 0 bias

* FOLLOWER WITH THE IF LOAD
* Its input sits at vcm, where the hold nodes rest, and swings at 10 MHz.
vin inp vcm dc 0 ac 1 sin(0 {swing} 10meg)
xamp inp out out vbo vdd 0 opamp
cload out 0 1p
rload out 0 10k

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

* LARGE SIGNAL
* Two IF periods, of which the reader takes the second.
save v(inp) v(out)
tran 50p 200n 0 50p
linearize v(inp) v(out)
let input = v(inp)
let output = v(out)
wrdata follower.dat input output
.endc
