source [file join [file dirname [info script]] .. tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

proc band {path f_rf} {
    set data [measure::read_columns $path]
    set times [measure::column $data time]
    set rf [measure::column $data rf]
    set if [measure::column $data if]
    set gain [measure::gain_db $times $rf $if $f_rf 10e6 30e-9 130e-9]
    lassign [measure::correlate $times $rf $f_rf 30e-9 130e-9] rf_amplitude
    lassign [measure::correlate $times $if 10e6 30e-9 130e-9] if_amplitude
    return [list $gain $rf_amplitude $if_amplitude]
}

lassign [band [file join $folder core.dat] 2.44e9] wanted rf_amplitude if_amplitude
lassign [band [file join $folder core_1g63.dat] 1.63e9] unwanted
puts [format "gain_db = %.4f" $wanted]
puts [format "rf_pin_mv = %.4f" [expr {1e3 * $rf_amplitude}]]
puts [format "if_out_mv = %.4f" [expr {1e3 * $if_amplitude}]]
puts [format "gain_1g63_db = %.4f" $unwanted]
puts [format "rejection_db = %.4f" [expr {$wanted - $unwanted}]]
