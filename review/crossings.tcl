source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

namespace eval crossings {}

# CROSSINGS
# Name, configuration, corner and the settings given with --at. The last two are corners of the
# project's own in review/review.toml, with the MOS against the passives. Every crossing names
# both its supply and its temperature, because signoff sim adds the at-points of the project's
# own rows to any setting left out.
set crossings::cases {
    {ss_1v08_85c  signoff/mixer.toml ss_cold {vdd=1.08 temp=85}}
    {ff_1v32_m40c signoff/mixer.toml ff_hot  {vdd=1.32 temp=-40}}
    {ff_1v08_85c  signoff/mixer.toml ff_hot  {vdd=1.08 temp=85}}
    {ss_1v32_m40c signoff/mixer.toml ss_cold {vdd=1.32 temp=-40}}
    {ss_1v32_85c  signoff/mixer.toml ss_cold {vdd=1.32 temp=85}}
    {ss_bcs       review/review.toml ss_bcs  {vdd=1.32 temp=85}}
    {ff_wcs       review/review.toml ff_wcs  {vdd=1.08 temp=-40}}
}

# FIGURES
# Bench, the figures it must print, and those shown only where the bench prints them.
set crossings::benches {
    stability {phase_margin_deg ugf_mhz loss_10mhz_db loss_10mhz_high_db idd_ua} {}
    duty_810  {low_pct high_pct} {low_vt_pct high_vt_pct gap_ps}
    duty_302  {low_pct high_pct} {low_vt_pct high_vt_pct gap_ps}
    function  {gain_db} {}
}

# Every "name = value" line of a log, as a dict of name to the values printed under it.
proc crossings::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

# One value of a figure. A figure that is absent, no number, or printed twice with two values
# is an error, so that the table never shows a guess.
proc crossings::pick {found name} {
    if {![dict exists $found $name]} {
        error "$name not printed"
    }
    set values [lsort -unique [dict get $found $name]]
    if {[llength $values] > 1} {
        error "$name printed with [llength $values] values"
    }
    set value [lindex $values 0]
    if {![measure::is_number $value]} {
        error "$name is no number: $value"
    }
    return $value
}

proc crossings::worst_loss {found} {
    set first [pick $found loss_10mhz_db]
    set second [pick $found loss_10mhz_high_db]
    expr {max($first, $second)}
}

# The figures of one bench in one run folder. signoff writes the deck's log and, for a bench with
# a post script, its log into the single folder under spec/BENCH.
proc crossings::read_run {folder bench} {
    set runs [glob -nocomplain -type d [file join $folder spec $bench *]]
    if {[llength $runs] != 1} {
        error "$bench: [llength $runs] run folders in [file join $folder spec $bench]"
    }
    set text ""
    foreach log {run.log post.log} {
        set path [file join [lindex $runs 0] $log]
        if {[file readable $path]} {
            set channel [open $path r]
            append text [read $channel] \n
            close $channel
        }
    }
    if {$text eq ""} {
        error "$bench: no log in [lindex $runs 0]"
    }
    return [figures $text]
}

# TABLE

proc crossings::columns {} {
    set columns {}
    foreach {bench needed shown} $crossings::benches {
        if {$bench eq "stability"} {
            lappend columns "pm deg" "ugf MHz" "loss dB" "idd uA"
            continue
        }
        foreach name [concat $needed $shown] {
            lappend columns "$bench $name"
        }
    }
    return $columns
}

# The cells of one crossing, and the problems met. A figure that can't be read is shown as
# "missing" and counted as a problem.
proc crossings::row {folder} {
    set cells {}
    set problems {}
    foreach {bench needed shown} $crossings::benches {
        if {[catch {read_run $folder $bench} found]} {
            lappend problems $found
            set width [expr {$bench eq "stability" ? 4 : [llength $needed] + [llength $shown]}]
            lappend cells {*}[lrepeat $width missing]
            continue
        }
        if {$bench eq "stability"} {
            set steps {
                {pick $found phase_margin_deg}
                {pick $found ugf_mhz}
                {worst_loss $found}
                {pick $found idd_ua}
            }
            foreach step $steps {
                if {[catch $step value]} {
                    lappend problems "$bench: $value"
                    set value missing
                }
                lappend cells $value
            }
            continue
        }
        foreach name $needed {
            if {[catch {pick $found $name} value]} {
                lappend problems "$bench: $value"
                set value missing
            }
            lappend cells $value
        }
        foreach name $shown {
            if {![dict exists $found $name]} {
                lappend cells "not printed"
            } elseif {[catch {pick $found $name} value]} {
                lappend problems "$bench: $value"
                lappend cells missing
            } else {
                lappend cells $value
            }
        }
    }
    return [list $cells $problems]
}

proc crossings::table {folder} {
    set header [concat crossing [columns]]
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    set problems {}
    foreach case $crossings::cases {
        set name [lindex $case 0]
        lassign [row [file join $folder $name]] cells found
        lappend lines "| [join [concat $name $cells] { | }] |"
        foreach problem $found {
            lappend problems "$name $problem"
        }
    }
    return [list [join $lines \n] $problems]
}

# RUNS

proc crossings::command {case folder jobs signoff} {
    lassign $case name config corner settings
    set command [list {*}$signoff sim $config]
    foreach {bench needed shown} $crossings::benches {
        lappend command $bench
    }
    lappend command --corner $corner
    foreach setting $settings {
        lappend command --at $setting
    }
    lappend command --out [file join $folder $name] -j $jobs
}

# The cases named, or all of them for "all". An unknown name is an error.
proc crossings::chosen {names} {
    if {$names eq "all"} {
        return $crossings::cases
    }
    set chosen {}
    foreach name $names {
        set case [lsearch -inline -index 0 $crossings::cases $name]
        if {$case eq ""} {
            error "no crossing $name"
        }
        lappend chosen $case
    }
    return $chosen
}

proc crossings::run {folder jobs names signoff} {
    file mkdir $folder
    set failed {}
    foreach case [chosen $names] {
        set name [lindex $case 0]
        set command [command $case $folder $jobs $signoff]
        puts "$name: [join $command]"

        # signoff empties the folder itself, but not when it stops on the command line, and the
        # table must never read an older run.
        file delete -force [file join $folder $name]
        if {[catch {exec {*}$command >& [file join $folder $name.log]} message options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
            lappend failed $name $status
        }
    }
    return $failed
}

proc crossings::main {arguments} {
    set folder build/crossings
    switch -- [lindex $arguments 0] {
        run {
            lassign $arguments -> jobs names
            set signoff [lrange $arguments 3 end]
            if {![string is integer -strict $jobs] || $jobs < 1 || $names eq "" || $signoff eq ""} {
                puts stderr "usage: crossings.tcl run JOBS NAMES SIGNOFF"
                return 2
            }
            # A missed row also ends signoff sim with status 1, so every crossing is run and the
            # table fails on any figure that was not printed.
            foreach {name status} [run $folder $jobs $names $signoff] {
                puts "$name: signoff sim ended with status $status, see [file join $folder $name.log]"
            }
            return 0
        }
        table {
            lassign [table $folder] text problems
            puts $text
            file mkdir $folder
            set channel [open [file join $folder table.md] w]
            puts $channel $text
            close $channel
            foreach problem $problems {
                puts stderr $problem
            }
            return [expr {[llength $problems] > 0}]
        }
        default {
            puts stderr "usage: crossings.tcl run JOBS NAMES SIGNOFF | table"
            return 2
        }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    exit [crossings::main $argv]
}
