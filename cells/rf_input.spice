.subckt rf_input rf_p rf_n vcm vss
xr_p rf_p vcm vss rppd w=4u l=0.5u b=0
xr_n rf_n vcm vss rppd w=4u l=0.5u b=0
xc vcm vss cap_cmim w=36u l=36u
.ends
