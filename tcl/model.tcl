source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Defaults at the 2.44 GHz plan. The window is the code-0 ON time, and the hold
# time constant, overdrive and follower are estimates that no block run has
# fitted yet. The step keeps the gain within 0.02 dB of a 0.5 ps step.
proc model::default_params {} {
    return {
        f_lo 810e6 f_rf 2.44e9 pav_dbm -20 vcm 0.28 r_source 50 r_term 50
        c_hold 1e-12 tau_h 65e-12 t_window 143e-12 v_overdrive 0.4
        follower_gain 0.99 follower_pole 150e6
        t_stop 130e-9 t_step 2e-12 t_out 5e-12 t_save 30e-9
    }
}

proc model::write_params {path params} {
    set channel [open $path w]
    dict for {name value} $params {
        puts $channel "$name = $value"
    }
    close $channel
}

# Compiles the model into folder/ssmix.vvp unless a build newer than the
# source is there already.
proc model::build {folder} {
    variable root
    set source [file join $root model ssmix.sv]
    set image [file join $folder ssmix.vvp]
    if {![file exists $source]} {
        error "model: no model source at $source"
    }
    if {[file exists $image] && [file mtime $image] > [file mtime $source]} {
        return $image
    }
    file mkdir $folder
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image $source 2>@1} message]} {
        file delete $image
        error "model: iverilog failed on $source: $message"
    }
    if {![file exists $image]} {
        error "model: iverilog left no $image"
    }
    return $image
}

# Runs the model once and returns its table. params is a dict, or a list of
# one element that names a parameter file to pass as it is.
proc model::run {folder name params} {
    set image [build $folder]
    set base [file join $folder $name]
    set table_path $base.dat
    set log_path $base.log
    file delete $table_path
    if {[llength $params] == 1} {
        set params_path [lindex $params 0]
    } else {
        set params_path $base.params
        write_params $params_path $params
    }

    set failed [catch {exec vvp -n $image +params=$params_path +out=$table_path > $log_path 2>@1} message]
    set log [open $log_path r]
    set text [read $log]
    close $log
    if {$failed} {
        error "model: vvp failed for $name: [string trim $text] $message"
    }
    if {[regexp -nocase -line {^.*(error|fatal).*$} $text line]} {
        error "model: vvp reported '$line' for $name"
    }

    set table [measure::read_columns $table_path]
    if {[dict keys $table] ne {time rf if hold}} {
        error "model: $table_path has columns [dict keys $table], not time rf if hold"
    }
    return $table
}

# Gain in dB from the RF pins to output (if or hold) at f_if, over one IF
# period from t_save.
proc model::gain {folder name params f_if {output if}} {
    if {$output ni {if hold}} {
        error "model: output must be if or hold, not $output"
    }
    foreach key {t_save t_stop f_rf} {
        if {![dict exists $params $key] || ![measure::is_number [dict get $params $key]]} {
            error "model: params give no number for $key"
        }
    }
    set window [expr {1.0 / $f_if}]
    set t_save [dict get $params t_save]
    set t_stop [dict get $params t_stop]
    if {$t_stop < $t_save + $window * (1.0 - 1e-9)} {
        error "model: t_stop $t_stop ends before one IF period from t_save $t_save"
    }

    set table [run $folder $name $params]
    set times [measure::column $table time]

    # Printed times are rounded, so the window starts at the first row and may
    # end that much after the last.
    set t0 [lindex $times 0]
    set t1 [expr {$t0 + $window}]
    set last [lindex $times end]
    if {$last < $t1 - 1e-9 * $window} {
        error "model: the table of $name ends at $last, before $t1"
    }
    set t1 [expr {min($t1, $last)}]
    measure::gain_db $times [measure::column $table rf] [measure::column $table $output] \
        [dict get $params f_rf] $f_if $t0 $t1
}

package provide model 1.0
