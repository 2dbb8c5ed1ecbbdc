source [file join [file dirname [info script]] .. tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# The trip point is the node voltage at which the first restorer's output
# crosses half the supply. The slope tells whether the starving devices are
# still saturated there: a few percent per 100 mV, against tens in triode.
foreach range {0 1} {
    set data [measure::read_columns [file join $folder starving_$range.dat]]
    set node [measure::column $data v-sweep]
    set current [measure::column $data current_$range]
    set restorer [measure::column $data restorer_$range]
    set supply [lindex [measure::column $data supply] 0]

    set falling [lmap value $restorer {expr {-$value}}]
    set trip [measure::level_at $node $falling [expr {-$supply / 2.0}]]
    set at_trip [measure::value_at $node $current $trip]
    set below [measure::value_at $node $current [expr {$trip - 0.05}]]
    set above [measure::value_at $node $current [expr {$trip + 0.05}]]
    if {$at_trip <= 0} {
        error "starving: no current into the node in range $range ($at_trip A)"
    }

    puts [format "trip_%d_v = %.4f" $range $trip]
    puts [format "current_%d_ua = %.2f" $range [expr {1e6 * $at_trip}]]
    puts [format "slope_%d_pct = %.2f" $range [expr {100.0 * ($below - $above) / $at_trip}]]
}
