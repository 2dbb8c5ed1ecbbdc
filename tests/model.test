package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]
set cases [file join $here cases]
set model_folder [file normalize [file join $here .. build model test]]

# The IF period holds 20 LO periods and 61 RF periods, so runs stay short.
set f_lo 810e6
set f_if [expr {$f_lo / 20.0}]
set f_rf [expr {3.0 * $f_lo + $f_if}]
set plan [dict merge [model::default_params] [list f_rf $f_rf t_save 10e-9 \
    t_stop [expr {10e-9 + 1.0 / $f_if}]]]

# An ideal sampler: the hold node follows the pin within 0.05 ps in a 2 ps
# window, and the follower passes the hold node at unity gain.
set ideal [dict merge $plan {c_hold 1e-15 tau_h 0.05e-12 t_window 2e-12
    follower_gain 1 follower_pole 20e9}]

proc tone_of {table column freq} {
    set times [measure::column $table time]
    measure::correlate $times [measure::column $table $column] $freq \
        [lindex $times 0] [lindex $times end]
}

# Thevenin amplitude of the differential pin voltage, unloaded
proc thevenin_amplitude {params} {
    set power [expr {1e-3 * 10.0 ** ([dict get $params pav_dbm] / 10.0)}]
    expr {sqrt(8.0 * 100.0 * $power) * [dict get $params r_term] /
        ([dict get $params r_source] + [dict get $params r_term])}
}

# KNOWN ANSWERS

test model-x3 {an ideal sampler converts 3 f_lo + f_if at 0 dB} -body {
    set gain [model::gain $model_folder x3 $ideal $f_if]
    list [expr {abs($gain) < 0.1}] [format %.3f $gain]
} -match glob -result {1 *}

test model-x2 {the two phases cancel 2 f_lo + f_if} -body {
    set params [dict merge $ideal [list f_rf [expr {2.0 * $f_lo + $f_if}]]]
    set gain [model::gain $model_folder x2 $params $f_if]
    list [expr {$gain < -40.0}] [format %.1f $gain]
} -match glob -result {1 *}

test model-pole {a follower pole at f_if costs 3.01 dB} -body {
    set settled [dict merge $ideal [list t_save 50e-9 t_stop [expr {50e-9 + 1.0 / $f_if}]]]
    set far [model::gain $model_folder pole_far $settled $f_if]
    set near [model::gain $model_folder pole_near [dict merge $settled [list follower_pole $f_if]] $f_if]
    set loss [expr {$far - $near}]
    list [expr {abs($loss - 10.0 * log10(2.0)) < 0.1}] [format %.3f $loss]
} -match glob -result {1 *}

# CONDUCTION TABLE

proc with_table {params values} {
    set index 0
    foreach value $values {
        dict set params [format profile_%02d $index] $value
        incr index
    }
    return $params
}

test model-table-flat {a table of full conduction changes nothing} -body {
    set flat [model::gain $model_folder table_none $plan $f_if]
    set full [model::gain $model_folder table_full [with_table $plan [lrepeat 16 1.0]] $f_if]
    expr {abs($flat - $full) < 1e-6}
} -result 1

# With a hold time constant far above the window and an RF period far above
# it, each window moves the hold node in proportion to the integral of the
# table. A gate rising linearly across the window into a switch in series with
# one fully on conducts 2 (1 - ln 2) of the window, so the window matches a
# plain one shorter by (2 ln 2 - 1) of it.
test model-table-ramp {a table of a rising gate matches the plain window of its conduction} -body {
    set slow_lo 100e6
    set slow_if [expr {$slow_lo / 20.0}]
    set base [dict merge $plan [list f_lo $slow_lo f_rf [expr {3.0 * $slow_lo + $slow_if}] \
        c_hold 1e-12 tau_h 2e-9 follower_pole 20e9 follower_gain 1 v_overdrive 1e6 \
        t_save 100e-9 t_stop [expr {100e-9 + 1.0 / $slow_if}]]]
    set ramp [lmap k [lsearch -all [lrepeat 16 x] x] {expr {2.0 * ($k / 15.0) / (1.0 + $k / 15.0)}}]
    set tabled [model::gain $model_folder table_ramp [with_table [dict merge $base {t_window 100e-12}] $ramp] $slow_if hold]
    set plain [model::gain $model_folder table_plain [dict merge $base \
        [list t_window [expr {100e-12 * (2.0 - 2.0 * log(2.0))}]]] $slow_if hold]
    set full [model::gain $model_folder table_whole [dict merge $base {t_window 100e-12}] $slow_if hold]
    list [expr {abs($tabled - $plain) < 0.05}] [expr {$full - $tabled > 0.5}] \
        [format "%.3f %.3f %.3f" $tabled $plain $full]
} -match glob -result {1 1 *}

test model-table-partial {a table with points left out fails} -body {
    model::gain $model_folder table_partial [with_table $plan {1 1 1}] $f_if
} -returnCodes error -match glob -result {*of the 16 profile points*}

test model-table-range {a table value above 1 fails} -body {
    model::gain $model_folder table_range [with_table $plan [lrepeat 16 1.5]] $f_if
} -returnCodes error -match glob -result {*from 0 to 1*}

# The closed form holds for an IF far below the LO. At f_lo / 20 it is
# 0.14 dB off, so this run uses f_lo / 100.
test model-window {a window of 20 % against an ideal track-and-hold} -body {
    set period [expr {1.0 / $f_lo}]
    set window [expr {0.2 * $period}]
    set slow_if [expr {$f_lo / 100.0}]
    set params [dict merge $ideal [list f_rf [expr {3.0 * $f_lo + $slow_if}] t_window $window \
        t_save 1e-9 t_stop [expr {1e-9 + 1.0 / $slow_if}]]]
    set gain [model::gain $model_folder window $params $slow_if hold]

    set w [expr {2.0 * acos(-1.0) * 3.0 * $f_lo}]
    set theta [expr {$w * $window}]
    set hold [expr {$period / 2.0 - $window}]
    set real [expr {2.0 / $period * (sin($theta) / $w + $hold * cos($theta))}]
    set imaginary [expr {2.0 / $period * ((1.0 - cos($theta)) / $w + $hold * sin($theta))}]
    set expected [expr {20.0 * log10(hypot($real, $imaginary))}]
    list [expr {abs($gain - $expected) < 0.1}] [format %.3f $gain] [format %.3f $expected]
} -match glob -result {1 * -4.869}

# The hold node lags the RF by the centre of its step (window end plus a
# quarter LO period) at f_if and leads it by the window at f_rf. The follower
# adds its own pole's lag.
test model-phase {the hold node and the IF keep the RF's phase} -body {
    set table [model::run $model_folder phase $ideal]
    lassign [tone_of $table rf $f_rf] - rf_phase
    lassign [tone_of $table hold $f_if] - hold_phase
    lassign [tone_of $table if $f_if] - if_phase
    set pi [expr {acos(-1.0)}]
    set window [dict get $ideal t_window]
    set expected [expr {2.0 * $pi * ($f_rf * $window - $f_if * ($window + 0.25 / $f_lo))}]
    set lag [expr {atan($f_if / [dict get $ideal follower_pole])}]
    lmap {phase offset} [list $hold_phase 0.0 $if_phase $lag] {
        set error [expr {$phase - $rf_phase - $expected + $offset}]
        set error [expr {atan2(sin($error), cos($error))}]
        list [expr {abs($error) < 0.01}] [format %.4f $error]
    }
} -match glob -result {{1 *} {1 *}}

# SWITCH LOAD

test model-unloaded {an ideal sampler leaves the pins at their Thevenin amplitude} -body {
    set table [model::run $model_folder unloaded $ideal]
    lassign [tone_of $table rf $f_rf] amplitude
    set ratio [expr {$amplitude / [thevenin_amplitude $ideal]}]
    list [expr {abs($ratio - 1.0) < 1e-3}] [format %.4f $ratio]
} -match glob -result {1 *}

# A 1 nF hold barely moves, so each pin sits on the divider to vcm through the
# switch in every window, for 2 t_window / T of the time.
test model-loaded {a switch of 40 ohm pulls the pins down by the divider's share} -body {
    set params [dict merge $plan {c_hold 1e-9 tau_h 65e-9}]
    set table [model::run $model_folder loaded $params]
    lassign [tone_of $table rf $f_rf] amplitude
    set r_th 25.0
    set r_switch [expr {65e-9 / 1e-9 - $r_th}]
    set duty [expr {2.0 * [dict get $params t_window] * $f_lo}]
    set expected [expr {[thevenin_amplitude $params] * (1.0 - $duty * $r_th / ($r_th + $r_switch))}]
    set ratio [expr {$amplitude / $expected}]
    list [expr {abs($ratio - 1.0) < 5e-3}] [format %.4f $ratio]
} -match glob -result {1 *}

# COMPRESSION

test model-linear {a large overdrive gives one gain at -30 and 0 dBm} -body {
    set params [dict merge $plan {v_overdrive 1e6}]
    set low [model::gain $model_folder linear_low [dict merge $params {pav_dbm -30}] $f_if]
    set high [model::gain $model_folder linear_high [dict merge $params {pav_dbm 0}] $f_if]
    list [expr {abs($high - $low) < 0.01}] [format %.3f $low]
} -match glob -result {1 *}

test model-compression {a small overdrive compresses the gain at 0 dBm} -body {
    set params [dict merge $plan {v_overdrive 0.15}]
    set low [model::gain $model_folder compressed_low [dict merge $params {pav_dbm -30}] $f_if]
    set high [model::gain $model_folder compressed_high [dict merge $params {pav_dbm 0}] $f_if]
    set drop [expr {$low - $high}]
    list [expr {$drop > 0.5}] [format %.2f $drop]
} -match glob -result {1 *}

# STEP AND DEFAULTS

test model-step {the default step is within 0.02 dB of a 0.5 ps step} -body {
    set coarse [model::gain $model_folder step_default $plan $f_if]
    set fine [model::gain $model_folder step_fine [dict merge $plan {t_step 0.5e-12 t_out 1e-12}] $f_if]
    list [expr {abs($coarse - $fine) < 0.02}] [format %.4f [expr {$coarse - $fine}]]
} -match glob -result {1 *}

test model-defaults {the defaults run at the 2.44 GHz plan} -body {
    set gain [model::gain $model_folder defaults [model::default_params] 10e6]
    list [expr {$gain > -3.0 && $gain < 0.0}] [format %.2f $gain]
} -match glob -result {1 *}

test model-rows {rows run from t_save to t_stop every t_out} -body {
    set table [model::run $model_folder rows [list [file join $cases model_good.params]]]
    set times [dict get $table time]
    list [llength $times] [lindex $times 0] [lindex $times end]
} -result {501 1.0000000000e-09 3.5000000000e-09}

test model-last-row {the last row falls on t_stop where t_out does not divide the span} -body {
    set params [dict merge $plan {t_save 1e-9 t_stop 1.0123e-9 t_out 5e-12}]
    set times [dict get [model::run $model_folder last_row $params] time]
    list [llength $times] [lindex $times end-1] [lindex $times end]
} -result {4 1.0100000000e-09 1.0123000000e-09}

test model-short {a run that ends inside the IF period fails} -body {
    model::gain $model_folder short [dict merge $plan {t_stop 20e-9}] $f_if
} -returnCodes error -match glob -result {*ends before one IF period*}

# BUILD

test model-build-once {a build newer than the source is kept} -body {
    set image [model::build $model_folder]
    set built [file mtime $image]
    list [string equal [model::build $model_folder] $image] [expr {[file mtime $image] == $built}]
} -result {1 1}

test model-build-broken {a model that does not compile fails} -setup {
    set saved_root $model::root
    set model::root [makeDirectory model_broken]
    file mkdir [file join $model::root model]
    set channel [open [file join $model::root model ssmix.sv] w]
    puts $channel "module ssmix;\n  real x = ;\nendmodule"
    close $channel
} -body {
    model::build [file join $model::root build]
} -cleanup {
    set model::root $saved_root
    removeDirectory model_broken
} -returnCodes error -match glob -result {*iverilog failed*}

# PARAMETER FILES

test model-write {parameters are written one a line} -body {
    set path [makeFile {} model_write.params]
    model::write_params $path {f_lo 810e6 t_step 2e-12}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    removeFile model_write.params
} -result "f_lo = 810e6\nt_step = 2e-12\n"

foreach {label file message} {
    missing-file model_no_such.params {*cannot open the parameter file*}
    missing-name model_missing_name.params {*does not give t_out*}
    unknown-name model_unknown_name.params {*unknown parameter t_hold*}
    garbled model_garbled.params {*c_hold = 1e-12x is not a finite number*}
    overflow model_overflow.params {*vcm = 1e999 is not a finite number*}
    repeated model_repeated.params {*repeats t_step*}
    no-equals model_no_equals.params {*is not name = value*}
} {
    test model-file-$label "a parameter file with a fault fails ($label)" -body {
        model::run $model_folder file_$label [list [file join $cases $file]]
    } -returnCodes error -match glob -result $message
}

foreach {label change message} {
    window-long {t_window 617.3e-12} {*t_window must lie between*}
    window-zero {t_window 0} {*t_window must lie between*}
    switch {tau_h 25e-12} {*above the pin's Thevenin resistance*}
    step {t_step 0} {*t_step must be above zero*}
    step-long {t_step 200e-12} {*quarter of the RF period*}
    save {t_save 40e-9} {*t_save must be below t_stop*}
    hold {c_hold -1e-12} {*c_hold must be above zero*}
} {
    test model-reject-$label "a value that makes no sense fails ($label)" -body {
        model::run $model_folder reject_$label [dict merge $plan $change]
    } -returnCodes error -match glob -result $message
}

cleanupTests
