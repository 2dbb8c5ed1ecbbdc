source [file join [file dirname [info script]] .. tcl h2.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set period [expr {1.0 / 810e6}]

set data [measure::read_columns [file join $folder settle.dat]]
set times [measure::column $data time]
set level [measure::half_supply $data]

# EACH LO PERIOD
set rows [h2::periods $times [measure::column $data gate_a0] [measure::column $data gate_b0] \
    [measure::column $data gate_b180] $level $period]
puts "period  end_ns  ton_ps  skew_ps"
foreach row $rows {
    lassign $row index end on skew
    puts [format "%6d %7.2f %7.2f %8.3f" $index [expr {1e9 * $end}] [expr {1e12 * $on}] [expr {1e12 * $skew}]]
}

# FINAL VALUES AND SETTLING
# The last 20 periods stand for the settled state.
set tail [lrange $rows end-19 end]
set on_final [measure::mean [lmap row $tail {lindex $row 2}]]
set skew_final [measure::mean [lmap row $tail {lindex $row 3}]]
set on_pairs [lmap row $rows {list [lindex $row 1] [lindex $row 2]}]
set skew_pairs [lmap row $rows {list [lindex $row 1] [lindex $row 3]}]

proc at_time {pairs t} {
    foreach pair $pairs {
        if {[lindex $pair 0] >= $t} {
            return [lindex $pair 1]
        }
    }
    error "settle: nothing after $t s"
}

puts [format "ton_final_ps = %.3f" [expr {1e12 * $on_final}]]
puts [format "skew_final_ps = %.3f" [expr {1e12 * $skew_final}]]
puts [format "ton_30ns_ps = %.3f" [expr {1e12 * [at_time $on_pairs 30e-9]}]]
puts [format "skew_30ns_ps = %.3f" [expr {1e12 * [at_time $skew_pairs 30e-9]}]]
puts [format "ton_settled_ns = %.2f" [expr {1e9 * [h2::settled_after $on_pairs $on_final 0.2e-12]}]]
puts [format "skew_settled_ns = %.2f" [expr {1e9 * [h2::settled_after $skew_pairs $skew_final 0.1e-12]}]]

# TIME CONSTANTS
# Period means of the starving gates, their mirror's reference and the largest trim plate of each line.
foreach {name column} {bias bias reference reference plate_0 plate_0 plate_180 plate_180} {
    set means [h2::period_means $times [measure::column $data $column] $period]
    puts [format "tau_%s_ns = %.2f" $name [expr {1e9 * [h2::time_constant $means]}]]
}
