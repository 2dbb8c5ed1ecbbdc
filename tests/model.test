package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]
set cases [file join $here cases]
set folder [file normalize [file join $here .. build model test]]
file mkdir $folder

# The IF period holds 20 LO periods and 61 RF periods, so runs stay short.
set f_lo 810e6
set f_if [expr {$f_lo / 20.0}]
set f_rf [expr {3.0 * $f_lo + $f_if}]
set half [expr {0.5 / $f_lo}]
set settings [dict create f_lo $f_lo f_rf $f_rf pav_dbm -20 code 0 range 0 \
    t_save 5e-9 t_stop [expr {5e-9 + 1.0 / $f_if}] t_out 5e-12]

# An ideal sampler: 1 S into 1 fF with the pins driven from 1 mohm, a window
# of 2 ps after each LO edge, and a follower of unity gain with its pole far off.
proc table {args} {
    set waves [dict create]
    for {set band 0} {$band < 2} {incr band} {
        for {set code 0} {$code < 16} {incr code} {
            dict set waves [list $band $code] {0 {1.2 1.2 1.2} {1.2 1.2 1.2}}
        }
    }
    dict merge [dict create vdd 1.2 vcm 0.3 r_source 1e-3 r_term 1e-3 c_block 1.0 c_hold 1e-15 \
        follower_pole 20e9 wave_step 1e-12 gate_axis {0 1.2} pin_axis {-1 2} hold_axis {-1 2} \
        conductance [lrepeat 16 1.0] follower_in {-1 2} follower_out {-1 2} waves $waves] $args
}

# Every code of both ranges open for length from the LO edge
proc window {length} {
    set count [expr {int(round($length / 1e-12)) + 1}]
    set gates [lrepeat $count 1.2]
    set waves [dict create]
    for {set band 0} {$band < 2} {incr band} {
        for {set code 0} {$code < 16} {incr code} {
            dict set waves [list $band $code] [list 0 $gates $gates]
        }
    }
    return $waves
}

proc written {name table} {
    global folder
    set path [file join $folder $name.params]
    model::write_table $path "test table $name" $table
    return $path
}

proc model_gain {name table {changes {}} {output if}} {
    global folder settings f_if
    model::gain $folder $name [written $name $table] [dict merge $settings $changes] $f_if $output
}

# Gain of a node that tracks the pin over the window from each LO edge and
# holds for the rest of the half period, as the IF component of the node
proc track_and_hold_db {window} {
    global f_rf f_if half
    set w [expr {2.0 * acos(-1.0) * $f_rf}]
    set v [expr {2.0 * acos(-1.0) * $f_if}]
    set a [expr {$w - $v}]
    set re [expr {sin($a * $window) / $a}]
    set im [expr {(1.0 - cos($a * $window)) / $a}]
    # held part: exp(j w window) times the integral of exp(-j v t) over the rest
    set hr [expr {(sin($v * $half) - sin($v * $window)) / $v}]
    set hi [expr {(cos($v * $half) - cos($v * $window)) / $v}]
    set re [expr {$re + cos($w * $window) * $hr - sin($w * $window) * $hi}]
    set im [expr {$im + cos($w * $window) * $hi + sin($w * $window) * $hr}]
    expr {20.0 * log10(hypot($re, $im) / $half)}
}

# KNOWN ANSWERS

test model-x3 {an ideal sampler converts 3 f_lo + f_if at 0 dB} -body {
    set gain [model_gain x3 [table]]
    list [expr {abs($gain) < 0.05}] [format %.3f $gain]
} -match glob -result {1 *}

test model-x2 {the two phases cancel 2 f_lo + f_if} -body {
    set gain [model_gain x2 [table] [list f_rf [expr {2.0 * $f_lo + $f_if}]]]
    list [expr {$gain < -40.0}] [format %.1f $gain]
} -match glob -result {1 *}

test model-pole {a follower pole at f_if costs 3.01 dB} -body {
    set settled [list t_save 40e-9 t_stop [expr {40e-9 + 1.0 / $f_if}]]
    set far [model_gain pole_far [table] $settled]
    set near [model_gain pole_near [table follower_pole $f_if] $settled]
    set loss [expr {$far - $near}]
    list [expr {abs($loss - 10.0 * log10(2.0)) < 0.1}] [format %.3f $loss]
} -match glob -result {1 *}

test model-follower-gain {the follower's transfer sets the IF gain} -body {
    set gain [model_gain follower_half [table follower_out {-0.5 1}]]
    list [expr {abs($gain + 20.0 * log10(2.0)) < 0.05}] [format %.3f $gain]
} -match glob -result {1 *}

test model-window {a window of 20 % of the period against an ideal track-and-hold} -body {
    set length [expr {0.2 / $f_lo}]
    set gain [model_gain window [table waves [window $length]]]
    set expected [track_and_hold_db $length]
    list [expr {abs($gain - $expected) < 0.1}] [format "%.3f %.3f" $gain $expected]
} -match glob -result {1 *}

test model-loaded {a stack of 40 ohm pulls a 25 ohm pin down by the divider's share} -body {
    set open [window [expr {$half - 2e-12}]]
    set table [table r_source 50 r_term 50 c_hold 1.0 conductance [lrepeat 16 0.025] waves $open]
    set data [model::run $folder loaded [written loaded $table] $settings]
    set times [measure::column $data time]
    lassign [measure::correlate $times [measure::column $data rf] $f_rf [lindex $times 0] \
        [expr {[lindex $times 0] + 1.0 / $f_if}]] amplitude
    set thevenin [expr {sqrt(8.0 * 100.0 * 1e-5) * 0.5}]
    set ratio [expr {$amplitude / $thevenin}]
    list [expr {abs($ratio - 40.0 / 65.0) < 0.005}] [format %.4f $ratio]
} -match glob -result {1 *}

# CONDUCTANCE GRID

# 30 mS below a pin voltage of 0.3 V, falling to none at 0.5 V
set falling [table r_source 50 r_term 50 c_hold 1e-12 pin_axis {-1 0.3 0.5 2} \
    conductance [lrepeat 4 0.03 0.03 0.03 0.03 0 0 0 0] waves [window 150e-12]]

test model-linear {a flat grid gives one gain at -30 and +4 dBm} -body {
    set flat [table r_source 50 r_term 50 c_hold 1e-12 conductance [lrepeat 16 0.03] waves [window 150e-12]]
    set small [model_gain flat_small $flat {pav_dbm -30}]
    set large [model_gain flat_large $flat {pav_dbm 4}]
    list [expr {abs($small - $large) < 0.02}] [format "%.3f %.3f" $small $large]
} -match glob -result {1 *}

test model-compression {a conductance that falls with the pin voltage compresses at +4 dBm} -body {
    set small [model_gain falling_small $falling {pav_dbm -30}]
    set large [model_gain falling_large $falling {pav_dbm 4}]
    list [expr {$small - $large > 0.5}] [format "%.3f %.3f" $small $large]
} -match glob -result {1 *}

# Conduction only with the RF-side gate at 1.2 V, whatever the hold side
proc one_gate {hold rf} {
    set waves [dict create]
    for {set band 0} {$band < 2} {incr band} {
        for {set code 0} {$code < 16} {incr code} {
            dict set waves [list $band $code] [list 0 [lrepeat 3 $hold] [lrepeat 3 $rf]]
        }
    }
    table conductance [concat [lrepeat 8 0] [lrepeat 8 1.0]] waves $waves
}

test model-gate {the RF-side gate of the wave drives the RF-side axis of the grid} -body {
    set on [model_gain gate_rf_on [one_gate 0 1.2]]
    set data [model::run $folder gate_rf_off [written gate_rf_off [one_gate 1.2 0]] $settings]
    set moved [tcl::mathfunc::max {*}[lmap v [measure::column $data hold] {expr {abs($v)}}]]
    list [expr {abs($on) < 0.05}] $moved
} -match glob -result {1 0.0*}

# PREDICTION FROM A TABLE

test model-predict-window {the prediction of an ideal window is the track-and-hold's} -body {
    set length [expr {0.2 / $f_lo}]
    set predicted [model::predict [table waves [window $length]] 0 0 $f_lo $f_rf $f_if]
    set expected [track_and_hold_db $length]
    list [expr {abs($predicted - $expected) < 0.05}] [format "%.3f %.3f" $predicted $expected]
} -match glob -result {1 *}

test model-predict-model {the prediction of a 30 mS stack into 1 pF through 25 ohm is the model's} -body {
    set finite [table r_source 50 r_term 50 c_hold 1e-12 conductance [lrepeat 16 0.03] waves [window 150e-12]]
    set predicted [model::predict $finite 0 0 $f_lo $f_rf $f_if]
    set data [model::run $folder predict [written predict $finite] $settings]
    # the model's gain against the Thevenin voltage, as predicted
    set times [measure::column $data time]
    lassign [measure::correlate $times [measure::column $data if] $f_if [lindex $times 0] \
        [expr {[lindex $times 0] + 1.0 / $f_if}]] amplitude
    set gain [expr {20.0 * log10($amplitude / sqrt(8.0 * 100.0 * 1e-5) / 0.5)}]
    list [expr {abs($predicted - $gain) < 0.1}] [format "%.3f %.3f" $predicted $gain]
} -match glob -result {1 *}

# TABLE FILES

test model-table-round {a written table reads back the same} -body {
    set table [table]
    set back [model::read_table [written round $table]]
    list [expr {[dict get $back c_hold] == [dict get $table c_hold]}] \
        [dict get $back waves {1 15}] [llength [dict get $back conductance]]
} -result {1 {0 {1.2 1.2 1.2} {1.2 1.2 1.2}} 16}

test model-table-good {the committed test table runs} -body {
    set gain [model::gain $folder good [file join $cases model_good.params] $settings $f_if]
    measure::is_number $gain
} -result 1

foreach {label message} {
    garbled {not a number}
    unknown_name {unknown entry}
    missing_name {does not give}
    repeated {repeats}
    short_grid {conductances for a grid}
    no_wave {no wave of range 1 code 15}
    negative {negative conductance}
} {
    test model-file-$label "the model fails on a table with a fault ($label)" -body {
        model::run $folder file_$label [file join $cases model_$label.params] $settings
    } -returnCodes error -match glob -result "*$message*"
}

foreach {label message} {
    garbled {not a number}
    unknown_name {unknown entry}
    missing_name {gives no}
    repeated {repeats}
    short_grid {conductances for a grid}
    no_wave {no wave of range 1 code 15}
    negative {negative conductance}
} {
    test model-read-$label "the table reader fails on a table with a fault ($label)" -body {
        model::read_table [file join $cases model_$label.params]
    } -returnCodes error -match glob -result "*$message*"
}

test model-read-missing {a table that is not there fails} -body {
    model::read_table [file join $cases model_none.params]
} -returnCodes error -match glob -result {*no readable table*}

# READERS OF THE BLOCK RUNS

proc written_text {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test model-figure {a figure printed as name = value is read} -body {
    set path [written_text figure.log "Doing analysis\nc_hold_f = 1.09877E-12\ngain_db = -1.3571\n"]
    list [model::figure $path c_hold_f] [model::figure $path gain_db]
} -result {1.09877E-12 -1.3571}

test model-figure-missing {a figure that the log does not print fails} -body {
    model::figure [written_text figure_missing.log "c_hold_f = \n"] c_hold_f
} -returnCodes error -match glob -result {*prints no c_hold_f*}

test model-figure-garbled {a figure that is no number fails} -body {
    model::figure [written_text figure_garbled.log "gain_db = nan\n"] gain_db
} -returnCodes error -match glob -result {*no number*}

test model-stack-rows {every sweep's rows are read and each header skipped} -body {
    set header "v-sweep g_rf g_hold v_pin v_hold current\n"
    set path [written_text stack.dat "$header-0.25 0.3 0.3 -0.25 -0.2 -2e-05\n$header-0.15 0.35 0.3 -0.15 -0.2 1e-05\n"]
    model::stack_rows $path
} -result {{0.3 0.3 -0.25 -0.2 -2e-05} {0.35 0.3 -0.15 -0.2 1e-05}}

test model-stack-rows-short {a row with a field left out fails} -body {
    model::stack_rows [written_text stack_short.dat "v-sweep g_rf g_hold v_pin v_hold current\n-0.25 0.3 0.3 -0.25 -0.2\n"]
} -returnCodes error -match glob -result {*5 fields, not 6*}

test model-stack-rows-empty {a sweep with no rows fails} -body {
    model::stack_rows [written_text stack_empty.dat "v-sweep g_rf g_hold v_pin v_hold current\n"]
} -returnCodes error -match glob -result {*no rows*}

# Rows of a stack whose current is 2 mA/V times (pin - hold), plus 1 mA/V per
# volt of RF-side gate
proc stack_rows {} {
    set rows {}
    foreach gate_rf {0.5 1.0} {
        foreach gate_hold {0.5 1.0} {
            foreach pin {0.0 0.2} {
                foreach hold {0.05 0.25} {
                    lappend rows [list $gate_rf $gate_hold $pin $hold \
                        [expr {(2e-3 + 1e-3 * $gate_rf) * ($pin - $hold)}]]
                }
            }
        }
    }
    return $rows
}

test model-grid {the grid gives each point's conductance times the units} -body {
    set grid [model::grid [stack_rows] {0.5 1.0} {0.0 0.2} {0.05 0.25} 8]
    list [llength $grid] [format %.4f [lindex $grid 0]] [format %.4f [lindex $grid end]]
} -result {16 0.0200 0.0240}

test model-grid-missing {a grid point with no row fails} -body {
    model::grid [lrange [stack_rows] 1 end] {0.5 1.0} {0.0 0.2} {0.05 0.25} 8
} -returnCodes error -match glob -result {*no stack current*}

test model-grid-garbled {a row with a field that is no number fails} -body {
    model::grid [lreplace [stack_rows] 3 3 {0.5 0.5 0.2 0.25 nan}] {0.5 1.0} {0.0 0.2} {0.05 0.25} 8
} -returnCodes error -match glob -result {*holds nan*}

test model-grid-equal {a point with the pin at the hold voltage fails} -body {
    model::grid [stack_rows] {0.5 1.0} {0.0 0.2} {0.0 0.25} 8
} -returnCodes error -match glob -result {*}

# A follower of gain 0.9 that clips at 0.1 V, swept from 0 to 1 V in 50 mV steps
proc follower_sweep {} {
    set input {}
    set output {}
    for {set k 0} {$k <= 20} {incr k} {
        set u [expr {0.05 * $k}]
        lappend input $u
        lappend output [expr {max(0.1, 0.9 * $u + 0.02)}]
    }
    return [list $input $output]
}

test model-transfer {the transfer of a clipping follower is its sweep, clip included} -body {
    lassign [follower_sweep] input output
    lmap value [model::transfer $input $output {0.0 0.26 0.55 1.0}] {format %.4f $value}
} -result {0.1000 0.2540 0.5150 0.9200}

test model-transfer-falling {a sweep whose input falls fails} -body {
    lassign [follower_sweep] input output
    model::transfer [lreverse $input] [lreverse $output] {0.2 0.4}
} -returnCodes error -match glob -result {*does not rise*}

test model-transfer-outside {an axis point beyond the sweep fails} -body {
    lassign [follower_sweep] input output
    model::transfer $input $output {0.2 1.2}
} -returnCodes error -match glob -result {*does not reach 1.2*}

test model-transfer-garbled {a sweep with a word among its numbers fails} -body {
    lassign [follower_sweep] input output
    model::transfer $input [lreplace $output 3 3 nan] {0.2 0.4}
} -returnCodes error -match glob -result {*holds nan*}

test model-transfer-short {a sweep whose columns differ in length fails} -body {
    lassign [follower_sweep] input output
    model::transfer $input [lrange $output 0 end-1] {0.2 0.4}
} -returnCodes error -match glob -result {*two or more rows*}

# Gates of a 1 ns LO: the hold side high from 0.101 to 0.6 ns, the RF side low
# from 0.101 ns + length to 0.7 ns, the code 0 for 3 periods, then 1 for 3
proc gate_run {lengths} {
    set times {}
    set hold {}
    set rf {}
    set bit {}
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 1e-12}]
        set period [expr {int($t / 1e-9)}]
        set phase [expr {$t - $period * 1e-9}]
        set length [lindex $lengths [expr {min($period / 3, [llength $lengths] - 1)}]]
        lappend times $t
        lappend hold [expr {$phase >= 0.101e-9 && $phase < 0.6e-9 ? 1.2 : 0.0}]
        lappend rf [expr {$phase >= 0.101e-9 + $length && $phase < 0.7e-9 ? 0.0 : 1.2}]
        lappend bit [expr {$period >= 3 ? 1.2 : 0.0}]
    }
    return [list $times $hold $rf [list $bit [lrepeat 6001 0] [lrepeat 6001 0] [lrepeat 6001 0]]]
}

test model-waves {each code's wave starts before its pulse and ends after it} -body {
    lassign [gate_run {150e-12 300e-12}] times hold rf bits
    set waves [model::waves $times $hold $rf $bits 0.6 1e-9 0.0 2e-12 0.3 2]
    lmap code {0 1} {
        lassign [dict get $waves $code] start hold_side rf_side
        list [format %.0f [expr {$start * 1e12}]] [llength $hold_side] [lindex $hold_side 0] [lindex $hold_side 1]
    }
} -result {{100 77 0.0000 1.2000} {100 152 0.0000 1.2000}}

test model-waves-missing {a code that never holds a whole period fails} -body {
    lassign [gate_run {150e-12 300e-12}] times hold rf bits
    model::waves $times $hold $rf $bits 0.6 1e-9 0.0 2e-12 0.3 3
} -returnCodes error -match glob -result {*no whole LO period of code 2*}

test model-waves-closed {a code whose stack never opens fails} -body {
    lassign [gate_run {0.0 300e-12}] times hold rf bits
    model::waves $times $hold $rf $bits 0.6 1e-9 0.0 2e-12 0.3 2
} -returnCodes error -match glob -result {*code 0 never opens*}

test model-on-by-code {an ON interval in which the code changes is left out} -body {
    set times {0 1 2 3 4 5 6 7 8 9}
    set bit {0 0 0 0 0 1 1 1 1 1}
    set zeros [lrepeat 10 0]
    model::on_by_code $times [list $bit $zeros $zeros $zeros] 0.5 {0.5 2.5 4.5 6.5} {1.0 1.0 1.0 1.0} 2
} -result {0 {1.0 1.0} 1 1.0}

test model-remainder {what is left of an exponential from two readings} -body {
    set value [list apply {t {expr {100.0 + 5.0 * exp(-$t / 10e-9)}}}]
    set left [model::remainder [{*}$value 60e-9] [{*}$value 55e-9] 5e-9 10e-9]
    list [format %.5f $left] [format %.5f [expr {5.0 * exp(-6.0)}]]
} -result {0.01239 0.01239}

test model-remainder-rising {a reading that still rises gives a negative remainder} -body {
    expr {[model::remainder 99.0 98.0 5e-9 10e-9] < 0.0 && [model::remainder 98.0 99.0 5e-9 10e-9] > 0.0}
} -result 1

test model-code-order {the best code first, the second next, then the rest} -body {
    list [model::code_order 2 0] [model::code_order 0 1]
} -result {{2 0 1 3 4 5 6 7 8 9 10 11 12 13 14 15} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}

test model-code-order-same {a second code equal to the best fails} -body {
    model::code_order 3 3
} -returnCodes error -match glob -result {*both 3*}

test model-code-sources {each bit steps where the code changes} -body {
    model::code_sources {2 1 5} {100e-9 25e-9 5e-9} 50e-12 1.2
} -result {{vtrim0 trim0 0 pwl(0 0.0 1.000000e-07 0.0 1.000500e-07 1.2 1.300000e-07 1.2)} {vtrim1 trim1 0 pwl(0 1.2 1.000000e-07 1.2 1.000500e-07 0.0 1.300000e-07 0.0)} {vtrim2 trim2 0 pwl(0 0.0 1.250000e-07 0.0 1.250500e-07 1.2 1.300000e-07 1.2)} {vtrim3 trim3 0 pwl(0 0.0 1.300000e-07 0.0)}}

test model-code-sources-bad {a code above 15 or a missing duration fails} -body {
    list [catch {model::code_sources {16} {1e-9} 50e-12 1.2}] [catch {model::code_sources {1 2} {1e-9} 50e-12 1.2}]
} -result {1 1}

# JOBS

test model-pool {every job runs, and each writes its log} -body {
    set jobs_folder [file join $folder pool_good]
    file delete -force $jobs_folder
    model::pool $jobs_folder {a {sh -c "echo one"} b {sh -c "echo two"} c {sh -c "echo three"}} 2
    lmap name {a b c} {string trim [read [set channel [open [file join $jobs_folder $name.log]]]][close $channel]}
} -result {one two three}

test model-pool-failure {a job that fails fails the pool, which still runs the rest} -body {
    set jobs_folder [file join $folder pool_bad]
    file delete -force $jobs_folder
    set result [catch {model::pool $jobs_folder {a {sh -c "exit 3"} b {sh -c "echo two"}} 1} message]
    list $result $message [file exists [file join $jobs_folder b.log]]
} -match glob -result {1 {*failed: a *} 1}

test model-pool-missing {a job whose command does not exist fails} -body {
    model::pool [file join $folder pool_missing] {a {no_such_command_here}} 1
} -returnCodes error -match glob -result {*failed: a*}

test model-pool-limit {a limit below one fails} -body {
    model::pool [file join $folder pool_limit] {a {sh -c "echo one"}} 0
} -returnCodes error -match glob -result {*job limit*}

cleanupTests
