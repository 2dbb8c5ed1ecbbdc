source [file join [file dirname [info script]] .. tcl chain.tcl]

set plan [chain::plan 2g4]
set code [chain::typical_code]
puts "code = $code"

proc run_level {plan code level} {
    set name [string map {- m . p} "level_$level"]
    lassign [chain::gain $name $plan $code $level] gain pin
    puts [format "%s_gain_db = %.4f" $name $gain]
    puts [format "%s_pin_mv = %.3f" $name [expr {1e3 * $pin}]]
    return [list $gain $pin]
}

set results [dict create]
foreach level {-30 -2} {
    dict set results $level [run_level $plan $code $level]
}
# The first two runs decide which side of -2 dBm the other three look at.
set small [lindex [dict get $results -30] 0]
set drop [expr {$small - [lindex [dict get $results -2] 0]}]
set more [expr {$drop >= 1.0 ? {-14 -8 -5} : {1 4 7}}]
foreach level $more {
    dict set results $level [run_level $plan $code $level]
}

set levels [lsort -real [dict keys $results]]
set gains [lmap level $levels {lindex [dict get $results $level] 0}]
set pins [lmap level $levels {lindex [dict get $results $level] 1}]
lassign [measure::compression_point $levels $gains 1.0] point found
if {!$found} {
    puts "note: the gain fell by less than 1 dB up to $point dBm, so icp1db_dbm is a lower bound"
}

# Pin swing at the compression point, interpolated in level.
set swing [lindex $pins end]
for {set index 1} {$index < [llength $levels]} {incr index} {
    set upper [lindex $levels $index]
    if {$point <= $upper} {
        set lower [lindex $levels [expr {$index - 1}]]
        set share [expr {($point - $lower) / ($upper - $lower)}]
        set a [lindex $pins [expr {$index - 1}]]
        set b [lindex $pins $index]
        set swing [expr {$a + $share * ($b - $a)}]
        break
    }
}
puts [format "small_signal_gain_db = %.4f" $small]
puts [format "pin_swing_mv = %.3f" [expr {1e3 * $swing}]]
puts [format "icp1db_dbm = %.3f" $point]
