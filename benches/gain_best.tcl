source [file join [file dirname [info script]] .. tcl chain.tcl]

set band [lindex $argv 0]
set plan [chain::plan $band]
set code [chain::best_code [chain::environment SIGNOFF_CORNER] [dict get $plan rng]]

lassign [chain::gain ${band}_code_$code $plan $code -20] gain
puts "best_code = $code"
puts [format "gain_db = %.4f" $gain]
