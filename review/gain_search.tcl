source [file join [file dirname [info script]] .. tcl chain.tcl]

set band [lindex $argv 0]
set plan [chain::plan $band]

proc run_code {band plan code} {
    lassign [chain::gain ${band}_code_$code $plan $code -20] gain
    puts [format "code_%d_gain_db = %.4f" $code $gain]
    return $gain
}

lassign [measure::trim_search [list run_code $band $plan] 15 4] best gain tried
puts "codes_run = [dict size $tried]"
puts "best_code = $best"
puts [format "gain_db = %.4f" $gain]
