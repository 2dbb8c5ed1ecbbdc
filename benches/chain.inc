.include cells/ssmix.spice
.include benches/lo_drive.inc
.include benches/trim_static.inc

* RF FROM 50 OHM PER SIDE THROUGH DC BLOCKS
* Source EMF per side for the power available from the 100 ohm differential source.
.param vrf = {sqrt(8 * 100 * 1e-3 * pow(10, pav_dbm / 10)) / 2}
vrf_p rf_p_src 0 dc 0 sin(0 {vrf} {frf} 0 0 0)
vrf_n rf_n_src 0 dc 0 sin(0 {vrf} {frf} 0 0 180)
rrf_p rf_p_src rf_p_dc 50
rrf_n rf_n_src rf_n_dc 50
cdc_p rf_p_dc rf_p 20p
cdc_n rf_n_dc rf_n 20p

* DEVICE AND IF LOADS
xdut rf_p rf_n lo_p lo_n trim0 trim1 trim2 trim3 range iref out_p out_n vdd 0 ssmix
cload_p out_p 0 1p
cload_n out_n 0 1p
rload_p out_p 0 10k
rload_n out_n 0 10k
