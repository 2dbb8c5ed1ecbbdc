source [file join [file dirname [info script]] .. tcl chain.tcl]
source [file join [file dirname [info script]] .. tcl model.tcl]
source [file join [file dirname [info script]] .. tcl duty.tcl]

# Arguments: the number of trim codes whose ON time is run (from code 0), and
# chain or nochain for the transistor chain at the model's best code.
lassign $argv codes chain_runs
if {$codes eq ""} {set codes 4}
if {$chain_runs eq ""} {set chain_runs chain}
if {![string is integer -strict $codes] || $codes < 2 || $codes > 16
        || $chain_runs ni {chain nochain}} {
    puts stderr "usage: model.tcl ?CODES? ?chain|nochain?"
    exit 2
}

# RANGES
# Each range's chain plan, print step and settling periods for the duty deck.
set ranges {
    810 {band 2g4 flo 810e6 rng 0 lstep 1p settle 36}
    302 {band 915 flo 302e6 rng 1 lstep 2p settle 12}
}
set pav_dbm -20
set core_settle 10e-9
set model_settle 10e-9

# BLOCK RUNS

# Writes a deck that sets params and includes the block deck, runs it in its
# own folder and returns the folder.
proc block_run {name params include} {
    set run [file join [chain::environment SIGNOFF_DIR] $name]
    file mkdir $run
    set deck [open [file join $run deck.sp] w]
    puts $deck "Model parameters, $name"
    puts $deck ".include [chain::environment SIGNOFF_HEADER]"
    puts $deck ".include [chain::environment SIGNOFF_NETLIST]"
    dict for {key value} $params {
        puts $deck ".param $key = $value"
    }
    puts $deck ".include [file join $chain::root benches $include]"
    puts $deck ".end"
    close $deck
    chain::simulate $run
    return $run
}

# A figure that a block deck echoed as 'name = value'.
proc logged {run name} {
    set channel [open [file join $run run.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![measure::is_number $value]} {
        error "model: no value of $name in $run/run.log"
    }
    return $value
}

# ON time of the first codes at half the supply and at the switch threshold,
# from the duty deck with the core as the delay line's load.
proc on_times {label range codes} {
    set flo [dict get $range flo]
    set run [block_run ton_$label [dict create flo $flo rng [dict get $range rng] \
        lstep [dict get $range lstep] settle [dict get $range settle] segment 4 codes $codes] duty.inc]
    return [duty::read $run [expr {1.0 / $flo}] $codes]
}

# Hold bandwidth, hold capacitance, and the core's gain and ON time for one
# pulse length, from the core alone driven through 50 ohm. It takes the chain's
# frequency plan, since the hold nodes' own bandwidth shapes the gain at the IF.
proc core_run {label range lo_path ton} {
    global pav_dbm core_settle
    set plan [chain::plan [dict get $range band]]
    set fif [dict get $plan fif]
    set t1 [expr {$core_settle + 1.0 / $fif}]
    set run [block_run core_$label [dict create flo [dict get $range flo] \
        frf [dict get $plan frf] pav_dbm $pav_dbm ton $ton \
        vcm [dict get $lo_path vcm] tsettle $core_settle tstop [expr {$t1 + 50e-12}]] model_core.inc]

    set pole [logged $run pin_to_hold_pole_hz]
    set c_hold [logged $run c_hold_f]
    if {$c_hold <= 0.0} {
        error "model: hold capacitance $c_hold from $run"
    }

    set data [measure::read_columns [file join $run core.dat]]
    set times [measure::column $data time]
    set gain [measure::gain_db $times [measure::column $data rf] [measure::column $data hold] \
        [dict get $plan frf] $fif $core_settle $t1]
    set data [measure::after $data $core_settle]
    set times [measure::column $data time]
    set gate_a [measure::column $data gate_a]
    set gate_b [measure::column $data gate_b]
    set threshold [dict get $lo_path threshold]
    lassign [measure::intervals $times $gate_a rise $gate_b fall $threshold] lengths - - starts
    if {[llength $lengths] == 0} {
        error "model: the core run's gates never open the stack"
    }
    set ton_vt [measure::mean $lengths]

    set profile [duty::mean_profile $times $gate_a $gate_b [lmap t $starts l $lengths {list $t $l}] \
        [dict get $lo_path sweep_v] [dict get $lo_path sweep_i] [dict get $lo_path supply]]

    # The pin's Thevenin resistance (50 ohm source and 50 ohm termination) is in
    # series with the switches while a window is open.
    set tau_h [expr {1.0 / (2.0 * acos(-1.0) * $pole) + 25.0 * $c_hold}]
    return [dict create tau_h $tau_h c_hold $c_hold gain $gain ton_vt $ton_vt profile $profile]
}

proc follower_run {} {
    set run [block_run follower {} model_follower.inc]
    return [dict create gain [logged $run follower_gain] pole [logged $run follower_pole_hz]]
}

# The model's conduction table from a profile of 16 shares.
proc with_profile {params shares} {
    set index 0
    foreach share $shares {
        dict set params [format profile_%02d $index] [format %.6f $share]
        incr index
    }
    return $params
}

# Mean share of the full conductance over a profile, as the part of the window
# that conducts.
proc conducting {shares} {
    expr {([tcl::mathop::+ {*}$shares] - 0.5 * ([lindex $shares 0] + [lindex $shares end])) / ([llength $shares] - 1.0)}
}

# The point between low and high where the command prefix, rising or falling
# over that range, meets target, to a 4096th of the range.
proc bisect {command low high target direction} {
    for {set step 0} {$step < 12} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [{*}$command $middle]
        if {($direction eq "rising" && $value < $target) || ($direction eq "falling" && $value > $target)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# EDGE CORRECTION
# Time added to the threshold ON time such that the model's hold nodes, with
# the core run's conduction profile stretched over it, give the core run's
# gain. It stands for what the unit switch's DC conduction leaves out of the
# stack's (the middle island, the drain voltage, charge left at each edge).
# The gain falls as the window grows over the range searched. Where the core
# loses more than the longest window gives, the window stays as measured and
# the switch conductance is scaled down instead, since the stack then conducts
# less than its DC share. Where the fit cannot reach the core's gain, the
# bench says so and keeps the end of the range, since the model then cannot
# follow the core and its rows must show it. Returns the added time and the
# conductance scale.
proc edge_correction {folder label params fif core} {
    set target [dict get $core gain]
    set ton [dict get $core ton_vt]
    set tau [dict get $core tau_h]
    set params [with_profile $params [dict get $core profile]]
    set gain_at [list apply {{folder label params fif ton tau dt log_scale} {
        dict set params t_window [expr {$ton + $dt}]
        dict set params tau_h [expr {$tau / exp($log_scale)}]
        model::gain $folder ${label}_fit $params $fif hold
    }} $folder $label $params $fif $ton $tau]

    set period [expr {1.0 / [dict get $params f_lo]}]
    set low [expr {-0.5 * $ton}]
    set high [expr {min($ton, 0.45 * $period - $ton)}]
    set gain_low [{*}$gain_at $low 0.0]
    set gain_high [{*}$gain_at $high 0.0]
    if {$target <= $gain_low && $target >= $gain_high} {
        return [list [bisect [list apply {{gain_at dt} {{*}$gain_at $dt 0.0}} $gain_at] $low $high $target falling] 1.0]
    }
    if {$target > $gain_low} {
        puts [format "note: core gain %.3f dB lies above the model's %.3f dB at %s" $target $gain_low $label]
        return [list $low 1.0]
    }

    set low [expr {log(0.02)}]
    set high 0.0
    set gain_low [{*}$gain_at 0.0 $low]
    if {$target < $gain_low} {
        puts [format "note: core gain %.3f dB lies below the model's %.3f dB at %s" $target $gain_low $label]
        return [list 0.0 [expr {exp($low)}]]
    }
    return [list 0.0 [expr {exp([bisect [list {*}$gain_at 0.0] $low $high $target rising])}]]
}

# Core run at a code's ON time and the correction fitted to it. The core's
# drivers shape the pulse from its inputs a little differently from the delay
# line, so the core runs once more where its threshold ON time misses the
# code's by more than 3 ps. Returns the core run, the correction, the
# conductance scale and the model's parameters with them.
proc fit {folder label range lo_path chain_params code core} {
    global core_settle
    set plan [chain::plan [dict get $range band]]
    set ton [lindex [dict get $lo_path ton] $code]
    if {$core eq {} || abs([dict get $core ton_vt] - [lindex [dict get $lo_path ton_vt] $code]) > 3e-12} {
        if {$core eq {} || $code != [dict get $core code]} {
            set core [core_run $label $range $lo_path $ton]
            dict set core code $code
        }
        set miss [expr {[lindex [dict get $lo_path ton_vt] $code] - [dict get $core ton_vt]}]
        if {abs($miss) > 3e-12} {
            set core [core_run $label $range $lo_path [expr {$ton + $miss}]]
            dict set core code $code
        }
    }
    set params [dict merge $chain_params [dict create c_hold [dict get $core c_hold] tau_h [dict get $core tau_h]]]
    set core_params [dict merge $params [dict create t_save $core_settle \
        t_stop [expr {$core_settle + 1.0 / [dict get $plan fif]}]]]
    lassign [edge_correction $folder $label $core_params [dict get $plan fif] $core] dt scale
    dict set params tau_h [expr {[dict get $core tau_h] / $scale}]
    return [list $core $dt $scale $params]
}

# Model gain at each code with the LO path's windows, lengthened by dt, and
# conduction profiles.
proc code_gains {folder label params lo_path codes f_if dt} {
    set gains {}
    for {set code 0} {$code < $codes} {incr code} {
        dict set params t_window [expr {[lindex [dict get $lo_path ton_vt] $code] + $dt}]
        set params [with_profile $params [lindex [dict get $lo_path profile] $code]]
        lappend gains [model::gain $folder ${label}_code_$code $params $f_if]
    }
    return $gains
}

# MODEL AGAINST TRANSISTORS
set folder [file join [chain::environment SIGNOFF_DIR] model]
file mkdir $folder
model::build $folder
set follower [follower_run]

foreach label {810 302} {
    set range [dict get $ranges $label]
    set plan [chain::plan [dict get $range band]]
    set lo_path [on_times $label $range $codes]
    set chain_params [dict create f_lo [dict get $range flo] f_rf [dict get $plan frf] \
        pav_dbm $pav_dbm vcm [dict get $lo_path vcm] r_source 50 r_term 50 \
        v_overdrive [expr {[dict get $lo_path supply] - [dict get $lo_path threshold]}] \
        follower_gain [dict get $follower gain] follower_pole [dict get $follower pole] \
        t_step 2e-12 t_out 5e-12 t_save $model_settle \
        t_stop [expr {$model_settle + 1.0 / [dict get $plan fif]}]]

    # The model with no correction picks the first code to fit at, with the
    # hold bandwidth and capacitance from a core run at code 0.
    set core [core_run $label $range $lo_path [lindex [dict get $lo_path ton] 0]]
    dict set core code 0
    set params [dict merge $chain_params [dict create c_hold [dict get $core c_hold] tau_h [dict get $core tau_h]]]
    lassign [measure::extreme max [code_gains $folder $label $params $lo_path $codes [dict get $plan fif] 0.0]] first
    if {$first == $codes - 1} {
        error "model: the best code $first is the last code run"
    }
    # The correction is fitted at one code only, so where the corrected model
    # puts the best code elsewhere, the core runs again at that code.
    set fitted {}
    set best $first
    while {$best ni $fitted} {
        lassign [fit $folder $label $range $lo_path $chain_params $best $core] core dt scale params
        lappend fitted $best
        set gains [code_gains $folder $label $params $lo_path $codes [dict get $plan fif] $dt]
        set last $best
        lassign [measure::extreme max $gains] best
        if {[llength $fitted] == 2} break
    }
    if {$best != $last} {
        puts "note: the model puts code $best first after its correction at code $last"
        set best $last
    }
    if {$best == $codes - 1} {
        error "model: the best code $best is the last code run"
    }
    set model_gain [lindex $gains $best]

    # PRINT
    puts [format "threshold_%s_v = %.4f" $label [dict get $lo_path threshold]]
    puts [format "vcm_%s_v = %.4f" $label [dict get $lo_path vcm]]
    puts [format "tau_h_%s_ps = %.2f" $label [expr {1e12 * [dict get $core tau_h]}]]
    puts [format "c_hold_%s_ff = %.1f" $label [expr {1e15 * [dict get $core c_hold]}]]
    puts [format "core_ton_vt_%s_ps = %.2f" $label [expr {1e12 * [dict get $core ton_vt]}]]
    puts [format "core_conducting_%s = %.4f" $label [conducting [dict get $core profile]]]
    puts [format "core_gain_%s_db = %.4f" $label [dict get $core gain]]
    puts [format "edge_correction_%s_ps = %.2f" $label [expr {1e12 * $dt}]]
    puts [format "conductance_scale_%s = %.4f" $label $scale]
    puts [format "v_overdrive_%s_v = %.4f" $label [dict get $params v_overdrive]]
    for {set code 0} {$code < $codes} {incr code} {
        puts [format "code_%d_ton_vt_%s_ps = %.2f" $code $label [expr {1e12 * [lindex [dict get $lo_path ton_vt] $code]}]]
        puts [format "code_%d_conducting_%s = %.4f" $code $label [conducting [lindex [dict get $lo_path profile] $code]]]
        puts [format "code_%d_model_gain_%s_db = %.4f" $code $label [lindex $gains $code]]
    }
    puts "best_code_$label = $best"
    puts [format "model_gain_%s_db = %.4f" $label $model_gain]

    if {$chain_runs eq "chain"} {
        lassign [chain::gain [dict get $range band]_code_$best $plan $best $pav_dbm] gain
        puts [format "transistor_gain_%s_db = %.4f" $label $gain]
        puts [format "gain_error_%s_db = %.4f" $label [expr {abs($model_gain - $gain)}]]
    }
}
puts [format "follower_gain = %.5f" [dict get $follower gain]]
puts [format "follower_pole_mhz = %.2f" [expr {1e-6 * [dict get $follower pole]}]]
