package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl duty.tcl]

# SYNTHETIC RUN
# LO period 1 and supply 1. Gate A rises at each whole time and falls half a
# period later. Gate B falls after the ON time and rises 0.1 after gate A falls.
# Every edge is a ramp of 0.02. Code 0 holds until 3.9 and code 1 after it; the
# first two ON times of each code are longer, as if still settling.

proc ramp {t at rising} {
    set x [expr {($t - $at + 0.01) / 0.02}]
    set x [expr {max(0.0, min(1.0, $x))}]
    expr {$rising ? $x : 1.0 - $x}
}

proc on_time {k} {
    lindex {0.25 0.25 0.2 0.2 0.35 0.35 0.3 0.3} $k
}

proc write_run {folder {columns {time gate_a gate_b starved clock supply common trim0 trim1 trim2 trim3}}} {
    file mkdir $folder
    set channel [open [file join $folder duty_threshold.dat] w]
    puts $channel "v-sweep switch_current vcm_level"
    foreach gate {0.0 0.5 0.6 0.8 1.0} current {0 1e-6 2e-6 5.7e-6 9e-6} {
        puts $channel "$gate $current 0.3"
    }
    close $channel

    set channel [open [file join $folder duty.dat] w]
    puts $channel [join $columns]
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 0.001}]
        set k [expr {min(7, int(floor($t + 0.25)))}]
        set start [expr {floor($t + 0.25)}]
        set gate_a [expr {[ramp $t $start 1] * [ramp $t [expr {$start + 0.5}] 0]}]
        set fall [expr {$start + [on_time $k]}]
        set rise [expr {$start + 0.6}]
        set gate_b [expr {$t < $rise - 0.1 ? [ramp $t $fall 0] : [ramp $t $rise 1]}]
        set clock $gate_a
        set starved [expr {0.02 + 0.88 * [ramp $t [expr {$start + 0.25}] 1]}]
        set trim0 [ramp $t 3.9 1]
        set row [list $t $gate_a $gate_b $starved $clock 1.0 0.31 $trim0 0.0 0.0 0.0]
        puts $channel [join [lrange $row 0 [expr {[llength $columns] - 1}]]]
    }
    close $channel
}

set folder [makeDirectory duty_run]
write_run $folder

test duty-on-times {ON times of the last two intervals of each code} -body {
    set result [duty::read $folder 1.0 2]
    lmap t [dict get $result ton] {format %.3f $t}
} -result {0.200 0.300}

test duty-threshold {ON times at the threshold, with both ramps crossed later} -body {
    set result [duty::read $folder 1.0 2]
    list [format %.3f [dict get $result threshold]] [lmap t [dict get $result ton_vt] {format %.3f $t}]
} -result {0.700 {0.192 0.292}}

test duty-gaps {gap from gate A falling to gate B rising} -body {
    set result [duty::read $folder 1.0 2]
    lmap t [dict get $result gap] {format %.3f $t}
} -result {0.100 0.100}

test duty-starved {starved node at the ramp and reset edges, and vcm at the end} -body {
    set result [duty::read $folder 1.0 2]
    list [format %.3f [dict get $result reset]] [format %.3f [dict get $result peak]] [dict get $result vcm]
} -result {0.020 0.900 0.31}

# CONDUCTION PROFILE
# Gate A rises from 0 to 1 over 0 to 1 and gate B falls from 1 to 0 over 1 to 2.
# The unit switch conducts in proportion to the gate's rise above 0.5, so each
# switch's share is twice that rise, and the two add as series resistors.
set profile_times {0 1 2}
set profile_a {0 1 1}
set profile_b {1 1 0}
set sweep_v {0 0.5 1.0 1.5}
set sweep_i {0 0 1e-6 2e-6}

test profile-known {shares of the series switches over the window} -body {
    lmap p [duty::profile $profile_times $profile_a $profile_b 0.5 1.5 $sweep_v $sweep_i 1.0 5] {format %.3f $p}
} -result {0.000 0.667 1.000 0.667 0.000}

test profile-swapped {the window from B to A has no conduction at its ends or middle} -body {
    lmap p [duty::profile $profile_times $profile_b $profile_a 0.5 1.5 $sweep_v $sweep_i 1.0 5] {format %.3f $p}
} -result {0.000 0.667 1.000 0.667 0.000}

test profile-half-supply {a lower supply counts its own current as full} -body {
    lmap p [duty::profile $profile_times $profile_a $profile_b 0.5 1.5 $sweep_v $sweep_i 0.75 3] {format %.3f $p}
} -result {0.000 1.000 0.000}

test profile-window {an empty window fails} -body {
    duty::profile $profile_times $profile_a $profile_b 1.0 1.0 $sweep_v $sweep_i 1.0
} -returnCodes error -match glob -result {*no window*}

test profile-dead {a switch with no current at the supply fails} -body {
    duty::profile $profile_times $profile_a $profile_b 0.5 1.5 $sweep_v {0 0 0 0} 1.0
} -returnCodes error -match glob -result {*no current*}

# The window from 0.5 to 1.5 starts with no conduction and the one from 0.75
# to 1.25 with two thirds, so their mean starts and ends at one third.
test mean-profile {the mean of two windows, point by point} -body {
    set mean [duty::mean_profile $profile_times $profile_a $profile_b {{0.5 1.0} {0.75 0.5}} $sweep_v $sweep_i 1.0]
    set one [duty::profile $profile_times $profile_a $profile_b 0.5 1.5 $sweep_v $sweep_i 1.0]
    set two [duty::profile $profile_times $profile_a $profile_b 0.75 1.25 $sweep_v $sweep_i 1.0]
    set worst 0.0
    foreach m $mean a $one b $two {
        set worst [expr {max($worst, abs($m - 0.5 * ($a + $b)))}]
    }
    list [llength $mean] [format %.3f [lindex $mean 0]] [format %.3f [lindex $mean end]] [expr {$worst < 1e-12}]
} -result {16 0.333 0.333 1}

test mean-profile-none {no window fails} -body {
    duty::mean_profile $profile_times $profile_a $profile_b {} $sweep_v $sweep_i 1.0
} -returnCodes error -match glob -result {*no window*}

test duty-profiles {every code of the run has its profile of 16 points} -body {
    set result [duty::read $folder 1.0 2]
    list [llength [dict get $result profile]] [llength [lindex [dict get $result profile] 0]]
} -result {2 16}

test duty-missing-code {a code that the run never reached fails} -body {
    duty::read $folder 1.0 3
} -returnCodes error -match glob -result {*no ton interval of code 2*}

test duty-missing-column {a run without its trim bits fails} -setup {
    set short [makeDirectory duty_short]
    write_run $short {time gate_a gate_b starved clock supply common}
} -body {
    duty::read $short 1.0 2
} -returnCodes error -match glob -result {*trim0*}

test duty-missing-file {a missing run fails} -body {
    duty::read [file join $folder nothing] 1.0 2
} -returnCodes error -match glob -result {*no readable table*}

# RISING MAP

test falls-rising {a map that rises with every code has no falls} -body {
    duty::falls {100e-12 110e-12 125e-12 140e-12}
} -result {}

test falls-flat-and-down {a flat step and a falling step are both found} -body {
    duty::falls {100e-12 110e-12 110e-12 140e-12 130e-12}
} -result {2 4}

test falls-order {the same values in the other order fall at every code} -body {
    duty::falls {140e-12 125e-12 110e-12 100e-12}
} -result {1 2 3}

test falls-short {a map of one code fails} -body {
    duty::falls {100e-12}
} -returnCodes error -match glob -result {*two codes or more*}

test falls-garbled {a code with no number fails} -body {
    duty::falls {100e-12 nan 140e-12}
} -returnCodes error -match glob -result {*gives no number*}

test duty-longest {an ON time over half the period fails} -body {
    duty::read $folder 0.3 2
} -returnCodes error -match glob -result {*longer than*}

cleanupTests
