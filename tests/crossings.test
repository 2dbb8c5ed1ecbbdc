package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. review crossings.tcl]

# A run folder as signoff leaves it, with one log per bench.
proc fake_run {folder logs} {
    foreach {bench log text} $logs {
        set run [file join $folder spec $bench corner_temp_85.0]
        file mkdir $run
        set channel [open [file join $run $log] w]
        puts $channel $text
        close $channel
    }
}

set good {
    stability run.log "phase_margin_deg = 71.5\nugf_mhz = 62.5\nloss_10mhz_db = 0.083\nloss_10mhz_high_db = 0.077\nidd_ua = 139.6"
    duty_810 run.log "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"
    duty_810 post.log "low_pct = 12.4\nhigh_pct = 27.9\ngap_ps = 21"
    duty_302 post.log "low_pct = 13.1\nhigh_pct = 26.2"
    function post.log "gain_db = -3.25\nrf_pin_mv = 31.6"
}

# PARSING

test figures-known {names and values of a log} -body {
    crossings::figures "gain_db = -3.25\n  ugf_mhz=62.5  \nDoing analysis at TEMP = 27.0 and TNOM = 27.0"
} -result {gain_db -3.25 ugf_mhz 62.5}

test pick-missing {a figure never printed fails} -body {
    crossings::pick [crossings::figures "low_pct = 12.4"] high_pct
} -returnCodes error -result {high_pct not printed}

test pick-garbled {a figure that is no number fails} -body {
    crossings::pick [crossings::figures "gain_db = nan"] gain_db
} -returnCodes error -match glob -result {*no number*}

test pick-twice {a figure printed with two values fails} -body {
    crossings::pick [crossings::figures "low_pct = 12.4\nlow_pct = 14.0"] low_pct
} -returnCodes error -match glob -result {*2 values*}

test loss-worst-second {the larger loss is kept when it is the second} -body {
    crossings::worst_loss [crossings::figures "loss_10mhz_db = 0.05\nloss_10mhz_high_db = 0.14"]
} -result 0.14

test loss-worst-first {the larger loss is kept when it is the first} -body {
    crossings::worst_loss [crossings::figures "loss_10mhz_db = 0.14\nloss_10mhz_high_db = 0.05"]
} -result 0.14

# COMMANDS

test command-two-settings {each setting of a crossing gets its own --at} -body {
    crossings::command {ss_1v32_85c signoff/mixer.toml ss_cold {vdd=1.32 temp=85}} build/crossings 4 signoff
} -result {signoff sim signoff/mixer.toml stability duty_810 duty_302 function --corner ss_cold --at vdd=1.32 --at temp=85 --out build/crossings/ss_1v32_85c -j 4}

test command-own-corner {a corner of the project's own runs in its own configuration} -body {
    crossings::command {ss_bcs review/review.toml ss_bcs {vdd=1.32 temp=85}} out 2 signoff
} -result {signoff sim review/review.toml stability duty_810 duty_302 function --corner ss_bcs --at vdd=1.32 --at temp=85 --out out/ss_bcs -j 2}

test cases-both-settings {every crossing names its supply and its temperature} -body {
    set lacking {}
    foreach case $crossings::cases {
        set names [lmap setting [lindex $case 3] {lindex [split $setting =] 0}]
        if {[lsort $names] ne {temp vdd}} {
            lappend lacking [lindex $case 0]
        }
    }
    set lacking
} -result {}

test chosen-all {all gives every crossing in order} -body {
    lmap case [crossings::chosen all] {lindex $case 0}
} -result {ss_1v08_85c ff_1v32_m40c ff_1v08_85c ss_1v32_m40c ss_1v32_85c ss_bcs ff_wcs}

test chosen-some {named crossings come in the order given} -body {
    lmap case [crossings::chosen {ff_wcs ss_1v08_85c}] {lindex $case 0}
} -result {ff_wcs ss_1v08_85c}

test chosen-unknown {an unknown crossing is an error} -body {
    crossings::chosen {ss_bcs nocrossing}
} -returnCodes error -result {no crossing nocrossing}

# ROWS

test row-good {a complete run gives every cell in column order} -setup {
    set folder [makeDirectory good]
    fake_run $folder $good
} -body {
    crossings::row $folder
} -cleanup {
    removeDirectory good
} -result {{71.5 62.5 0.083 139.6 12.4 27.9 {not printed} {not printed} 21 13.1 26.2 {not printed} {not printed} {not printed} -3.25} {}}

test row-no-bench {a bench with no run folder is a problem and leaves its cells missing} -setup {
    set folder [makeDirectory nofunction]
    fake_run $folder [lrange $good 0 end-3]
} -body {
    lassign [crossings::row $folder] cells problems
    list [lindex $cells end] $problems
} -cleanup {
    removeDirectory nofunction
} -result {missing {{function: 0 run folders in */spec/function}}} -match glob

test row-duty-figure-missing {a duty run without high_pct is a problem} -setup {
    set folder [makeDirectory nohigh]
    fake_run $folder [lreplace $good 11 11 "low_pct = 13.1"]
} -body {
    lindex [crossings::row $folder] 1
} -cleanup {
    removeDirectory nohigh
} -result {{duty_302: high_pct not printed}}

test row-nothing {an empty folder gives a problem for every bench} -setup {
    set folder [makeDirectory empty]
} -body {
    llength [lindex [crossings::row $folder] 1]
} -cleanup {
    removeDirectory empty
} -result 4

cleanupTests
