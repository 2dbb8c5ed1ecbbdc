.subckt rf_input rf_p rf_n vcm vss

* TERMINATION
xr_p rf_p vcm vss rppd w=4u l=0.5u b=0          ; 50 ohm with its heads, wide for current and matching
xr_n rf_n vcm vss rppd w=4u l=0.5u b=0          ; same as rf_p

* COMMON-MODE DECOUPLING
xc_cm vcm vss cap_cmim w=36.5u l=36.5u          ; 2 pF holds vcm against the sampling kick

* WIRE LOADS
cw_rf_p rf_p vss 3f                             ; 30 um from the pad
cw_rf_n rf_n vss 3f                             ; 30 um from the pad
cw_vcm vcm vss 4f                               ; 40 um to the bias and the capacitor

.ends rf_input
