source [file join [file dirname [info script]] measure.tcl]

namespace eval chain {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Frequency plans: LO, RF, IF, range and settling time.
proc chain::plan {band} {
    switch -- $band {
        2g4 {return {flo 810e6 frf 2.44e9 fif 10e6 rng 0 tsettle 30e-9}}
        1g63 {return {flo 810e6 frf 1.63e9 fif 10e6 rng 0 tsettle 30e-9}}
        915 {return {flo 302e6 frf 915e6 fif 9e6 rng 1 tsettle 30e-9}}
        default {error "chain: no frequency plan $band"}
    }
}

proc chain::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "chain: $name is not set; run this bench through signoff"
    }
    return $env($name)
}

# Writes deck.sp in the folder name of the run folder and returns the folder:
# the title, the kit's header and the netlist that signoff gives, then lines,
# one to a line, and .end.
proc chain::write_deck {name title lines} {
    set run [file join [environment SIGNOFF_DIR] $name]
    file mkdir $run
    set deck [open [file join $run deck.sp] w]
    puts $deck $title
    puts $deck ".include [environment SIGNOFF_HEADER]"
    puts $deck ".include [environment SIGNOFF_NETLIST]"
    foreach line $lines {
        puts $deck $line
    }
    puts $deck ".end"
    close $deck
    return $run
}

# Writes the chain's deck in its own folder and returns the folder. plan is a
# dict from chain::plan, code and pav_dbm pick the trim code and the available
# RF power, and control names the transient include, from the project root.
proc chain::deck {name plan code pav_dbm {control benches/chain_tran.inc}} {
    variable root
    set t0 [dict get $plan tsettle]
    set t1 [expr {$t0 + 1.0 / [dict get $plan fif]}]
    write_deck $name "Whole chain, $name" [list \
        [format ".param flo = %s frf = %s pav_dbm = %s code = %s rng = %s" \
            [dict get $plan flo] [dict get $plan frf] $pav_dbm $code [dict get $plan rng]] \
        [format ".param tsettle = %s tstop = %.6g" $t0 $t1] \
        ".include [file join $root benches chain.inc]" \
        ".include [file join $root $control]"]
}

# Runs the chain once in its own folder and returns the table it wrote.
proc chain::run {name plan code pav_dbm {control benches/chain_tran.inc}} {
    set run [deck $name $plan $code $pav_dbm $control]
    simulate $run
    return [measure::read_columns [file join $run chain.dat]]
}

# Runs deck.sp of the folder run in ngspice, failing where ngspice fails or
# its log reports an error.
proc chain::simulate {run} {
    simulate_all [list $run] 1
}

# Runs deck.sp of each folder in ngspice, at most jobs at once, each one
# thread. Fails after all have ended where any failed or its log reports an
# error.
proc chain::simulate_all {runs jobs} {
    variable active 0
    variable failures {}
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "chain: run at least one simulation at once, not $jobs"
    }
    set here [pwd]
    set queue $runs
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue run]
            cd $run
            set failed [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
            cd $here
            if {$failed} {
                lappend failures "ngspice did not start in $run: $channel"
                continue
            }
            set log [open [file join $run run.log] w]
            chan copy $channel $log -command [list chain::ended $channel $log $run]
            incr active
        }
        if {$active > 0} {
            vwait chain::active
        }
    }
    foreach run $runs {
        if {[lsearch -glob $failures "*$run*"] >= 0} continue
        set log [open [file join $run run.log] r]
        set text [read $log]
        close $log
        if {[regexp -nocase -line {^.*(error|aborted|too small).*$} $text line]} {
            lappend failures "ngspice reported '$line' in $run"
        }
    }
    if {[llength $failures] > 0} {
        error "chain: [join $failures {; }]"
    }
}

proc chain::ended {channel log run bytes {message {}}} {
    variable active
    variable failures
    close $log
    if {$message ne {}} {
        lappend failures "ngspice output lost in $run: $message"
    }
    if {[catch {close $channel} message]} {
        lappend failures "ngspice failed in $run: $message"
    }
    incr active -1
}

# Gain in dB and the RF pin amplitude in V of the chain's table, read over one
# IF period after the plan's settling time.
proc chain::read_gain {run plan} {
    set data [measure::read_columns [file join $run chain.dat]]
    set t0 [dict get $plan tsettle]
    set t1 [expr {$t0 + 1.0 / [dict get $plan fif]}]
    set times [measure::column $data time]
    set rf [measure::column $data rf]
    set gain [measure::gain_db $times $rf [measure::column $data if] \
        [dict get $plan frf] [dict get $plan fif] $t0 $t1]
    lassign [measure::correlate $times $rf [dict get $plan frf] $t0 $t1] pin
    return [list $gain $pin]
}

# Runs the chain for each case (a list of name, plan, code and pav_dbm), at most
# jobs at once, and returns the gain and pin amplitude of each, in order.
proc chain::gains {cases jobs} {
    set runs [lmap case $cases {deck {*}$case}]
    simulate_all $runs $jobs
    return [lmap run $runs case $cases {read_gain $run [lindex $case 1]}]
}

# Runs the chain once and returns its gain in dB and the RF pin amplitude in V.
proc chain::gain {name plan code pav_dbm} {
    return [lindex [gains [list [list $name $plan $code $pav_dbm]] 1] 0]
}

# The committed typical trim code, read from benches/typical.inc.
proc chain::typical_code {{path {}}} {
    variable root
    if {$path eq {}} {
        set path [file join $root benches typical.inc]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+typical_code\s*=\s*(\d+)\s*(;.*)?$} $text -> code]} {
        error "chain: $path holds no '.param typical_code = N'"
    }
    return $code
}

# Best trim code of a corner and range (0 for 810 MHz, 1 for 302 MHz), read from
# the table that the trim searches write, benches/best_codes.dat.
proc chain::best_code {corner range {path {}}} {
    variable root
    if {$path eq {}} {
        set path [file join $root benches best_codes.dat]
    }
    set lines [split [measure::read_text $path "best-code table"] \n]

    set header {}
    set found {}
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$header eq {}} {
            set header $line
            if {$header ne "corner range code"} {
                error "chain: $path line $row is not the header 'corner range code'"
            }
            continue
        }
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]]
                || ![string is integer -strict [lindex $line 2]]
                || [lindex $line 2] < 0 || [lindex $line 2] > 15} {
            error "chain: $path line $row is no 'corner range code' row: $line"
        }
        lassign $line name number code
        if {$name eq $corner && $number == $range} {
            if {$found ne {}} {
                error "chain: $path gives $corner range $range twice"
            }
            set found $code
        }
    }
    if {$found eq {}} {
        error "chain: $path has no code for $corner range $range"
    }
    return $found
}
