source [file join [file dirname [info script]] .. tcl measure.tcl]

lassign $argv f_lo
if {$f_lo eq ""} {
    puts stderr "usage: duty_post.tcl F_LO"
    exit 2
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set period [expr {1.0 / $f_lo}]

# The first two LO periods are start-up and are left out.
set t_start [expr {2.0 * $period}]

set on_times {}
set reset_worst {}
set peak_worst {}
for {set code 0} {$code < 16} {incr code} {
    set data [measure::read_columns [file join $folder duty_$code.dat]]
    set supply [lindex [measure::column $data supply] 0]
    set level [expr {$supply / 2.0}]

    set data [measure::after $data $t_start]
    set kept_times [measure::column $data time]
    set kept [dict remove $data time]

    set ons [measure::on_times $kept_times [dict get $kept gate_a] [dict get $kept gate_b] $level]
    set mean [expr {[tcl::mathop::+ {*}$ons] / [llength $ons]}]
    lappend on_times $mean
    puts [format "code_%d_ton_ps = %.2f" $code [expr {1e12 * $mean}]]

    # Starved node: its distance from the reset rail at each rising input edge,
    # and its lowest value at each falling one.
    set starved [dict get $kept starved]
    set clock [dict get $kept clock]
    foreach edge [measure::crossings $kept_times $clock $level rise] {
        set value [measure::value_at $kept_times $starved $edge]
        set value [expr {abs($value)}]
        if {$reset_worst eq {} || $value > $reset_worst} {set reset_worst $value}
    }
    foreach edge [measure::crossings $kept_times $clock $level fall] {
        set value [measure::value_at $kept_times $starved $edge]
        if {$peak_worst eq {} || $value < $peak_worst} {set peak_worst $value}
    }
}

if {$reset_worst eq {} || $peak_worst eq {}} {
    error "duty: the input never crossed half the supply"
}

lassign [measure::extreme min $on_times] low_code low
lassign [measure::extreme max $on_times] high_code high
set rising 1
for {set code 1} {$code < 16} {incr code} {
    if {[lindex $on_times $code] <= [lindex $on_times [expr {$code - 1}]]} {
        set rising 0
        puts "note: ON time does not rise from code [expr {$code - 1}] to $code"
    }
}

puts [format "low_pct = %.3f" [expr {100.0 * $low / $period}]]
puts [format "high_pct = %.3f" [expr {100.0 * $high / $period}]]
puts "low_code = $low_code"
puts "high_code = $high_code"
puts "monotonic = $rising"
puts [format "starved_reset_mv = %.2f" [expr {1e3 * $reset_worst}]]
puts [format "starved_peak_v = %.4f" $peak_worst]
