.subckt bias iref vbn vbp vbo vcm vdd vss

* REFERENCE
xn_ref iref iref vss vss sg13_lv_nmos w=1u l=2u     ; 0.36 V overdrive at 10 uA, long for low lambda

* DELAY LINE BIAS
xn_mp vbp iref vss vss sg13_lv_nmos w=1u l=2u       ; 1:1 copy of the reference
xp_dp vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u        ; 0.34 V overdrive, L of 1 um for current matching
xp_mn vbn vbp vdd vdd sg13_lv_pmos w=2u l=1u        ; 10 uA into the NMOS diode
xn_dn vbn vbn vss vss sg13_lv_nmos w=1u l=2u        ; same density as the reference

* OP-AMP BIAS
xn_mo vbo iref vss vss sg13_lv_nmos w=1u l=2u       ; 1:1 copy of the reference
xp_do vbo vbo vdd vdd sg13_lv_pmos w=2u l=1u        ; op-amp tails mirror this diode

* INPUT COMMON MODE
xp_cm vcm vbp vdd vdd sg13_lv_pmos w=2u l=1u        ; 10 uA into the vcm resistor
xr_cm vcm vss vss rppd w=1u l=109u b=0              ; 28 kohm carrying 10 uA, vcm near 0.28 V

* WIRE LOADS
cw_iref iref vss 10f                                ; 100 um from the pad
cw_vbp vbp vss 2f                                   ; 20 um between the mirrors
cw_vcm vcm vss 3f                                   ; 30 um to the resistor

.ends bias
