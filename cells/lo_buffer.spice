.subckt lo_buffer lo_p lo_n ck0 ck180 vdd vss

* The kit draws one L error for each instance, whatever its width or fingers,
* as the extraction of a drawn device gives each finger its own instance. A
* multi-finger device is therefore written as instances of two fingers, which
* share their drain as the drawn fingers do, so that the junctions stay those
* of the drawn device and the L errors average over the instances.

* PHASE 0 CHAIN
xn_p1_1 a0 lo_p vss vss sg13_lv_nmos w=4u l=0.26u ng=2      ; 3 x 4 um at L 0.26 um: its fall starts the pulse, so 3.1 um2 for 2.2 mV of threshold sigma
xn_p1_2 a0 lo_p vss vss sg13_lv_nmos w=4u l=0.26u ng=2
xn_p1_3 a0 lo_p vss vss sg13_lv_nmos w=4u l=0.26u ng=2
xp_p1 a0 lo_p vdd vdd sg13_lv_pmos w=12u l=0.25u ng=2       ; L 0.25 um against the kit's L mismatch
xn_p2 ck0 a0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2         ; drives the delay line's input stage
xp_p2_1 ck0 a0 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2       ; 6 x 4 um, as strong as the NMOS at L 0.25 um; six instances draw six L errors
xp_p2_2 ck0 a0 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_p2_3 ck0 a0 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_p2_4 ck0 a0 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_p2_5 ck0 a0 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_p2_6 ck0 a0 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2

* PHASE 180 CHAIN
xn_n1_1 a180 lo_n vss vss sg13_lv_nmos w=4u l=0.26u ng=2    ; mirror of phase 0
xn_n1_2 a180 lo_n vss vss sg13_lv_nmos w=4u l=0.26u ng=2
xn_n1_3 a180 lo_n vss vss sg13_lv_nmos w=4u l=0.26u ng=2
xp_n1 a180 lo_n vdd vdd sg13_lv_pmos w=12u l=0.25u ng=2      ; mirror of phase 0
xn_n2 ck180 a180 vss vss sg13_lv_nmos w=8u l=0.13u ng=2     ; mirror of phase 0
xp_n2_1 ck180 a180 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2   ; mirror of phase 0
xp_n2_2 ck180 a180 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_n2_3 ck180 a180 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_n2_4 ck180 a180 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_n2_5 ck180 a180 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_n2_6 ck180 a180 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2

* WIRE LOADS
cw_ck0 ck0 vss 3f                                           ; 30 um to the delay line
cw_ck180 ck180 vss 3f                                       ; 30 um to the delay line

.ends lo_buffer
