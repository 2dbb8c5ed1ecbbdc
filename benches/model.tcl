source [file join [file dirname [info script]] .. tcl chain.tcl]
source [file join [file dirname [info script]] .. tcl model.tcl]

# Arguments: bench (the default) runs the block runs, the model and the chain
# runs; params runs the block runs and writes the table alone; chain BAND CODE
# PAV NAME runs one chain and prints its gain. MODEL_JOBS caps the simulations
# in flight (4 unless set).
set mode [lindex $argv 0]
if {$mode eq ""} {
    set mode bench
}
if {$mode eq "chain"} {
    lassign [lrange $argv 1 end] band code pav_dbm name
    lassign [chain::gain $name [chain::plan $band] $code $pav_dbm] gain
    puts [format "gain_db = %.4f" $gain]
    exit 0
}
if {$mode ni {bench params}} {
    puts stderr "usage: model.tcl ?bench|params|chain BAND CODE PAV NAME?"
    exit 2
}

set jobs 4
if {[info exists env(MODEL_JOBS)] && $env(MODEL_JOBS) ne ""} {
    set jobs $env(MODEL_JOBS)
}
set corner [chain::environment SIGNOFF_CORNER]
set top [chain::environment SIGNOFF_DIR]
set script [file normalize [info script]]

# RANGES
# Each model duty run holds the best code for 40 ns from start-up, ten time
# constants of the starving bias, and the second code for 25 ns, since a new
# code moves the ON time by about 2 ps. Every other code holds for segment LO
# periods, enough for one whole period of its gate waves.
set ranges {
    810 {band 2g4 flo 810e6 rng 0 lstep 1p segment 3}
    302 {band 915 flo 302e6 rng 1 lstep 2p segment 3}
}
set settle_time 40e-9
set second_time 25e-9
set keep 6
set pav_dbm -20
set pav_large_dbm 4
set bias_tau 10e-9
set wave_step 2e-12
set lo_edge 50e-12
set model_settle 20e-9

# GRIDS
# Gates from 0.3 V, below which the stack carries nothing at any channel
# voltage the RF reaches, in 50 mV steps to 0.8 V and 0.1 V steps above.
set gate_axis {}
for {set k 0} {$k <= 10} {incr k} {
    lappend gate_axis [format %.2f [expr {0.3 + 0.05 * $k}]]
}
for {set v 0.9} {$v < [chain::environment SIGNOFF_VDD] + 0.1} {set v [expr {$v + 0.1}]} {
    lappend gate_axis [format %.2f $v]
}
set pin_axis {}
for {set k 0} {$k < 12} {incr k} {
    lappend pin_axis [format %.2f [expr {-0.25 + 0.1 * $k}]]
}
set hold_axis {}
for {set k 0} {$k < 11} {incr k} {
    lappend hold_axis [format %.2f [expr {-0.2 + 0.1 * $k}]]
}
set units 8

# BLOCK DECKS

proc block_deck {name params include {control {}} {lines {}}} {
    set body {}
    dict for {key value} $params {
        lappend body ".param $key = $value"
    }
    lappend body {*}$lines
    if {$control ne {}} {
        lappend body ".control\n$control\n.endc"
    }
    lappend body ".include [file join $chain::root benches $include]"
    set run [chain::write_deck $name "Model parameters, $name" $body]
    return [list $name [list sh -c "cd '$run' && exec ngspice -b deck.sp > run.log 2>&1"]]
}

# A figure that a block deck echoed as 'name = value'.
proc logged {name figure} {
    global top
    model::figure [file join $top $name run.log] $figure
}

proc chain_job {band code pav_dbm name} {
    global script
    return [list $name [list tclsh $script chain $band $code $pav_dbm $name]]
}

proc chain_gain {name} {
    global top
    model::figure [file join $top jobs $name.log] gain_db
}

# RUNS THAT NEED NO MODEL
set queue {}
lappend queue {*}[block_deck stack [dict create pin_low [lindex $pin_axis 0] pin_high [lindex $pin_axis end] \
    hold_low [lindex $hold_axis 0] hold_high [lindex $hold_axis end] channel_step 0.1] \
    model_core.inc "set gate_list = ( $gate_axis )"]
lappend queue {*}[block_deck hold {} model_hold.inc]
lappend queue {*}[block_deck follower {swing 0.45} model_follower.inc]
set codes_read [dict create]
set vdd [chain::environment SIGNOFF_VDD]
dict for {label range} $ranges {
    set best [chain::best_code $corner [dict get $range rng]]
    set second [expr {$best == 0 ? 1 : 0}]
    dict set codes_read $label [list $best $second]
    set order [model::code_order $best $second]
    set durations [concat $settle_time $second_time [lrepeat 14 [expr {[dict get $range segment] / [dict get $range flo]}]]]
    dict set range order $order
    dict set range durations $durations
    dict set ranges $label $range
    lappend queue {*}[block_deck duty_$label [dict create flo [dict get $range flo] rng [dict get $range rng] \
        lstep [dict get $range lstep] tstop [tcl::mathop::+ {*}$durations]] model_duty.inc {} \
        [model::code_sources $order $durations $lo_edge $vdd]]
}

if {$mode eq "bench"} {
    dict for {label range} $ranges {
        foreach code [dict get $codes_read $label] {
            lappend queue {*}[chain_job [dict get $range band] $code $pav_dbm ${label}_code_${code}]
        }
    }
    if {$corner eq "tt"} {
        lassign [dict get $codes_read 810] best
        lappend queue {*}[chain_job 2g4 $best $pav_large_dbm 810_code_${best}_large]
    }
}
model::pool [file join $top jobs] $queue $jobs
foreach name [concat stack hold follower [lmap label [dict keys $ranges] {string cat duty_ $label}]] {
    model::check_log [file join $top $name run.log]
}

# STACK
set rows [model::stack_rows [file join $top stack stack.dat]]
set conductance [model::grid $rows $gate_axis $pin_axis $hold_axis $units]
set c_hold [logged hold c_hold_f]
if {$c_hold <= 0.0} {
    error "model: hold capacitance $c_hold"
}

# FOLLOWER
set follower_pole [logged follower follower_pole_hz]
set follower_vcm [logged follower vcm_v]
set data [measure::read_columns [file join $top follower follower.dat]]
set follower_in [lmap k [lsearch -all [lrepeat 17 x] x] {format %.4f [expr {$follower_vcm - 0.4 + 0.05 * $k}]}]
set follower_out [lmap v [model::transfer [measure::column $data input] [measure::column $data output] \
    $follower_in] {format %.5f $v}]

# DUTY RUNS
set waves [dict create]
set on [dict create]
dict for {label range} $ranges {
    set period [expr {1.0 / [dict get $range flo]}]
    set data [measure::read_columns [file join $top duty_$label duty.dat]]
    set data [measure::after $data [expr {2.0 * $period}]]
    set times [measure::column $data time]
    set gate_hold [measure::column $data gate_a]
    set gate_rf [measure::column $data gate_b]
    set supply [lindex [measure::column $data supply] 0]
    set level [expr {$supply / 2.0}]
    set bits [lmap name {trim0 trim1 trim2 trim3} {measure::column $data $name}]
    dict set on $label vcm [lindex [measure::column $data common] end]

    dict for {code wave} [model::waves $times $gate_hold $gate_rf $bits $level $period \
            [expr {$lo_edge / 2.0}] $wave_step [lindex $gate_axis 0] 16] {
        dict set waves [list [dict get $range rng] $code] $wave
    }

    # ON time at half the supply and, for the codes read, what is left of its settling
    lassign [measure::intervals $times $gate_hold rise $gate_rf fall $level] lengths - - starts
    set by_code [model::on_by_code $times $bits $level $starts $lengths $keep]
    for {set code 0} {$code < 16} {incr code} {
        set list [dict get $by_code $code]
        dict set on $label ton $code [measure::mean [lrange $list end-1 end]]
    }
    foreach code [dict get $codes_read $label] {
        set list [dict get $by_code $code]
        if {[llength $list] < $keep} {
            error "model: code $code of the $label MHz duty run has [llength $list] ON intervals, not $keep"
        }
        dict set on $label remainder $code [model::remainder [measure::mean [lrange $list end-1 end]] \
            [measure::mean [lrange $list 0 1]] [expr {($keep - 2) * $period}] $bias_tau]
    }
}

# TABLE
set table [dict create vdd [chain::environment SIGNOFF_VDD] \
    vcm [format %.5f [dict get $on 810 vcm]] r_source 50 r_term 50 c_block 20e-12 \
    c_hold [format %.5e $c_hold] follower_pole [format %.5e $follower_pole] wave_step $wave_step \
    gate_axis $gate_axis pin_axis $pin_axis hold_axis $hold_axis \
    follower_in $follower_in follower_out $follower_out \
    conductance [lmap g $conductance {format %.4g $g}] waves $waves]
set folder [file join $top model]
file mkdir $folder
set table_path [file join $folder ssmix_$corner.params]
model::write_table $table_path \
    "Generated by benches/model.tcl from block runs at $corner (make model-params CORNER=$corner), do not edit" $table
puts "table = $table_path"

proc print_block_figures {} {
    global c_hold follower_pole follower_out on
    puts [format "c_hold_ff = %.1f" [expr {1e15 * $c_hold}]]
    puts [format "follower_pole_mhz = %.2f" [expr {1e-6 * $follower_pole}]]
    puts [format "follower_gain = %.4f" [logged follower follower_gain]]
    puts [format "follower_low_v = %.4f" [lindex $follower_out 0]]
    puts [format "follower_high_v = %.4f" [lindex $follower_out end]]
    foreach label {810 302} {
        puts [format "vcm_%s_v = %.4f" $label [dict get $on $label vcm]]
    }
}
print_block_figures
if {$mode eq "params"} {
    exit 0
}

# MODEL RUNS
proc settings {range code pav_dbm} {
    global model_settle
    set plan [chain::plan [dict get $range band]]
    return [dict create f_lo [dict get $range flo] f_rf [dict get $plan frf] pav_dbm $pav_dbm \
        code $code range [dict get $range rng] t_save $model_settle \
        t_stop [expr {$model_settle + 1.0 / [dict get $plan fif]}] t_out 5e-12]
}

# The model's own best code is looked for among the first model_codes codes,
# since the gain falls with the ON time beyond the shortest clean pulse.
set model_codes 8
set queue {}
dict for {label range} $ranges {
    for {set code 0} {$code < $model_codes} {incr code} {
        lappend queue ${label}_code_$code [model::command $folder ${label}_code_$code $table_path \
            [settings $range $code $pav_dbm]]
    }
}
if {$corner eq "tt"} {
    lassign [dict get $codes_read 810] best
    lappend queue 810_large [model::command $folder 810_large $table_path \
        [settings [dict get $ranges 810] $best $pav_large_dbm]]
}
model::pool [file join $folder jobs] $queue $jobs

proc model_gain {name range} {
    global folder
    model::check_log [file join $folder jobs $name.log]
    set plan [chain::plan [dict get $range band]]
    model::gain_of [model::read_run [file join $folder $name.dat]] [dict get $plan frf] [dict get $plan fif]
}

# FIGURES
dict for {label range} $ranges {
    set gains {}
    for {set code 0} {$code < $model_codes} {incr code} {
        lappend gains [model_gain ${label}_code_$code $range]
        puts [format "code_%d_model_gain_%s_db = %.4f" $code $label [lindex $gains end]]
    }
    lassign [dict get $codes_read $label] best second
    if {$best >= $model_codes} {
        error "model: the best code $best of benches/best_codes.dat lies beyond the model's first $model_codes codes"
    }
    set model_best [lindex [measure::extreme max $gains] 0]
    if {$model_best == $model_codes - 1} {
        puts "note: the model's gain still rises at code $model_best, the last it ran"
    }
    puts "model_best_code_$label = $model_best"
    puts "best_code_$label = $best"
    puts "second_code_$label = $second"

    foreach code [list $best $second] suffix {{} _second} {
        set model [lindex $gains $code]
        set transistors [chain_gain ${label}_code_$code]
        puts [format "ton_%s%s_ps = %.2f" $label $suffix [expr {1e12 * [dict get $on $label ton $code]}]]
        puts [format "ton_remainder_%s%s_ps = %.3f" $label $suffix \
            [expr {1e12 * abs([dict get $on $label remainder $code])}]]
        puts [format "model_gain_%s%s_db = %.4f" $label $suffix $model]
        puts [format "transistor_gain_%s%s_db = %.4f" $label $suffix $transistors]
        puts [format "gain_error_%s%s_db = %.4f" $label $suffix [expr {abs($model - $transistors)}]]
    }
}

# COMPRESSION
if {$corner eq "tt"} {
    lassign [dict get $codes_read 810] best
    set model_large [model_gain 810_large [dict get $ranges 810]]
    set transistor_large [chain_gain 810_code_${best}_large]
    set model_drop [expr {[model_gain 810_code_$best [dict get $ranges 810]] - $model_large}]
    set transistor_drop [expr {[chain_gain 810_code_$best] - $transistor_large}]
    puts [format "model_gain_810_large_db = %.4f" $model_large]
    puts [format "transistor_gain_810_large_db = %.4f" $transistor_large]
    puts [format "gain_error_810_large_db = %.4f" [expr {abs($model_large - $transistor_large)}]]
    puts [format "model_drop_810_db = %.4f" $model_drop]
    puts [format "transistor_drop_810_db = %.4f" $transistor_drop]
    puts [format "compression_error_db = %.4f" [expr {abs($model_drop - $transistor_drop)}]]
}
