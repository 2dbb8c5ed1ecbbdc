source [file join [file dirname [info script]] .. tcl chain.tcl]

# Gain against duty from stepping the RC model of the hold node, for tau_h of
# 30, 100 and 150 ps (the plan's table).
set duties {10 12 15 20 25}
set table {
    30 {-1.0 -1.4 -2.2 -4.4 -7.4}
    100 {-1.3 -1.8 -2.9 -5.4 -9.0}
    150 {-1.3 -1.9 -3.0 -5.6 -9.6}
}

proc table_gain {duties gains duty} {
    if {$duty <= [lindex $duties 0]} {return [lindex $gains 0]}
    for {set i 1} {$i < [llength $duties]} {incr i} {
        set upper [lindex $duties $i]
        if {$duty <= $upper} {
            set lower [lindex $duties [expr {$i - 1}]]
            set a [lindex $gains [expr {$i - 1}]]
            set b [lindex $gains $i]
            return [expr {$a + ($b - $a) * ($duty - $lower) / ($upper - $lower)}]
        }
    }
    return [lindex $gains end]
}

# CHAIN RUNS AT FOUR CODES
set plan [chain::plan 2g4]
set f_rf [dict get $plan frf]
set f_if [dict get $plan fif]
set t0 [dict get $plan tsettle]
set t1 [expr {$t0 + 1.0 / $f_if}]
set period [expr {1.0 / [dict get $plan flo]}]

foreach code {0 4 8 12} {
    set data [chain::run core_code_$code $plan $code -20 review/core_tran.inc]
    set times [measure::column $data time]
    set rf [measure::column $data rf]
    set hold [measure::column $data hold]
    set level [measure::half_supply $data]

    set ons [measure::on_times $times [measure::column $data gate_a] [measure::column $data gate_b] $level]
    set duty [expr {100.0 * [tcl::mathop::+ {*}$ons] / [llength $ons] / $period}]

    # Held value: the hold node at each pulse end of either phase, one sample
    # each half LO period, correlated at the IF as a staircase.
    set ends [measure::crossings $times [measure::column $data gate_b] $level fall]
    set held_times {}
    set held {}
    foreach end $ends {
        set sample [expr {$end + 20e-12}]
        if {$sample >= [lindex $times end]} break
        lappend held_times $sample
        lappend held [measure::value_at $times $hold $sample]
    }
    # The staircase is held flat to both ends of the window.
    set held_times [linsert $held_times 0 $t0]
    set held [linsert $held 0 [lindex $held 0]]
    lappend held_times $t1
    lappend held [lindex $held end]

    lassign [measure::correlate $times $rf $f_rf $t0 $t1] pin
    lassign [measure::correlate $held_times $held $f_if $t0 $t1] held_amplitude
    set gain [measure::gain_db $times $rf [measure::column $data if] $f_rf $f_if $t0 $t1]
    set held_gain [expr {20.0 * log10($held_amplitude / $pin)}]

    set expected_30 [table_gain $duties [dict get $table 30] $duty]
    set expected_100 [table_gain $duties [dict get $table 100] $duty]
    puts [format "code_%d_duty_pct = %.2f" $code $duty]
    puts [format "code_%d_gain_db = %.3f" $code $gain]
    puts [format "code_%d_held_db = %.3f" $code $held_gain]
    puts [format "code_%d_table_db = %.3f" $code [expr {0.5 * ($expected_30 + $expected_100)}]]
}
