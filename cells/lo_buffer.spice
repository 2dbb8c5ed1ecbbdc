.subckt lo_buffer lo_p lo_n ck0 ck180 vdd vss

* PHASE 0 CHAIN
xn_p1 a0 lo_p vss vss sg13_lv_nmos w=4u l=0.13u ng=1        ; fanout 2 into the second stage
xp_p1_1 a0 lo_p vdd vdd sg13_lv_pmos w=6u l=0.25u             ; 2 x 6 um, one instance a finger; L 0.25 um against the kit's L mismatch
xp_p1_2 a0 lo_p vdd vdd sg13_lv_pmos w=6u l=0.25u
xn_p2_1 ck0 a0 vss vss sg13_lv_nmos w=4u l=0.13u              ; 2 x 4 um, one instance a finger; drives the delay line's input stage
xn_p2_2 ck0 a0 vss vss sg13_lv_nmos w=4u l=0.13u
xp_p2_1 ck0 a0 vdd vdd sg13_lv_pmos w=6u l=0.25u              ; 4 x 6 um, one instance a finger; as strong as the NMOS at L 0.25 um
xp_p2_2 ck0 a0 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_p2_3 ck0 a0 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_p2_4 ck0 a0 vdd vdd sg13_lv_pmos w=6u l=0.25u

* PHASE 180 CHAIN
xn_n1 a180 lo_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1      ; mirror of phase 0
xp_n1_1 a180 lo_n vdd vdd sg13_lv_pmos w=6u l=0.25u            ; 2 x 6 um, one instance a finger; mirror of phase 0
xp_n1_2 a180 lo_n vdd vdd sg13_lv_pmos w=6u l=0.25u
xn_n2_1 ck180 a180 vss vss sg13_lv_nmos w=4u l=0.13u          ; 2 x 4 um, one instance a finger; mirror of phase 0
xn_n2_2 ck180 a180 vss vss sg13_lv_nmos w=4u l=0.13u
xp_n2_1 ck180 a180 vdd vdd sg13_lv_pmos w=6u l=0.25u          ; 4 x 6 um, one instance a finger; mirror of phase 0
xp_n2_2 ck180 a180 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_n2_3 ck180 a180 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_n2_4 ck180 a180 vdd vdd sg13_lv_pmos w=6u l=0.25u

* WIRE LOADS
cw_ck0 ck0 vss 3f                                           ; 30 um to the delay line
cw_ck180 ck180 vss 3f                                       ; 30 um to the delay line

.ends lo_buffer
