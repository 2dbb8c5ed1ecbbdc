source [file join [file dirname [info script]] .. tcl model.tcl]

# Arguments: the folder of a model_params run (make model-params) and its corner.
lassign $argv top corner
if {$top eq "" || $corner eq ""} {
    puts stderr "usage: model_sweeps.tcl RUN_FOLDER CORNER"
    exit 2
}
set source [file join $top spec model_params $corner model]
if {![file isdirectory $source]} {
    error "model_sweeps: no model parameters in $source"
}
set folder [file join $top sweeps]
file mkdir $folder
model::build $folder

proc read_params {path} {
    set channel [open $path r]
    set params [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set params $name $value
        }
    }
    close $channel
    if {[dict size $params] == 0} {
        error "model_sweeps: no parameters in $path"
    }
    return $params
}

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row]
    }
    close $channel
    puts "wrote $path"
}

# The run's window is one IF period after t_save.
proc at_if {params f_if} {
    dict set params t_stop [expr {[dict get $params t_save] + 1.0 / $f_if}]
    return $params
}

# RANGES
# Frequency plans of the chain benches, and the trim codes whose parameters
# the run left.
set plans {810 {f_if 10e6 harmonic 3} 302 {f_if 9e6 harmonic 3}}
set codes [dict create]
foreach label {810 302} {
    set list {}
    for {set code 0} {$code < 16} {incr code} {
        set path [file join $source ${label}_code_$code.params]
        if {![file exists $path]} break
        lappend list [read_params $path]
    }
    if {[llength $list] < 2} {
        error "model_sweeps: fewer than two codes of range $label in $source"
    }
    dict set codes $label $list
}

# GAIN AGAINST CODE
set best [dict create]
foreach label {810 302} {
    set f_if [dict get $plans $label f_if]
    set rows {}
    set gains {}
    set code 0
    foreach params [dict get $codes $label] {
        set params [at_if $params $f_if]
        set gain [model::gain $folder code_${label}_$code $params $f_if]
        lappend rows [list $code [format %.2f [expr {1e12 * [dict get $params t_window]}]] [format %.4f $gain]]
        lappend gains $gain
        incr code
    }
    write_table [file join $folder codes_$label.txt] "code window_ps gain_db" $rows
    dict set best $label [lindex [measure::extreme max $gains] 0]
    puts "best_code_$label = [dict get $best $label]"
}

# COMPRESSION AT 2.44 GHZ
set params [at_if [lindex [dict get $codes 810] [dict get $best 810]] 10e6]
set rows {}
for {set level -30} {$level <= 10} {incr level 2} {
    dict set params pav_dbm $level
    set gain [model::gain $folder compression_$level $params 10e6]
    lappend rows [list $level [format %.4f $gain]]
}
write_table [file join $folder compression.txt] "pav_dbm gain_db" $rows

# GAIN AGAINST IF
# Each IF divides three times the LO, so that the IF period holds whole RF periods.
# The longest runs keep fewer rows.
foreach label {810 302} f_ifs {{0.1e6 0.3e6 1e6 3e6 10e6 18e6 30e6 45e6} {0.1e6 0.3e6 1e6 3.02e6 10.066667e6 18.12e6 30.2e6 45.3e6}} {
    set params [lindex [dict get $codes $label] [dict get $best $label]]
    set f_lo [dict get $params f_lo]
    set rows {}
    foreach f_if $f_ifs {
        set run [at_if $params $f_if]
        dict set run f_rf [expr {3.0 * $f_lo + $f_if}]
        dict set run t_out [expr {$f_if < 1e6 ? 2e-11 : 5e-12}]
        set gain [model::gain $folder if_${label}_[format %.0f [expr {$f_if / 1e3}]]k $run $f_if]
        lappend rows [list [format %.4f [expr {$f_if / 1e6}]] [format %.4f $gain]]
    }
    write_table [file join $folder if_$label.txt] "f_if_mhz gain_db" $rows
}

# HARMONIC RESPONSE
# Conversion from n f_LO plus and minus the IF into the IF.
foreach label {810 302} {
    set f_if [dict get $plans $label f_if]
    set params [at_if [lindex [dict get $codes $label] [dict get $best $label]] $f_if]
    set f_lo [dict get $params f_lo]
    set rows {}
    for {set n 1} {$n <= 7} {incr n} {
        set row [list $n]
        foreach sign {1 -1} side {upper lower} {
            dict set params f_rf [expr {$n * $f_lo + $sign * $f_if}]
            lappend row [format %.3f [model::gain $folder harmonic_${label}_${n}_$side $params $f_if]]
        }
        lappend rows $row
    }
    write_table [file join $folder harmonics_$label.txt] "n upper_db lower_db" $rows
}
