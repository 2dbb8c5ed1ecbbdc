.subckt lo_buffer lo_p lo_n ck0 ck180 vdd vss

* PHASE 0 CHAIN
xn_p1 a0 lo_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; light load on the 50 ohm LO source
xp_p1 a0 lo_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1        ; twice the NMOS for equal edges
xn_p2 ck0 a0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2         ; fanout 3, drives the delay line and the core driver
xp_p2 ck0 a0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2        ; twice the NMOS for equal edges

* PHASE 180 CHAIN
xn_n1 a180 lo_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; mirror of phase 0
xp_n1 a180 lo_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1      ; mirror of phase 0
xn_n2 ck180 a180 vss vss sg13_lv_nmos w=6u l=0.13u ng=2     ; mirror of phase 0
xp_n2 ck180 a180 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2    ; mirror of phase 0

* WIRE LOADS
cw_ck0 ck0 vss 5f                                           ; 50 um to the delay line and the core
cw_ck180 ck180 vss 5f                                       ; 50 um to the delay line and the core

.ends lo_buffer
