source [file join [file dirname [info script]] .. tcl measure.tcl]

set top [lindex $argv 0]
if {$top eq ""} {
    set top build/signoff/mixer
}
if {![file isdirectory [file join $top spec]]} {
    error "run_times: no sign-off run in $top"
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

# A run is one ngspice thread, so the span from its first file to its last
# is its CPU time where the runs did not share a core.
proc span {folder} {
    set times [file_times $folder]
    lassign [measure::extreme min $times] - first
    lassign [measure::extreme max $times] - last
    return [expr {$last - $first}]
}

proc report {label folder} {
    global total
    set runs [glob -nocomplain -type d -directory $folder *]
    set seconds 0
    foreach run $runs {
        incr seconds [span $run]
    }
    set total [expr {$total + $seconds}]
    puts [format "%-28s %4d runs %8.1f min" $label [llength $runs] [expr {$seconds / 60.0}]]
}

set total 0
foreach bench [lsort [glob -type d -directory [file join $top spec] *]] {
    report [file tail $bench] $bench
}
foreach fault [lsort [glob -nocomplain -type d -directory [file join $top faults] *]] {
    foreach bench [glob -nocomplain -type d -directory [file join $fault run spec] *] {
        report "fault [file tail $fault]" $bench
    }
}
puts [format "%-28s %18.1f min" total [expr {$total / 60.0}]]
