source [file join [file dirname [info script]] .. tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

proc band_gain {path f_rf} {
    set data [measure::read_columns $path]
    return [measure::gain_db [measure::column $data time] [measure::column $data rf] \
        [measure::column $data if] $f_rf 10e6 30e-9 130e-9]
}

set wanted [band_gain [file join $folder h2_2g4.dat] 2.44e9]
set unwanted [band_gain [file join $folder h2_1g63.dat] 1.63e9]
puts [format "gain_2g4_db = %.4f" $wanted]
puts [format "gain_1g63_db = %.4f" $unwanted]
puts [format "rejection_db = %.4f" [expr {$wanted - $unwanted}]]
