Switch ON time over the 16 trim codes, 302 MHz LO, range 1

.param flo = 302e6 rng = 1 lstep = 2p code = 0
.include benches/duty.inc
.end
