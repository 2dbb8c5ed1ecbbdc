.subckt delay_line in out ref trim0 trim1 trim2 trim3 range vbs vdd vss

* Multi-finger devices on both gates' paths are written as instances of two
* fingers, which share their drain as drawn fingers do. The kit draws one L
* error for each instance, and the extraction of a drawn device gives each
* finger its own, so one instance for all fingers would overstate the skew.

* INPUT STAGE
* Shared by the starved path and the replica, so its delay is common to both gates.
xn_in x in vss vss sg13_lv_nmos w=8u l=0.13u ng=2        ; releases the node and starts the replica edge
xp_in x in vdd vdd sg13_lv_pmos w=12u l=0.25u ng=2       ; reset edge; at 8 um node a had no time to recover at ss_cold

* RANGE SELECT
xn_rinv range_b range vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_rinv range_b range vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn_rpass vbx range_b vbs vss sg13_lv_nmos w=2u l=0.13u ng=1  ; extra fingers on vbs with range low
xp_rpass vbx range vbs vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp_roff vbx range_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; extra fingers off with range high

* STARVING SOURCE
* The starving devices sit on the node with their sources on vdd and never switch,
* so nothing but the node moves on them. The reset device holds the node against
* their current between ramps.
xp_slow_1 node vbs vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2  ; 10 fingers of the bias diode, range 1, as five instances
xp_slow_2 node vbs vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2
xp_slow_3 node vbs vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2
xp_slow_4 node vbs vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2
xp_slow_5 node vbs vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2
xp_fast_1 node vbx vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2  ; 14 fingers more with range low, as seven instances
xp_fast_2 node vbx vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2
xp_fast_3 node vbx vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2
xp_fast_4 node vbx vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2
xp_fast_5 node vbx vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2
xp_fast_6 node vbx vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2
xp_fast_7 node vbx vdd vdd sg13_lv_pmos w=8u l=1.2u ng=2

* STARVED NODE
xn_reset_1 node x vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 2 x 10 um hold the node near vss against the starving current; 5 um fingers, since 2.5 um ones let it rise to 51 mV at ss_cold
xn_reset_2 node x vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* TRIM BANK
* Bottom-plate switches keep their gate drive at the full supply over the whole ramp.
xc_trim0 node bottom0 cap_cmim w=5.3u l=5.3u              ; 43 fF unit
xc_trim1 node bottom1 cap_cmim w=5.3u l=5.3u m=2              ; binary weights from unit copies
xc_trim2 node bottom2 cap_cmim w=5.3u l=5.3u m=4
xc_trim3 node bottom3 cap_cmim w=5.3u l=5.3u m=8
xn_trim0 bottom0 trim0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; width follows the bit weight
xn_trim1 bottom1 trim1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xn_trim2 bottom2 trim2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xn_trim3 bottom3 trim3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4

* BOTTOM-PLATE LEAKERS
* An off bit's bottom plate would float and keep whatever charge start-up left on it,
* so the two lines would differ for some tens of LO periods. Each leaker pulls it back
* to vss with a time constant near 4 ns, still long against the ramp. The leakers keep
* the gate area of the earlier 15 um ones, because their channels load the node
* through the plates at code 0.
xn_leak0 bottom0 vdd vss vss sg13_lv_nmos w=0.32u l=7u ng=1   ; width follows the bit weight
xn_leak1 bottom1 vdd vss vss sg13_lv_nmos w=0.64u l=7u ng=1
xn_leak2 bottom2 vdd vss vss sg13_lv_nmos w=1.29u l=7u ng=1
xn_leak3 bottom3 vdd vss vss sg13_lv_nmos w=2.57u l=7u ng=1

* RESTORING INVERTERS
xn_restore1_1 a node vss vss sg13_lv_nmos w=4u l=0.5u ng=2   ; 3 x 4 um, 6 um2 for the trip point's matching
xn_restore1_2 a node vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xn_restore1_3 a node vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xp_restore1 a node vdd vdd sg13_lv_pmos w=6u l=0.4u ng=1    ; trip near 0.4 V, strong enough to reset a fully between ramps
xp_restore2_1 b a vdd vdd sg13_lv_pmos w=4u l=0.4u ng=2    ; 4 x 4 um: pulse-ending edge on a slow input, L 0.4 um and four L errors against L mismatch
xp_restore2_2 b a vdd vdd sg13_lv_pmos w=4u l=0.4u ng=2
xp_restore2_3 b a vdd vdd sg13_lv_pmos w=4u l=0.4u ng=2
xp_restore2_4 b a vdd vdd sg13_lv_pmos w=4u l=0.4u ng=2
xn_restore2 b a vss vss sg13_lv_nmos w=6u l=0.13u ng=2      ; reset edge, as strong as the PMOS
xn_restore3_1 out b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 2 x 4 um end the pulse into the core driver
xn_restore3_2 out b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp_restore3_1 out b vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2 ; 4 x 4 um, as strong as the NMOS
xp_restore3_2 out b vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_restore3_3 out b vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_restore3_4 out b vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2

* REPLICA
* Copies of the restorers, driven from the input stage. Each stage's rising edge
* stands in for the restorer's falling one. The first stands in for the first
* restorer's slow response to the ramp, so its width sets the pulse length
* against the second stage's gate load.
xp_replica1_1 r1 x vdd vdd sg13_lv_pmos w=3.3u l=0.25u ng=2 ; 2 x 3.3 um: sets code 0 at 143 ps at tt against the second stage's gate load
xp_replica1_2 r1 x vdd vdd sg13_lv_pmos w=3.3u l=0.25u ng=2
xn_replica1 r1 x vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xn_replica2 r2 r1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp_replica2_1 r2 r1 vdd vdd sg13_lv_pmos w=4u l=0.4u ng=2  ; copy of xp_restore2, four instances
xp_replica2_2 r2 r1 vdd vdd sg13_lv_pmos w=4u l=0.4u ng=2
xp_replica2_3 r2 r1 vdd vdd sg13_lv_pmos w=4u l=0.4u ng=2
xp_replica2_4 r2 r1 vdd vdd sg13_lv_pmos w=4u l=0.4u ng=2
xp_replica3_1 ref r2 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2 ; 4 x 4 um, its rise starts the pulse, as xp_restore3 is written
xp_replica3_2 ref r2 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_replica3_3 ref r2 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xp_replica3_4 ref r2 vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xn_replica3 ref r2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* WIRE LOADS
cw_node node vss 5f                                       ; 50 um across the trim bank
cw_x x vss 3f                                             ; 30 um to the reset and replica
cw_vbx vbx vss 3f                                         ; 30 um along the range fingers
cw_vbs vbs vss 3f                                         ; 30 um along the starving gates
cw_in in vss 2f                                           ; 20 um from the cell edge
cw_out out vss 2f                                         ; 20 um to the cell edge
cw_ref ref vss 2f                                         ; 20 um to the cell edge
cw_trim0 trim0 vss 2f                                     ; 20 um into the trim bank
cw_trim1 trim1 vss 2f
cw_trim2 trim2 vss 2f
cw_trim3 trim3 vss 2f
cw_range range vss 2f                                     ; 20 um to the range select

.ends delay_line
