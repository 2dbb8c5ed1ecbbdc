source [file join [file dirname [info script]] .. tcl measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set period [expr {1.0 / 810e6}]

# Measure from period 60 on, well after the starving bias and the trim
# bottom-plate leakers have settled from start-up (time constants near 4 ns).
set data [measure::read_columns [file join $folder lo_skew.dat]]
set data [measure::after $data [expr {60.0 * $period}]]
set times [measure::column $data time]
set level [measure::half_supply $data]

set ends_0 [measure::edges $data gate_b0 fall]
set ends_180 [measure::edges $data gate_b180 fall]

set skews [lmap delay [measure::delays_to_next $ends_0 $ends_180] {expr {$delay - $period / 2.0}}]

set on_0 [measure::on_times $times [measure::column $data gate_a0] [measure::column $data gate_b0] $level]
set on_180 [measure::on_times $times [measure::column $data gate_a180] [measure::column $data gate_b180] $level]
# Starved stage: from the input stage's output falling to the first restorer's
# output falling, which holds the ramp and the first restorer's trip point.
proc stage_delays {data input output} {
    measure::delays_to_next [measure::edges $data $input fall] [measure::edges $data $output fall]
}
set starved_0 [measure::mean [stage_delays $data input_0 restorer_0]]
set starved_180 [measure::mean [stage_delays $data input_180 restorer_180]]

puts [format "skew_ps = %.3f" [expr {1e12 * [measure::mean $skews]}]]
puts [format "starved_skew_ps = %.3f" [expr {1e12 * ($starved_180 - $starved_0)}]]
puts [format "ton_0_ps = %.3f" [expr {1e12 * [measure::mean $on_0]}]]
puts [format "ton_180_ps = %.3f" [expr {1e12 * [measure::mean $on_180]}]]
