.subckt mixer_core rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd vss

* PHASE 0 DRIVERS
* Every PMOS on a gate path is at L 0.25 um, because the kit's 2 nm of L
* mismatch moves a minimum-length edge by about 1 ps per sigma. Both first
* stages are alike and balanced, so that ga0 rising (NMOS then PMOS) and gb0
* falling (PMOS then NMOS) take the same time through the drivers.
* Each finger is its own instance, as the extraction gives it. The kit draws
* one L error per instance whatever its width, so a driver written with ng
* fingers would draw a different mismatch from the drawn one.
xn_a0_1 a0_d ref0 vss vss sg13_lv_nmos w=6u l=0.13u        ; pulls the final PMOS gate, 90 fF
xp_a0_1_1 a0_d ref0 vdd vdd sg13_lv_pmos w=6u l=0.25u      ; 4 x 6 um, as strong as the NMOS at L 0.25 um
xp_a0_1_2 a0_d ref0 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_a0_1_3 a0_d ref0 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_a0_1_4 a0_d ref0 vdd vdd sg13_lv_pmos w=6u l=0.25u
xn_a0_2_1 ga0 a0_d vss vss sg13_lv_nmos w=4u l=0.13u       ; 4 x 4 um, 30 ps edges into 80 um of switch gate
xn_a0_2_2 ga0 a0_d vss vss sg13_lv_nmos w=4u l=0.13u
xn_a0_2_3 ga0 a0_d vss vss sg13_lv_nmos w=4u l=0.13u
xn_a0_2_4 ga0 a0_d vss vss sg13_lv_nmos w=4u l=0.13u
xp_a0_2_1 ga0 a0_d vdd vdd sg13_lv_pmos w=4u l=0.25u       ; 8 x 4 um, its rise opens the sample, short fingers for less gate load
xp_a0_2_2 ga0 a0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a0_2_3 ga0 a0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a0_2_4 ga0 a0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a0_2_5 ga0 a0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a0_2_6 ga0 a0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a0_2_7 ga0 a0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a0_2_8 ga0 a0_d vdd vdd sg13_lv_pmos w=4u l=0.25u

xn_b0_1 b0_d dl0 vss vss sg13_lv_nmos w=6u l=0.13u         ; same as the ref0 driver
xp_b0_1_1 b0_d dl0 vdd vdd sg13_lv_pmos w=6u l=0.25u       ; carries the pulse-ending edge
xp_b0_1_2 b0_d dl0 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_b0_1_3 b0_d dl0 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_b0_1_4 b0_d dl0 vdd vdd sg13_lv_pmos w=6u l=0.25u
xn_b0_2_1 gb0 b0_d vss vss sg13_lv_nmos w=4u l=0.13u       ; its fall ends the sample
xn_b0_2_2 gb0 b0_d vss vss sg13_lv_nmos w=4u l=0.13u
xn_b0_2_3 gb0 b0_d vss vss sg13_lv_nmos w=4u l=0.13u
xn_b0_2_4 gb0 b0_d vss vss sg13_lv_nmos w=4u l=0.13u
xp_b0_2_1 gb0 b0_d vdd vdd sg13_lv_pmos w=4u l=0.25u       ; same as the ref0 driver
xp_b0_2_2 gb0 b0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b0_2_3 gb0 b0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b0_2_4 gb0 b0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b0_2_5 gb0 b0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b0_2_6 gb0 b0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b0_2_7 gb0 b0_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b0_2_8 gb0 b0_d vdd vdd sg13_lv_pmos w=4u l=0.25u

* PHASE 180 DRIVERS
xn_a180_1 a180_d ref180 vss vss sg13_lv_nmos w=6u l=0.13u  ; copy of phase 0 for matched skew
xp_a180_1_1 a180_d ref180 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_a180_1_2 a180_d ref180 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_a180_1_3 a180_d ref180 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_a180_1_4 a180_d ref180 vdd vdd sg13_lv_pmos w=6u l=0.25u
xn_a180_2_1 ga180 a180_d vss vss sg13_lv_nmos w=4u l=0.13u
xn_a180_2_2 ga180 a180_d vss vss sg13_lv_nmos w=4u l=0.13u
xn_a180_2_3 ga180 a180_d vss vss sg13_lv_nmos w=4u l=0.13u
xn_a180_2_4 ga180 a180_d vss vss sg13_lv_nmos w=4u l=0.13u
xp_a180_2_1 ga180 a180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a180_2_2 ga180 a180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a180_2_3 ga180 a180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a180_2_4 ga180 a180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a180_2_5 ga180 a180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a180_2_6 ga180 a180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a180_2_7 ga180 a180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_a180_2_8 ga180 a180_d vdd vdd sg13_lv_pmos w=4u l=0.25u

xn_b180_1 b180_d dl180 vss vss sg13_lv_nmos w=6u l=0.13u   ; copy of phase 0
xp_b180_1_1 b180_d dl180 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_b180_1_2 b180_d dl180 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_b180_1_3 b180_d dl180 vdd vdd sg13_lv_pmos w=6u l=0.25u
xp_b180_1_4 b180_d dl180 vdd vdd sg13_lv_pmos w=6u l=0.25u
xn_b180_2_1 gb180 b180_d vss vss sg13_lv_nmos w=4u l=0.13u
xn_b180_2_2 gb180 b180_d vss vss sg13_lv_nmos w=4u l=0.13u
xn_b180_2_3 gb180 b180_d vss vss sg13_lv_nmos w=4u l=0.13u
xn_b180_2_4 gb180 b180_d vss vss sg13_lv_nmos w=4u l=0.13u
xp_b180_2_1 gb180 b180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b180_2_2 gb180 b180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b180_2_3 gb180 b180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b180_2_4 gb180 b180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b180_2_5 gb180 b180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b180_2_6 gb180 b180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b180_2_7 gb180 b180_d vdd vdd sg13_lv_pmos w=4u l=0.25u
xp_b180_2_8 gb180 b180_d vdd vdd sg13_lv_pmos w=4u l=0.25u

* SWITCH STACKS
* The delayed switch sits on the RF side. Its turn-off ends the sample while the
* hold-side switch still ties the middle diffusion to the hold capacitor.
* Each path is eight units of two 5 um fingers in series, one uncontacted middle
* island each, exactly as the drawn stack has them, so that LVS can match.

xs_p0_r1 rf_p gb0 m_p0_1 vss sg13_lv_nmos w=5u l=0.13u ng=1            ; 8 x 5 um, 30 ohm a path at vcm, tau_h near 65 ps with 1 pF
xs_p0_h1 m_p0_1 ga0 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1          ; same as the RF side, shared diffusion
xs_p0_r2 rf_p gb0 m_p0_2 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_h2 m_p0_2 ga0 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_r3 rf_p gb0 m_p0_3 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_h3 m_p0_3 ga0 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_r4 rf_p gb0 m_p0_4 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_h4 m_p0_4 ga0 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_r5 rf_p gb0 m_p0_5 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_h5 m_p0_5 ga0 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_r6 rf_p gb0 m_p0_6 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_h6 m_p0_6 ga0 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_r7 rf_p gb0 m_p0_7 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_h7 m_p0_7 ga0 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_r8 rf_p gb0 m_p0_8 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p0_h8 m_p0_8 ga0 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1

xs_n0_r1 rf_n gb0 m_n0_1 vss sg13_lv_nmos w=5u l=0.13u ng=1            ; copy of p0
xs_n0_h1 m_n0_1 ga0 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1          ; copy of p0
xs_n0_r2 rf_n gb0 m_n0_2 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_h2 m_n0_2 ga0 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_r3 rf_n gb0 m_n0_3 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_h3 m_n0_3 ga0 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_r4 rf_n gb0 m_n0_4 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_h4 m_n0_4 ga0 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_r5 rf_n gb0 m_n0_5 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_h5 m_n0_5 ga0 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_r6 rf_n gb0 m_n0_6 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_h6 m_n0_6 ga0 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_r7 rf_n gb0 m_n0_7 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_h7 m_n0_7 ga0 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_r8 rf_n gb0 m_n0_8 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n0_h8 m_n0_8 ga0 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1

xs_p180_r1 rf_p gb180 m_p180_1 vss sg13_lv_nmos w=5u l=0.13u ng=1      ; copy of p0, crossed to hold_n
xs_p180_h1 m_p180_1 ga180 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1    ; copy of p0
xs_p180_r2 rf_p gb180 m_p180_2 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_h2 m_p180_2 ga180 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_r3 rf_p gb180 m_p180_3 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_h3 m_p180_3 ga180 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_r4 rf_p gb180 m_p180_4 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_h4 m_p180_4 ga180 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_r5 rf_p gb180 m_p180_5 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_h5 m_p180_5 ga180 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_r6 rf_p gb180 m_p180_6 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_h6 m_p180_6 ga180 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_r7 rf_p gb180 m_p180_7 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_h7 m_p180_7 ga180 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_r8 rf_p gb180 m_p180_8 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_p180_h8 m_p180_8 ga180 hold_n vss sg13_lv_nmos w=5u l=0.13u ng=1

xs_n180_r1 rf_n gb180 m_n180_1 vss sg13_lv_nmos w=5u l=0.13u ng=1      ; copy of p0, crossed to hold_p
xs_n180_h1 m_n180_1 ga180 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1    ; copy of p0
xs_n180_r2 rf_n gb180 m_n180_2 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_h2 m_n180_2 ga180 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_r3 rf_n gb180 m_n180_3 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_h3 m_n180_3 ga180 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_r4 rf_n gb180 m_n180_4 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_h4 m_n180_4 ga180 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_r5 rf_n gb180 m_n180_5 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_h5 m_n180_5 ga180 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_r6 rf_n gb180 m_n180_6 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_h6 m_n180_6 ga180 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_r7 rf_n gb180 m_n180_7 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_h7 m_n180_7 ga180 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_r8 rf_n gb180 m_n180_8 vss sg13_lv_nmos w=5u l=0.13u ng=1
xs_n180_h8 m_n180_8 ga180 hold_p vss sg13_lv_nmos w=5u l=0.13u ng=1

* END DUMMIES
* The diffusion of each strip runs on past its end columns under a gate tied
* to vss, so that the end units see a gate at the normal spacing like the rest.
* Both ends of the rf_p strip are hold_p columns and both of the rf_n strip
* hold_n columns.
xd_p1 hold_p vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1      ; off, same finger as the switches
xd_p2 hold_p vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xd_n1 hold_n vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1      ; same load on hold_n as on hold_p
xd_n2 hold_n vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1

* HOLD CAPACITORS
xc_p hold_p vss cap_cmim w=25.8u l=25.8u                       ; 1 pF, kT/C and droop against tau_h
xc_n hold_n vss cap_cmim w=25.8u l=25.8u                       ; same as hold_p

.ends mixer_core
