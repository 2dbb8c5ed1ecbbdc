.subckt delay_line in out trim0 trim1 trim2 trim3 range vbn vbp vdd vss

* INPUT INVERTER
xn_in x in vss vss sg13_lv_nmos w=14u l=0.15u ng=2       ; fast pull-down starts the ramp, 2.1 um2 for matching
xp_in x in vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2       ; reset edge only, 2 um2

* LOCAL BIAS
* The starving gates hang on a local 100 uA diode fed from vbn, and vbp is left unconnected.
* Gate charge pumped by the starving drains recovers through the 10 uA vbp diode only after
* some 30 ns, which shifts T_on by more than 10 % over a 10-period run.
xn_bias pbias vbn vss vss sg13_lv_nmos w=10u l=2u ng=5  ; 10 copies of the vbn diode, 100 uA settles in a few LO periods
xp_bias pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=10 ; 10 copies of the vbp diode, same 0.34 V overdrive
xc_bias pbias vdd cap_cmim w=18u l=18u                   ; 0.5 pF against the kick from the starving drains

* STARVING SOURCE
xp_slow mid pbias vdd vdd sg13_lv_pmos w=28u l=1u ng=14   ; 14 copies of the diode, 140 uA in both ranges, L 1 um for matching
xp_fast fast pbias vdd vdd sg13_lv_pmos w=50u l=1u ng=25  ; 25 copies more, 390 uA in all with range low
xp_range mid range fast vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; on with range low, wide for little drop

* STARVED NODE
* The switch sits between the starving devices and the starved node, so the charge held on mid
* is dumped onto the node at every rising input edge. This cancels the starving devices' own
* drain capacitance and is part of the code-0 delay.
xp_switch node x mid vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; passes 390 uA with the starving device still saturated
xn_reset node x vss vss sg13_lv_nmos w=4u l=0.13u ng=1  ; full-strength reset, node back within a few mV of vss

* TRIM BANK
* Bottom-plate switches keep their gate drive at the full supply over the whole ramp.
xc_trim0 node bottom0 cap_cmim w=2.9u l=2.9u               ; 13 fF unit, 16 ps a code with range low
xc_trim1 node bottom1 cap_cmim w=2.9u l=2.9u m=2         ; binary weights from unit copies
xc_trim2 node bottom2 cap_cmim w=2.9u l=2.9u m=4         ; binary weights from unit copies
xc_trim3 node bottom3 cap_cmim w=2.9u l=2.9u m=8         ; binary weights from unit copies
xn_trim0 bottom0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; width follows the bit weight, so every bit has the same RC
xn_trim1 bottom1 trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; weighted like its capacitor
xn_trim2 bottom2 trim2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1  ; weighted like its capacitor
xn_trim3 bottom3 trim3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; weighted like its capacitor

* RESTORING INVERTERS
xn_restore1 a node vss vss sg13_lv_nmos w=8u l=0.25u ng=2  ; trip near VDD/2, 2 um2
xp_restore1 a node vdd vdd sg13_lv_pmos w=14u l=0.15u ng=2 ; 2.9 times the NMOS W/L for a balanced trip
xp_restore2 b a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2    ; pulse-ending edge, 2.1 um2 at minimum L for speed
xn_restore2 b a vss vss sg13_lv_nmos w=4u l=0.5u ng=1      ; reset edge only, 2 um2
xn_restore3 out b vss vss sg13_lv_nmos w=16u l=0.13u ng=2  ; ends the pulse into the core pre-driver, 2.1 um2
xp_restore3 out b vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2   ; reset edge, 2 um2

* WIRE LOADS
cw_node node vss 4f                                     ; 40 um across the trim bank
cw_mid mid vss 3f                                       ; 30 um along the starving devices
cw_fast fast vss 3f                                     ; 30 um along the range fingers
cw_x x vss 2f                                           ; 20 um to the switch and reset
cw_pbias pbias vss 4f                                   ; 40 um along the starving gates
cw_in in vss 2f                                         ; 20 um from the cell edge
cw_out out vss 2f                                       ; 20 um to the cell edge
cw_trim0 trim0 vss 2f                                   ; 20 um into the trim bank
cw_trim1 trim1 vss 2f                                   ; 20 um into the trim bank
cw_trim2 trim2 vss 2f                                   ; 20 um into the trim bank
cw_trim3 trim3 vss 2f                                   ; 20 um into the trim bank
cw_range range vss 2f                                   ; 20 um to the range switch

.ends delay_line
