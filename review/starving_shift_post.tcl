source [file join [file dirname [info script]] .. tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set period [expr {1.0 / 810e6}]

# ON times at half the supply, and the starved node's worst distance from vss
# at the edges that start a ramp, for one starving current.
proc sweep {folder moved period} {
    set on_times {}
    set reset_worst 0.0
    for {set code 0} {$code < 16} {incr code} {
        set data [measure::read_columns [file join $folder shift_${moved}_$code.dat]]
        set level [measure::half_supply $data]
        set data [measure::after $data [expr {2.0 * $period}]]
        set times [measure::column $data time]
        lappend on_times [measure::mean [measure::on_times $times [measure::column $data gate_a] \
            [measure::column $data gate_b] $level]]
        set starved [measure::column $data starved]
        foreach edge [measure::crossings $times [measure::column $data clock] $level rise] {
            set value [expr {abs([measure::value_at $times $starved $edge])}]
            if {$value > $reset_worst} {set reset_worst $value}
        }
    }
    return [list $on_times $reset_worst]
}

lassign [sweep $folder 0 $period] nominal
set nominal_15 [lindex $nominal 15]
puts [format "nominal_code_15_ton_ps = %.2f" [expr {1e12 * $nominal_15}]]

foreach moved {-0.1 0.1} label {minus plus} {
    lassign [sweep $folder $moved $period] on_times reset_worst
    set code_15 [lindex $on_times 15]
    set rising 1
    for {set code 1} {$code < 16} {incr code} {
        if {[lindex $on_times $code] <= [lindex $on_times [expr {$code - 1}]]} {set rising 0}
    }
    puts [format "%s_code_15_ton_ps = %.2f" $label [expr {1e12 * $code_15}]]
    puts [format "%s_code_15_move_pct = %.2f" $label [expr {100.0 * ($code_15 / $nominal_15 - 1.0)}]]
    puts [format "%s_code_0_ton_ps = %.2f" $label [expr {1e12 * [lindex $on_times 0]}]]
    puts "${label}_monotonic = $rising"
    puts [format "%s_starved_reset_mv = %.2f" $label [expr {1e3 * $reset_worst}]]
}
