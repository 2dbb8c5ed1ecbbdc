source [file join [file dirname [info script]] .. tcl chain.tcl]

set plan [chain::plan 2g4]
set code [chain::typical_code]
puts "code = $code"

# The three levels run side by side, so the bench takes one chain run of wall time.
set levels [measure::compression_levels -2]
set names [lmap level $levels {string map {- m . p} [format "level_%g" $level]}]
set results [chain::gains [lmap name $names level $levels {list $name $plan $code $level}] 3]
set gains {}
set pins {}
foreach name $names result $results {
    lassign $result gain pin
    puts [format "%s_gain_db = %.4f" $name $gain]
    puts [format "%s_pin_mv = %.3f" $name [expr {1e3 * $pin}]]
    lappend gains $gain
    lappend pins $pin
}

lassign [measure::compression_point $levels $gains 1.0] point found
if {!$found} {
    puts "note: the gain fell by less than 1 dB up to $point dBm, so icp1db_dbm is a lower bound"
}
puts [format "small_signal_gain_db = %.4f" [lindex $gains 0]]
puts [format "pin_swing_mv = %.3f" [expr {1e3 * [measure::value_at $levels $pins $point]}]]
puts [format "icp1db_dbm = %.3f" $point]
