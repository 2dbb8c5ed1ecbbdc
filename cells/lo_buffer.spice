.subckt lo_buffer lo_p lo_n ck0 ck180 vdd vss

* PHASE 0 CHAIN
xn_p1 a0 lo_p vss vss sg13_lv_nmos w=4u l=0.13u ng=1        ; fanout 2 into the second stage
xp_p1 a0 lo_p vdd vdd sg13_lv_pmos w=12u l=0.25u ng=2       ; L 0.25 um against the kit's L mismatch
xn_p2 ck0 a0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2         ; drives the delay line's input stage
xp_p2 ck0 a0 vdd vdd sg13_lv_pmos w=24u l=0.25u ng=4        ; as strong as the NMOS at L 0.25 um

* PHASE 180 CHAIN
xn_n1 a180 lo_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1      ; mirror of phase 0
xp_n1 a180 lo_n vdd vdd sg13_lv_pmos w=12u l=0.25u ng=2      ; mirror of phase 0
xn_n2 ck180 a180 vss vss sg13_lv_nmos w=8u l=0.13u ng=2     ; mirror of phase 0
xp_n2 ck180 a180 vdd vdd sg13_lv_pmos w=24u l=0.25u ng=4    ; mirror of phase 0

* WIRE LOADS
cw_ck0 ck0 vss 3f                                           ; 30 um to the delay line
cw_ck180 ck180 vss 3f                                       ; 30 um to the delay line

.ends lo_buffer
