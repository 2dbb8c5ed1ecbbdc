package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. review run_times.tcl]

# A simulation folder whose first file is dated start and its last start + seconds.
proc simulation {folder deck start seconds} {
    file mkdir $folder
    foreach name [list $deck run.log] time [list $start [expr {$start + $seconds}]] {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path $time
    }
}

proc run_times {args} {
    global script
    exec tclsh $script {*}$args 2>@1
}

set start 1800000000
set top [makeDirectory times]
simulation [file join $top mixer spec function tt] run.sp $start 120
simulation [file join $top mixer spec model tt part_a] deck.sp $start 60
simulation [file join $top mixer spec model tt part_b] deck.sp $start 180
close [open [file join $top mixer spec model tt command.log] w]
simulation [file join $top mixer faults slip run spec function tt] run.sp $start 30
simulation [file join $top core spec core_gain tt] run.sp $start 240

test run-times-units {each bench's simulations add up in units of the function run at tt} -body {
    set text [run_times [file join $top mixer] [file join $top core] --wall 600]
    list [regexp {mixer function\s+1 runs\s+2.0 min\s+1.00 units} $text] \
        [regexp {mixer model\s+2 runs\s+4.0 min\s+2.00 units} $text] \
        [regexp {mixer fault slip\s+1 runs\s+0.5 min\s+0.25 units} $text] \
        [regexp {core core_gain\s+1 runs\s+4.0 min\s+2.00 units} $text] \
        [regexp {total\s+10.5 min\s+5.25 units} $text] \
        [regexp {wall time\s+10.0 min\s+5.00 units} $text]
} -result {1 1 1 1 1 1}

test run-times-no-unit {a run without the function run at tt fails} -body {
    run_times [file join $top core]
} -returnCodes error -match glob -result {*no function run at tt*}

test run-times-no-run {a folder with no sign-off run fails} -body {
    run_times [file join $top nothing]
} -returnCodes error -match glob -result {*no sign-off run*}

test run-times-garbled-wall {a wall time that is no number fails} -body {
    run_times [file join $top mixer] --wall ten
} -returnCodes error -match glob -result {*no number*}

removeDirectory times
cleanupTests
