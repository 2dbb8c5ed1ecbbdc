package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]
set benches [file join $here .. benches]

# Runs a post script on a copy of a case log as the run's run.log, and returns
# its output, or fails with it.
proc post {script log args} {
    global cases benches
    set folder [makeDirectory post_run]
    file copy -force [file join $cases $log] [file join $folder run.log]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $benches $script] {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory post_run
    if {$failed} {
        error $output
    }
    return $output
}

# LOG READER

test logged-value {a printed figure is read} -body {
    measure::logged [file join $cases stability_high_worse.log] ugf_mhz
} -result 62.8

test logged-missing {a figure that the log lacks fails} -body {
    measure::logged [file join $cases stability_no_crossing.log] phase_margin_high_deg
} -returnCodes error -match glob -result {*prints no phase_margin_high_deg}

test logged-twice {a figure printed twice fails} -body {
    measure::logged [file join $cases stability_twice.log] phase_margin_vcm_deg
} -returnCodes error -match glob -result {*more than once}

test logged-garbled {a figure that is no number fails} -body {
    measure::logged [file join $cases stability_garbled.log] phase_margin_high_deg
} -returnCodes error -match glob -result {*no number}

test logged-no-file {a missing log fails} -body {
    measure::logged [file join $cases no_such.log] ugf_mhz
} -returnCodes error -match glob -result {*no readable log*}

# STABILITY

test stability-high-worse {the run at 0.42 V gives the worst margin} -body {
    post stability_post.tcl stability_high_worse.log
} -result {phase_margin_deg = 76.083}

test stability-vcm-worse {the run at vcm gives the worst margin} -body {
    post stability_post.tcl stability_vcm_worse.log
} -result {phase_margin_deg = 61.5}

test stability-no-crossing {a run with no unity-gain crossing fails} -body {
    post stability_post.tcl stability_no_crossing.log
} -returnCodes error -match glob -result {*prints no phase_margin_high_deg*}

cleanupTests
