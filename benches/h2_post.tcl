source [file join [file dirname [info script]] .. tcl h2.tcl]

lassign $argv unwanted_start wanted_start span
if {$span eq ""} {
    puts stderr "usage: h2_post.tcl UNWANTED_START WANTED_START SPAN"
    exit 2
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set period [expr {1.0 / 810e6}]
set window 100e-9

# GAINS OF THE TWO TONES
set data [measure::read_columns [file join $folder h2.dat]]
set times [measure::column $data time]
set rf [measure::column $data rf]
set if [measure::column $data if]

set unwanted [measure::gain_db $times $rf $if 1.63e9 10e6 $unwanted_start [expr {$unwanted_start + $window}]]
set wanted [measure::gain_db $times $rf $if 2.44e9 10e6 $wanted_start [expr {$wanted_start + $window}]]
puts [format "gain_2g4_db = %.4f" $wanted]
puts [format "gain_1g63_db = %.4f" $unwanted]
puts [format "rejection_db = %.4f" [h2::rejection_db $wanted $unwanted]]

# SKEW OVER THE SPAN THAT IS READ
set gates [measure::read_columns [file join $folder h2_gates.dat]]
set gate_times [measure::column $gates time]
set level [measure::half_supply $gates]
set pairs [h2::pulse_end_skews $gate_times [measure::column $gates gate_0] \
    [measure::column $gates gate_180] $level $period]
lassign [h2::skew_drift $pairs $unwanted_start [expr {$wanted_start + $window}] $span $period] \
    first last change size
puts [format "skew_start_ps = %.4f" [expr {1e12 * $first}]]
puts [format "skew_end_ps = %.4f" [expr {1e12 * $last}]]
puts [format "skew_change_ps = %.4f" [expr {1e12 * $change}]]
puts [format "skew_drift_ps = %.4f" [expr {1e12 * $size}]]
