source [file join [file dirname [info script]] .. tcl measure.tcl]

lassign $argv f_lo
if {$f_lo eq ""} {
    puts stderr "usage: duty_post.tcl F_LO"
    exit 2
}
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set period [expr {1.0 / $f_lo}]

proc smallest {values} {
    lindex [measure::extreme min $values] 1
}

# CONDUCTION THRESHOLD
# Gate voltage at which the unit switch with its source at vcm carries
# 100 nA times W/L (3.85 uA at 5 um by 0.13 um).
set sweep [measure::read_columns [file join $folder duty_threshold.dat]]
set threshold [measure::level_at [measure::column $sweep v-sweep] \
    [measure::column $sweep switch_current] 3.85e-6]
set vcm [lindex [measure::column $sweep vcm_level] 0]
puts [format "vcm_v = %.4f" $vcm]
puts [format "threshold_v = %.4f" $threshold]

# The first two LO periods are start-up and are left out.
set t_start [expr {2.0 * $period}]

set on_times {}
set on_times_vt {}
set gaps {}
set gaps_vt {}
set reset_worst {}
set peak_worst {}
for {set code 0} {$code < 16} {incr code} {
    set data [measure::read_columns [file join $folder duty_$code.dat]]
    set supply [lindex [measure::column $data supply] 0]
    set level [expr {$supply / 2.0}]

    set data [measure::after $data $t_start]
    set times [measure::column $data time]
    set gate_a [measure::column $data gate_a]
    set gate_b [measure::column $data gate_b]

    set ons [measure::on_times $times $gate_a $gate_b $level]
    set ons_vt [measure::on_times $times $gate_a $gate_b $threshold]
    lappend on_times [measure::mean $ons]
    lappend on_times_vt [measure::mean $ons_vt]
    puts [format "code_%d_ton_ps = %.2f" $code [expr {1e12 * [measure::mean $ons]}]]
    puts [format "code_%d_ton_vt_ps = %.2f" $code [expr {1e12 * [measure::mean $ons_vt]}]]

    # Other LO edge: the hold-side gate must fall before the RF-side gate rises.
    lappend gaps [smallest [measure::gaps $times $gate_a $gate_b $level]]
    lappend gaps_vt [smallest [measure::gaps $times $gate_a $gate_b $threshold]]

    # Starved node: its distance from the reset rail at each edge that starts a
    # ramp, and its lowest value at each reset edge.
    set starved [measure::column $data starved]
    set clock [measure::column $data clock]
    foreach edge [measure::crossings $times $clock $level rise] {
        set value [expr {abs([measure::value_at $times $starved $edge])}]
        if {$reset_worst eq {} || $value > $reset_worst} {set reset_worst $value}
    }
    foreach edge [measure::crossings $times $clock $level fall] {
        set value [measure::value_at $times $starved $edge]
        if {$peak_worst eq {} || $value < $peak_worst} {set peak_worst $value}
    }
}

if {$reset_worst eq {} || $peak_worst eq {}} {
    error "duty: the input never crossed half the supply"
}

proc rises_everywhere {values label} {
    set rising 1
    for {set code 1} {$code < [llength $values]} {incr code} {
        if {[lindex $values $code] <= [lindex $values [expr {$code - 1}]]} {
            set rising 0
            puts "note: $label ON time does not rise from code [expr {$code - 1}] to $code"
        }
    }
    return $rising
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
puts [format "gap_ps = %.2f" [expr {1e12 * [smallest $gaps]}]]
puts [format "gap_vt_ps = %.2f" [expr {1e12 * [smallest $gaps_vt]}]]
puts [format "starved_reset_mv = %.2f" [expr {1e3 * $reset_worst}]]
puts [format "starved_peak_v = %.4f" $peak_worst]
