source [file join [file dirname [info script]] .. tcl duty.tcl]

lassign $argv f_lo
if {$f_lo eq ""} {
    puts stderr "usage: duty_post.tcl F_LO"
    exit 2
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set period [expr {1.0 / $f_lo}]

set result [duty::read $folder $period 16]
set threshold [dict get $result threshold]
puts [format "vcm_v = %.4f" [dict get $result vcm]]
puts [format "threshold_v = %.4f" $threshold]
set on_times [dict get $result ton]
set on_times_vt [dict get $result ton_vt]
for {set code 0} {$code < 16} {incr code} {
    puts [format "code_%d_ton_ps = %.2f" $code [expr {1e12 * [lindex $on_times $code]}]]
    puts [format "code_%d_ton_vt_ps = %.2f" $code [expr {1e12 * [lindex $on_times_vt $code]}]]
}

proc rises_everywhere {values label} {
    set falls [duty::falls $values]
    foreach code $falls {
        puts "note: $label ON time does not rise from code [expr {$code - 1}] to $code"
    }
    return [expr {[llength $falls] == 0}]
}

lassign [measure::extreme min $on_times] low_code low
lassign [measure::extreme max $on_times] high_code high
lassign [measure::extreme min $on_times_vt] low_code_vt low_vt
lassign [measure::extreme max $on_times_vt] high_code_vt high_vt

puts [format "low_pct = %.3f" [expr {100.0 * $low / $period}]]
puts [format "high_pct = %.3f" [expr {100.0 * $high / $period}]]
puts [format "low_vt_pct = %.3f" [expr {100.0 * $low_vt / $period}]]
puts [format "high_vt_pct = %.3f" [expr {100.0 * $high_vt / $period}]]
puts "low_code = $low_code"
puts "high_code = $high_code"
puts "monotonic = [rises_everywhere $on_times half-supply]"
puts "monotonic_vt = [rises_everywhere $on_times_vt threshold]"
puts [format "gap_ps = %.2f" [expr {1e12 * [lindex [measure::extreme min [dict get $result gap]] 1]}]]
puts [format "gap_vt_ps = %.2f" [expr {1e12 * [lindex [measure::extreme min [dict get $result gap_vt]] 1]}]]
puts [format "starved_reset_mv = %.2f" [expr {1e3 * [dict get $result reset]}]]
puts [format "starved_peak_v = %.4f" [dict get $result peak]]
