package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl h2.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# GATE WAVEFORMS
# Pulses of 1.2 V on a 2 ps grid with 20 ps linear edges centred on the given
# times, so that each crossing of 0.6 V falls exactly on its edge time.
set period 1e-9

proc gate_value {t pulses} {
    set value 0.0
    foreach pulse $pulses {
        lassign $pulse rise fall
        set up [expr {min(1.0, max(0.0, ($t - $rise) / 20e-12 + 0.5))}]
        set down [expr {min(1.0, max(0.0, ($fall - $t) / 20e-12 + 0.5))}]
        set value [expr {max($value, 1.2 * min($up, $down))}]
    }
    return $value
}

proc grid {t1} {
    set times {}
    set count [expr {int(round($t1 / 2e-12))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * 2e-12}]
    }
    return $times
}

# Phase-0 pulses from 0.1 T to 0.3 T + late(k) of period k, phase-180 pulses half a
# period later with their own lateness. Periods in skip are left out.
proc phase {times first offset late {skip {}}} {
    global period
    set pulses {}
    for {set k 0} {$k < 12} {incr k} {
        if {$k in $skip} continue
        set base [expr {$k * $period + $offset}]
        lappend pulses [list [expr {$base + 0.1 * $period}] \
            [expr {$base + 0.3 * $period + [{*}$late $k]}]]
    }
    lmap t $times {gate_value $t $pulses}
}

proc constant {value k} {return $value}
proc ramp {step k} {expr {$k * $step}}

set times [grid 10e-9]

# PULSE-END SKEW

test skew-known {a late phase-0 end gives a positive skew} -body {
    set gate_0 [phase $times 0 0 {constant 3e-12}]
    set gate_180 [phase $times 0 0.5e-9 {constant 0}]
    set pairs [h2::pulse_end_skews $times $gate_0 $gate_180 0.6 $period]
    list [llength $pairs] [near [lindex $pairs 0 1] 3e-12 1e-15] [near [lindex $pairs end 1] 3e-12 1e-15] \
        [near [lindex $pairs 0 0] 1.303e-9 1e-15]
} -result {9 1 1 1}

test skew-swapped {a late phase-180 end gives a negative skew} -body {
    set gate_0 [phase $times 0 0 {constant 0}]
    set gate_180 [phase $times 0 0.5e-9 {constant 3e-12}]
    set pairs [h2::pulse_end_skews $times $gate_0 $gate_180 0.6 $period]
    near [lindex $pairs 3 1] -3e-12 1e-15
} -result 1

test skew-missing-180 {a missing phase-180 end fails} -body {
    set gate_0 [phase $times 0 0 {constant 0}]
    set gate_180 [phase $times 0 0.5e-9 {constant 0} {4}]
    h2::pulse_end_skews $times $gate_0 $gate_180 0.6 $period
} -returnCodes error -match glob -result {*from its place*}

test skew-missing-0 {a missing phase-0 end fails} -body {
    set gate_0 [phase $times 0 0 {constant 0} {5}]
    set gate_180 [phase $times 0 0.5e-9 {constant 0}]
    h2::pulse_end_skews $times $gate_0 $gate_180 0.6 $period
} -returnCodes error -match glob -result {*no phase-0 pulse end between*}

test skew-flat {gates that never fall fail} -body {
    set flat [lrepeat [llength $times] 0.0]
    h2::pulse_end_skews $times $flat $flat 0.6 $period
} -returnCodes error -match glob -result {*no pulse ends*}

test skew-garbled {a level that is no number fails} -body {
    h2::pulse_end_skews $times $times $times half $period
} -returnCodes error -match glob -result {*no number*}

# WINDOWS AND DRIFT

set rising {}
for {set k 0} {$k < 10} {incr k} {
    lappend rising [list [expr {($k + 0.3) * $period}] [expr {$k * 0.1e-12}]]
}

test window-mean {mean of the skews inside a window} -body {
    near [h2::window_mean $rising 0 3e-9 $period] 0.1e-12 1e-18
} -result 1

test window-missing {a window short of pulse ends fails} -body {
    h2::window_mean [lreplace $rising 1 1] 0 3e-9 $period
} -returnCodes error -match glob -result {*where 3 belong*}

test drift-known {a skew that rises drifts upwards} -body {
    lassign [h2::skew_drift $rising 0 10e-9 3e-9 $period] first last change size
    list [near $first 0.1e-12 1e-18] [near $last 0.8e-12 1e-18] [near $change 0.7e-12 1e-18] \
        [near $size 0.7e-12 1e-18]
} -result {1 1 1 1}

test drift-falling {a skew that falls drifts downwards} -body {
    set falling [lmap pair $rising {list [lindex $pair 0] [expr {-[lindex $pair 1]}]}]
    lassign [h2::skew_drift $falling 0 10e-9 3e-9 $period] first last change size
    list [near $change -0.7e-12 1e-18] [near $size 0.7e-12 1e-18]
} -result {1 1}

test drift-spans {spans longer than half the window fail} -body {
    h2::skew_drift $rising 0 10e-9 6e-9 $period
} -returnCodes error -match glob -result {*do not fit*}

test drift-from-gates {drift read from gate waveforms} -body {
    set gate_0 [phase $times 0 0 {ramp 0.5e-12}]
    set gate_180 [phase $times 0 0.5e-9 {constant 0}]
    set pairs [h2::pulse_end_skews $times $gate_0 $gate_180 0.6 $period]
    lassign [h2::skew_drift $pairs 1e-9 9e-9 2e-9 $period] first last drift
    list [near $first 0.75e-12 1e-15] [near $last 3.75e-12 1e-15] [near $drift 3.0e-12 1e-15]
} -result {1 1 1}

# REJECTION

test rejection-known {rejection is the wanted gain over the unwanted} -body {
    h2::rejection_db -1.5 -33.0
} -result 31.5

test rejection-swapped {swapped tones give the negative} -body {
    h2::rejection_db -33.0 -1.5
} -result -31.5

test rejection-garbled {a gain that is no number fails} -body {
    h2::rejection_db -1.5 nan
} -returnCodes error -match glob -result {*no number*}

# SETTLING

test periods-known {ON time and skew of each pulse, by period} -body {
    set gate_a [phase $times 0 0 {constant 0}]
    set gate_b [phase $times 0 0 {constant 5e-12}]
    set gate_180 [phase $times 0 0.5e-9 {constant 2e-12}]
    set rows [h2::periods $times $gate_a $gate_b $gate_180 0.6 $period]
    lassign [lindex $rows 0] index end on skew
    list [llength $rows] $index [near $end 1.305e-9 1e-15] [near $on 205e-12 1e-15] [near $skew 3e-12 1e-15]
} -result {9 2 1 1 1}

test periods-swapped {gates A and B swapped find no ON time} -body {
    set gate_a [phase $times 0 0 {constant 0}]
    set gate_b [phase $times 0 0.2e-9 {constant 0}]
    set gate_180 [phase $times 0 0.5e-9 {constant 0}]
    h2::periods $times $gate_b $gate_a $gate_180 0.6 $period
} -returnCodes error -match regexp -result {half a period or more|gate B has no fall}

set decay {}
set growth {}
for {set k 0} {$k < 120} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend decay [list $t [expr {0.3 + 0.05 * exp(-$t / 8e-9)}]]
    lappend growth [list $t [expr {0.3 - 0.05 * exp(-$t / 4e-9)}]]
}

test tau-known {time constant of a decay} -body {
    near [h2::time_constant $decay] 8e-9 0.01e-9
} -result 1

test tau-growth {time constant of a rise, shorter} -body {
    near [h2::time_constant $growth] 4e-9 0.01e-9
} -result 1

test tau-flat {values that never move fail} -body {
    h2::time_constant [lmap pair $decay {list [lindex $pair 0] 0.3}]
} -returnCodes error -match glob -result {*never move*}

test tau-short {too few points fail} -body {
    h2::time_constant [lrange $decay 0 4]
} -returnCodes error -match glob -result {*too few*}

test period-means {mean of a square wave over each period} -body {
    set wave_times {}
    set wave {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend wave_times [expr {$i * 10e-12}]
        lappend wave [expr {($i % 100) < 25 ? 1.0 : 0.0}]
    }
    set means [h2::period_means $wave_times $wave $period]
    list [llength $means] [near [lindex $means 1 1] 0.25 0.01] [near [lindex $means 1 0] 1.5e-9 1e-15]
} -result {4 1 1}

test settled-after {the last time outside the tolerance} -body {
    h2::settled_after {{1 5.0} {2 3.0} {3 2.05} {4 1.0} {5 2.02} {6 2.0}} 2.0 0.1
} -result 4

test settled-garbled {a tolerance that is no number fails} -body {
    h2::settled_after {{1 5.0}} 2.0 wide
} -returnCodes error -match glob -result {*no number*}

cleanupTests
