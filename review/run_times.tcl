source [file join [file dirname [info script]] .. tcl measure.tcl]

# CPU time of each bench of a sign-off run in chain-run units, the unit being
# the function bench's run at tt (one 130 ns chain run at 2.44 GHz with the
# extracted core) of the mixer run given first. Wall time of the whole check,
# in seconds, may follow the folders.

lassign $argv unit_folder
if {$unit_folder eq ""} {
    puts stderr "usage: run_times.tcl MIXER_RUN ?OTHER_RUN ...? ?--wall SECONDS?"
    exit 2
}
set folders {}
set wall {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "--wall"} {
        set wall [lindex $argv [incr index]]
        if {![measure::is_number $wall]} {
            error "run_times: wall time '$wall' is no number"
        }
    } else {
        lappend folders $argument
    }
}
foreach folder $folders {
    if {![file isdirectory [file join $folder spec]]} {
        error "run_times: no sign-off run in $folder"
    }
}

proc file_times {folder} {
    set times {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend times {*}[file_times $path]
        } else {
            lappend times [file mtime $path]
        }
    }
    return $times
}

# A simulation is a folder with a deck and its log. Each runs on one thread,
# so the span from its first file to its last is its CPU time where the runs
# did not share a core.
proc simulations {folder} {
    set found {}
    foreach path [glob -nocomplain -type d -directory $folder *] {
        lappend found {*}[simulations $path]
    }
    set own [expr {[file exists [file join $folder run.log]]
        && ([file exists [file join $folder run.sp]] || [file exists [file join $folder deck.sp]])}]
    if {$own && [llength $found] == 0} {
        lappend found $folder
    }
    return $found
}

proc span {folder} {
    set times [file_times $folder]
    lassign [measure::extreme min $times] - first
    lassign [measure::extreme max $times] - last
    return [expr {$last - $first}]
}

proc seconds {folder} {
    set total 0
    foreach run [simulations $folder] {
        incr total [span $run]
    }
    return $total
}

set unit_run [file join $unit_folder spec function tt]
if {![file isdirectory $unit_run]} {
    error "run_times: no function run at tt in $unit_folder to time the unit"
}
set unit [span $unit_run]
if {$unit <= 0} {
    error "run_times: the unit run in $unit_run took no time"
}
puts [format "unit: one 130 ns chain run at tt, %.2f min (%s)" [expr {$unit / 60.0}] $unit_run]

set total 0
foreach folder $folders {
    set name [file tail $folder]
    set entries {}
    foreach bench [lsort [glob -nocomplain -type d -directory [file join $folder spec] *]] {
        lappend entries "$name [file tail $bench]" $bench
    }
    foreach fault [lsort [glob -nocomplain -type d -directory [file join $folder faults] *]] {
        lappend entries "$name fault [file tail $fault]" $fault
    }
    foreach {label path} $entries {
        set seconds [seconds $path]
        set total [expr {$total + $seconds}]
        puts [format "%-40s %4d runs %8.1f min %7.2f units" $label [llength [simulations $path]] \
            [expr {$seconds / 60.0}] [expr {double($seconds) / $unit}]]
    }
}
puts [format "%-40s %18.1f min %7.2f units" total [expr {$total / 60.0}] [expr {double($total) / $unit}]]
if {$wall ne {}} {
    puts [format "%-40s %18.1f min %7.2f units" "wall time" [expr {$wall / 60.0}] [expr {$wall / double($unit)}]]
}
