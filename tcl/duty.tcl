source [file join [file dirname [info script]] measure.tcl]

namespace eval duty {}

# Share of the full stack conductance at points evenly spread from start to
# end, from the gate waveforms and the unit switch's current against its gate
# voltage at 50 mV (sweep_v and sweep_i). Each switch conducts its current at
# its gate's voltage over its current at the full supply, at most 1, and the
# two switches are in series.
proc duty::profile {times gate_a gate_b start end sweep_v sweep_i supply {points 16}} {
    if {$end <= $start || $points < 2} {
        error "duty: no window from $start to $end"
    }
    set full [measure::value_at $sweep_v $sweep_i $supply]
    if {$full <= 0.0} {
        error "duty: the switch carries no current at the supply"
    }
    set shares {}
    for {set k 0} {$k < $points} {incr k} {
        set t [expr {$start + $k * ($end - $start) / ($points - 1.0)}]
        set both {}
        foreach gate [list $gate_a $gate_b] {
            set v [measure::value_at $times $gate $t]
            set v [expr {min(max($v, [lindex $sweep_v 0]), [lindex $sweep_v end])}]
            lappend both [expr {min(1.0, max(0.0, [measure::value_at $sweep_v $sweep_i $v] / $full))}]
        }
        lassign $both a b
        lappend shares [expr {$a <= 0.0 || $b <= 0.0 ? 0.0 : 2.0 / (1.0 / $a + 1.0 / $b)}]
    }
    return $shares
}

# Mean profile over windows, each a list of its start and length.
proc duty::mean_profile {times gate_a gate_b windows sweep_v sweep_i supply} {
    if {[llength $windows] == 0} {
        error "duty: no window to take a profile of"
    }
    set sum {}
    foreach window $windows {
        lassign $window start length
        set shares [profile $times $gate_a $gate_b $start [expr {$start + $length}] $sweep_v $sweep_i $supply]
        set sum [expr {$sum eq {} ? $shares : [lmap x $sum y $shares {expr {$x + $y}}]}]
    }
    return [lmap x $sum {expr {$x / [llength $windows]}}]
}

# The profile of each code, averaged over the last two ON intervals of the
# code, given with their starts and lengths between the threshold crossings.
proc duty::profiles {times bits level gate_a gate_b starts lengths sweep_v sweep_i supply codes} {
    set windows [measure::by_code $times $bits $level $starts [lmap t $starts l $lengths {list $t $l}] 2]
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $windows $code]} {
            error "duty: no window of code $code"
        }
        lappend result [mean_profile $times $gate_a $gate_b [dict get $windows $code] $sweep_v $sweep_i $supply]
    }
    return $result
}

# Codes at which a map over the codes fails to rise from the code before.
# An empty list means that it rises with every code.
proc duty::falls {values} {
    if {[llength $values] < 2} {
        error "duty: a map needs two codes or more, not [llength $values]"
    }
    set found {}
    for {set code 1} {$code < [llength $values]} {incr code} {
        set value [lindex $values $code]
        set before [lindex $values [expr {$code - 1}]]
        if {![measure::is_number $value] || ![measure::is_number $before]} {
            error "duty: code $code or the code before gives no number ($before, $value)"
        }
        if {$value <= $before} {
            lappend found $code
        }
    }
    return $found
}

# Reads the run that benches/duty.inc leaves in folder, with the code counting up
# from 0 to codes - 1. Each figure of a code is taken from its last two
# intervals, so that the code has settled for two LO periods, and code 0 after
# the bias has settled from start-up. Returns a dict with the threshold, vcm
# (at the end of the run), the supply, lists over the codes of ON times (ton,
# ton_vt) and of the smallest gaps (gap, gap_vt), and the starved node's worst
# distance from its rail at the ramp-starting edges (reset) and lowest value at
# the reset edges (peak). It also gives a list over the codes of the conduction
# profiles (profile, see duty::profile) and the threshold sweep (sweep_v and
# sweep_i).
proc duty::read {folder period codes} {
    # Conduction threshold: the gate voltage at which the unit switch with its
    # source at vcm carries 100 nA times W/L (3.85 uA).
    set sweep [measure::read_columns [file join $folder duty_threshold.dat]]
    set threshold [measure::level_at [measure::column $sweep v-sweep] \
        [measure::column $sweep switch_current] 3.85e-6]

    set data [measure::read_columns [file join $folder duty.dat]]
    set supply [lindex [measure::column $data supply] 0]
    set level [expr {$supply / 2.0}]
    set data [measure::after $data [expr {2.0 * $period}]]
    set times [measure::column $data time]
    set gate_a [measure::column $data gate_a]
    set gate_b [measure::column $data gate_b]
    set bits [lmap name {trim0 trim1 trim2 trim3} {measure::column $data $name}]

    set sweep_v [measure::column $sweep v-sweep]
    set sweep_i [measure::column $sweep switch_current]
    set result [dict create threshold $threshold supply $supply \
        vcm [lindex [measure::column $data common] end] sweep_v $sweep_v sweep_i $sweep_i]
    foreach name {ton ton_vt gap gap_vt} edges {{rise fall} {rise fall} {fall rise} {fall rise}} \
            at [list $level $threshold $level $threshold] {
        set longest [expr {$name in {ton ton_vt} ? $period / 2.0 : {}}]
        lassign [measure::intervals $times $gate_a [lindex $edges 0] $gate_b [lindex $edges 1] $at $longest] \
            lengths - - starts
        if {$name eq "ton_vt"} {
            set windows_vt [list $starts $lengths]
        }
        set codes_seen [measure::by_code $times $bits $level $starts $lengths 2]
        set values {}
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $codes_seen $code]} {
                error "duty: no $name interval of code $code in $folder"
            }
            set list [dict get $codes_seen $code]
            if {$name in {ton ton_vt}} {
                lappend values [measure::mean $list]
            } else {
                lappend values [lindex [measure::extreme min $list] 1]
            }
        }
        dict set result $name $values
    }

    dict set result profile [profiles $times $bits $level $gate_a $gate_b {*}$windows_vt \
        $sweep_v $sweep_i $supply $codes]

    set starved [measure::column $data starved]
    set clock [measure::column $data clock]
    set reset {}
    foreach edge [measure::crossings $times $clock $level rise] {
        lappend reset [expr {abs([measure::value_at $times $starved $edge])}]
    }
    set peak {}
    foreach edge [measure::crossings $times $clock $level fall] {
        lappend peak [measure::value_at $times $starved $edge]
    }
    if {[llength $reset] == 0 || [llength $peak] == 0} {
        error "duty: the input never crossed half the supply in $folder"
    }
    dict set result reset [lindex [measure::extreme max $reset] 1]
    dict set result peak [lindex [measure::extreme min $peak] 1]
    return $result
}
