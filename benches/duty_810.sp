Switch ON time over the 16 trim codes, 810 MHz LO, range 0

.param flo = 810e6 rng = 0 lstep = 1p
.param settle = 25 segment = 4 codes = 16
.include benches/duty.inc
.end
