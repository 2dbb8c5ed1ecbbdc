.subckt bias iref vbs vbo vcm vdd vss

* REFERENCE
xn_ref iref iref vss vss sg13_lv_nmos w=1u l=2u     ; 0.36 V overdrive at 10 uA, long for low lambda

* STARVING BIAS
* One diode sets the starving gates of both delay lines, so that their currents
* differ only by the starving devices' own mismatch. The node edges pump these
* gates, and their mean settles after start-up with the diode's gm against some
* 3 pF of starving gates. The diode is therefore five fingers at 189 uA, which
* gives a time constant near 4 ns. A capacitor on vbs would only slow it.
xp_sr sref vbp vdd vdd sg13_lv_pmos w=2u l=1u         ; 10 uA copy for a reference of low overdrive
xn_sr sref sref vss vss sg13_lv_nmos w=8u l=2u        ; 0.15 V overdrive, so its copy keeps headroom under vbs at 1.08 V
xn_ms vbs sref vss vss sg13_lv_nmos w=151.2u l=2u ng=20 ; 189 uA, so the duty ends keep their margin at the crossings
xp_ds vbs vbs vdd vdd sg13_lv_pmos w=20u l=1.2u ng=5    ; five starving fingers as a diode

* OP-AMP BIAS
xn_mo vbo iref vss vss sg13_lv_nmos w=1u l=2u       ; 1:1 copy of the reference
xp_do vbo vbo vdd vdd sg13_lv_pmos w=2u l=1u        ; op-amp tails mirror this diode

* INPUT COMMON MODE
xn_mp vbp iref vss vss sg13_lv_nmos w=1u l=2u       ; 1:1 copy of the reference
xp_dp vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u        ; 10 uA diode for the vcm source
xp_cm vcm vbp vdd vdd sg13_lv_pmos w=2u l=1u        ; 10 uA into the vcm resistor
xr_cm vcm vss vss rppd w=1u l=109u b=0              ; 28 kohm carrying 10 uA, vcm near 0.28 V

* WIRE LOADS
cw_iref iref vss 10f                                ; 100 um from the pad
cw_vbp vbp vss 2f                                   ; 20 um between the mirrors
cw_vcm vcm vss 3f                                   ; 30 um to the resistor

.ends bias
