.subckt ssmix rf_p rf_n lo_p lo_n trim0 trim1 trim2 trim3 range iref out_p out_n vdd vss

* BIAS AND INPUT
xbias iref vbs vbo vcm vdd vss bias
xrf rf_p rf_n vcm vss rf_input

* LO PATH
xlo lo_p lo_n ck0 ck180 vdd vss lo_buffer
xdl0 ck0 dl0 ref0 trim0 trim1 trim2 trim3 range vbs vdd vss delay_line
xdl180 ck180 dl180 ref180 trim0 trim1 trim2 trim3 range vbs vdd vss delay_line

* SAMPLER
xcore rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd vss mixer_core

* IF FOLLOWERS
xop_p hold_p out_p out_p vbo vdd vss opamp
xop_n hold_n out_n out_n vbo vdd vss opamp

* WIRE LOADS
cw_hold_p hold_p vss 10f                                       ; 100 um to the followers
cw_hold_n hold_n vss 10f                                       ; 100 um to the followers
cw_dl0 dl0 vss 3f                                              ; 30 um from each delay line to the core
cw_dl180 dl180 vss 3f                                          ; 30 um from each delay line to the core
cw_ref0 ref0 vss 3f                                            ; 30 um from each delay line to the core
cw_ref180 ref180 vss 3f                                        ; 30 um from each delay line to the core
cw_vbs vbs vss 10f                                             ; starving bias runs to both delay lines
cw_vbo vbo vss 10f                                             ; bias runs to both followers

.ends ssmix
