.subckt mixer_core rf_p rf_n hold_p hold_n ck0 ck180 dl0 dl180 vdd vss

* PHASE 0 DRIVERS
xn_a0_1 a0_d ck0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1        ; fanout 4 into the final stage
xp_a0_1 a0_d ck0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2        ; twice the NMOS for equal edges
xn_a0_2 ga0 a0_d vss vss sg13_lv_nmos w=16u l=0.13u ng=4       ; 15 ps edges into 80 um of switch gate
xp_a0_2 ga0 a0_d vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8       ; twice the NMOS for equal edges
xn_b0_1 b0_d dl0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1        ; same as the ck0 driver, so T_on follows the delay line
xp_b0_1 b0_d dl0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2        ; same as the ck0 driver
xn_b0_2 gb0 b0_d vss vss sg13_lv_nmos w=16u l=0.13u ng=4       ; same as the ck0 driver, its fall ends the sample
xp_b0_2 gb0 b0_d vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8       ; same as the ck0 driver

* PHASE 180 DRIVERS
xn_a180_1 a180_d ck180 vss vss sg13_lv_nmos w=4u l=0.13u ng=1  ; copy of phase 0 for matched skew
xp_a180_1 a180_d ck180 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; copy of phase 0
xn_a180_2 ga180 a180_d vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; copy of phase 0
xp_a180_2 ga180 a180_d vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ; copy of phase 0
xn_b180_1 b180_d dl180 vss vss sg13_lv_nmos w=4u l=0.13u ng=1  ; copy of phase 0
xp_b180_1 b180_d dl180 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; copy of phase 0
xn_b180_2 gb180 b180_d vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; copy of phase 0
xp_b180_2 gb180 b180_d vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ; copy of phase 0

* SWITCH STACKS
* The delayed switch sits on the RF side. Its turn-off ends the sample while the
* hold-side switch still ties the middle diffusion to the hold capacitor.
xs_p0_r rf_p gb0 m_p0 vss sg13_lv_nmos w=40u l=0.13u ng=8           ; 30 ohm at vcm, tau_h near 65 ps with 1 pF
xs_p0_h m_p0 ga0 hold_p vss sg13_lv_nmos w=40u l=0.13u ng=8         ; same as the RF side, shared diffusion
xs_n0_r rf_n gb0 m_n0 vss sg13_lv_nmos w=40u l=0.13u ng=8           ; copy of p0
xs_n0_h m_n0 ga0 hold_n vss sg13_lv_nmos w=40u l=0.13u ng=8         ; copy of p0
xs_p180_r rf_p gb180 m_p180 vss sg13_lv_nmos w=40u l=0.13u ng=8     ; copy of p0, crossed to hold_n
xs_p180_h m_p180 ga180 hold_n vss sg13_lv_nmos w=40u l=0.13u ng=8   ; copy of p0
xs_n180_r rf_n gb180 m_n180 vss sg13_lv_nmos w=40u l=0.13u ng=8     ; copy of p0, crossed to hold_p
xs_n180_h m_n180 ga180 hold_p vss sg13_lv_nmos w=40u l=0.13u ng=8   ; copy of p0

* HOLD CAPACITORS
xc_p hold_p vss cap_cmim w=25.8u l=25.8u                       ; 1 pF, kT/C and droop against tau_h
xc_n hold_n vss cap_cmim w=25.8u l=25.8u                       ; same as hold_p

* WIRE LOADS
cw_ga0 ga0 vss 6f                                              ; 60 um across the stacks
cw_gb0 gb0 vss 6f                                              ; 60 um across the stacks
cw_ga180 ga180 vss 6f                                          ; 60 um across the stacks
cw_gb180 gb180 vss 6f                                          ; 60 um across the stacks
cw_rf_p rf_p vss 5f                                            ; 50 um from the pads
cw_rf_n rf_n vss 5f                                            ; 50 um from the pads
cw_hold_p hold_p vss 4f                                        ; 40 um to the capacitors
cw_hold_n hold_n vss 4f                                        ; 40 um to the capacitors

.ends mixer_core
