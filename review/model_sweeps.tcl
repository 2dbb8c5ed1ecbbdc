source [file join [file dirname [info script]] .. tcl chain.tcl]
source [file join [file dirname [info script]] .. tcl model.tcl]

# Arguments: a committed table (model/params/CORNER.params) and the folder for
# the runs and the tables they give.
lassign $argv table_path folder
if {$table_path eq "" || $folder eq ""} {
    puts stderr "usage: model_sweeps.tcl TABLE FOLDER"
    exit 2
}
set table_path [file normalize $table_path]
set folder [file normalize $folder]
set corner [file rootname [file tail $table_path]]
model::read_table $table_path
file mkdir $folder
set jobs 2
if {[info exists env(MODEL_JOBS)] && $env(MODEL_JOBS) ne ""} {
    set jobs $env(MODEL_JOBS)
}

proc settings {f_lo f_if code band pav_dbm} {
    set settle 20e-9
    return [dict create f_lo $f_lo f_rf [expr {3.0 * $f_lo + $f_if}] pav_dbm $pav_dbm code $code \
        range $band t_save $settle t_stop [expr {$settle + 1.0 / $f_if}] t_out 5e-12]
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

# RUNS
set best_810 [chain::best_code $corner 0]
set levels {-30 -20 -10 -6 -4 -2 0 2 4 6 8}
set frequencies {2e6 5e6 10e6 20e6 40e6}
set queue {}
set runs [dict create]
foreach level $levels {
    set name compression_$level
    dict set runs $name [settings 810e6 10e6 $best_810 0 $level]
}
foreach f_if $frequencies {
    set name if_[expr {int($f_if / 1e6)}]
    dict set runs $name [settings 810e6 $f_if $best_810 0 -20]
}
foreach {label f_lo f_if band} {810 810e6 10e6 0 302 302e6 9e6 1} {
    for {set code 0} {$code < 16} {incr code} {
        dict set runs code_${label}_$code [settings $f_lo $f_if $code $band -20]
    }
}
dict for {name run} $runs {
    lappend queue $name [model::command $folder $name $table_path $run]
}
model::pool [file join $folder jobs] $queue $jobs

proc gain {name} {
    global folder runs
    set run [dict get $runs $name]
    model::check_log [file join $folder jobs $name.log]
    model::gain_of [model::read_run [file join $folder $name.dat]] [dict get $run f_rf] \
        [expr {[dict get $run f_rf] - 3.0 * [dict get $run f_lo]}]
}

# TABLES
set gains [lmap level $levels {gain compression_$level}]
write_table [file join $folder compression_$corner.dat] "pav_dbm gain_db" [lmap level $levels g $gains {list $level [format %.4f $g]}]
lassign [measure::compression_point $levels $gains] point reached
puts [format "model 1 dB compression at %s, code %d, 810 MHz LO: %s dBm available%s" $corner $best_810 \
    [format %.2f $point] [expr {$reached ? "" : " (not reached)"}]]

write_table [file join $folder if_response_$corner.dat] "f_if_hz gain_db" \
    [lmap f_if $frequencies {list $f_if [format %.4f [gain if_[expr {int($f_if / 1e6)}]]]}]
foreach label {810 302} {
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        lappend rows [list $code [format %.4f [gain code_${label}_$code]]]
    }
    write_table [file join $folder codes_${label}_$corner.dat] "code gain_db" $rows
}
