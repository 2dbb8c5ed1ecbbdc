Switch ON time over the 16 trim codes, 302 MHz LO, range 1

.param flo = 302e6 rng = 1 lstep = 2p
.param settle = 10 segment = 3 codes = 16
.include benches/duty.inc
.end
