.subckt opamp inp inn out vbo vdd vss

* INPUT PAIR
* The tail swings with the input, and the gate capacitance of xp_inp couples it into whatever drives
* inp. A 20/0.5 um pair lost about 10 degrees of margin this way at 50 MHz, so the pair is kept small.
xp_tail tail vbo vdd vdd sg13_lv_pmos w=2u l=1u                 ; 1:1 copy of the bias diode, 10 uA
xp_inp first inp tail tail sg13_lv_pmos w=6u l=0.3u ng=2         ; moderate inversion at 5 uA, bulk on the tail to save headroom
xp_inn left inn tail tail sg13_lv_pmos w=6u l=0.3u ng=2          ; same as xp_inp
xn_ldl left left vss vss sg13_lv_nmos w=1u l=0.5u                ; small mirror keeps its pole far above the unity-gain frequency
xn_ldr first left vss vss sg13_lv_nmos w=1u l=0.5u               ; same as xn_ldl

* OUTPUT STAGE
xp_src out vbo vdd vdd sg13_lv_pmos w=26u l=1u ng=13             ; 13 copies of the bias diode, 130 uA
xn_out out first vss vss sg13_lv_nmos w=40u l=0.4u ng=8          ; near weak inversion, so it stays saturated down to 0.15 V

* COMPENSATION
* The zero is placed on the output pole at the 90 uA that the load leaves, so Rz = (1 + CL/Cc) / gm2.
xr_z first zero vss rppd w=1u l=21u b=0                          ; 5.5 kohm, slightly above 4.9 kohm (gm2 1.56 mS at 87 uA) for a phase lead
xc_c zero out cap_cmim w=10u l=10u                               ; 0.15 pF, unity-gain frequency 45 to 85 MHz over corners and crossings

* WIRE LOADS
cw_inp inp vss 1.5f                                              ; 15 um
cw_inn inn vss 1.5f                                              ; 15 um
cw_tail tail vss 1.5f                                            ; 15 um
cw_left left vss 1.5f                                            ; 15 um
cw_first first vss 2.5f                                          ; 25 um across to the output stage
cw_out out vss 4f                                                ; 40 um
cw_vbo vbo vss 3f                                                ; 30 um between the two mirror copies

.ends opamp
