source [file join [file dirname [info script]] measure.tcl]

namespace eval h2 {}

proc h2::check_numbers {args} {
    foreach value $args {
        if {![measure::is_number $value]} {
            error "h2: $value is no number"
        }
    }
}

# LATEST EDGE

# The last of the sorted times that lies before t, or {} where none does.
proc h2::latest_before {times t} {
    set found {}
    foreach time $times {
        if {$time >= $t} break
        set found $time
    }
    return $found
}

# PULSE-END SKEW

# Skew of each phase-0 pulse end against the phase-180 end before it:
# t(gate_0 falls) - t(gate_180 falls) - period / 2. Returns a list of
# {time skew} pairs, one for each fall of gate_0, at its time. Falls of gate_0
# before the first fall of gate_180 are left out. A phase-180 end that lies
# more than a quarter period from where it belongs means a missing or extra
# edge, and fails, as does a gap of more than 1.5 periods between phase-0 ends.
proc h2::pulse_end_skews {times gate_0 gate_180 level period} {
    check_numbers $level $period
    if {$period <= 0} {
        error "h2: the period must be positive, not $period"
    }
    set ends_0 [measure::crossings $times $gate_0 $level fall]
    set ends_180 [measure::crossings $times $gate_180 $level fall]
    if {[llength $ends_0] == 0 || [llength $ends_180] == 0} {
        error "h2: no pulse ends ([llength $ends_0] of phase 0, [llength $ends_180] of phase 180)"
    }

    set pairs {}
    set previous {}
    foreach end $ends_0 {
        if {$previous ne {} && $end - $previous > 1.5 * $period} {
            error "h2: no phase-0 pulse end between [format %.4g $previous] and [format %.4g $end] s"
        }
        set previous $end
        set other [latest_before $ends_180 $end]
        if {$other eq {}} continue
        set skew [expr {$end - $other - $period / 2.0}]
        if {abs($skew) > $period / 4.0} {
            error "h2: the phase-180 end before [format %.4g $end] s is [format %.4g $skew] s from its place"
        }
        lappend pairs [list $end $skew]
    }
    if {[llength $pairs] == 0} {
        error "h2: no phase-0 pulse end follows a phase-180 end"
    }
    return $pairs
}

# Mean skew of the pairs whose time lies in [t0, t1). The span must hold one
# pair for each whole period in it, or an edge is missing.
proc h2::window_mean {pairs t0 t1 period} {
    check_numbers $t0 $t1 $period
    if {$t1 <= $t0} {
        error "h2: empty window $t0 to $t1"
    }
    set skews {}
    foreach pair $pairs {
        lassign $pair time skew
        if {$time >= $t0 && $time < $t1} {
            lappend skews $skew
        }
    }
    set expected [expr {int(floor(($t1 - $t0) / $period + 1e-9))}]
    if {[llength $skews] < $expected} {
        error "h2: [llength $skews] pulse ends from $t0 to $t1 s, where $expected belong"
    }
    return [measure::mean $skews]
}

# Mean skew over the first and the last span of the window [t0, t1], the
# change between them (last less first) and its size.
proc h2::skew_drift {pairs t0 t1 span period} {
    check_numbers $span
    if {$span <= 0 || 2.0 * $span > $t1 - $t0} {
        error "h2: spans of $span s do not fit twice in $t0 to $t1 s"
    }
    set first [window_mean $pairs $t0 [expr {$t0 + $span}] $period]
    set last [window_mean $pairs [expr {$t1 - $span}] $t1 $period]
    set change [expr {$last - $first}]
    return [list $first $last $change [expr {abs($change)}]]
}

# REJECTION

# Conversion from the wanted tone over conversion from the unwanted, in dB.
proc h2::rejection_db {wanted_db unwanted_db} {
    check_numbers $wanted_db $unwanted_db
    return [expr {$wanted_db - $unwanted_db}]
}

# SETTLING

# One row for each phase-0 pulse from start-up: the period it ends in (from 1),
# the time of its end, its ON time from the rise of gate_a before it, and its
# pulse-end skew. An ON time of half a period or more means a missing edge.
proc h2::periods {times gate_a gate_b gate_180 level period} {
    lassign [measure::intervals $times $gate_a rise $gate_b fall $level] ons rises falls starts
    if {[llength $ons] == 0} {
        error "h2: no ON time found (gate A rises $rises times, gate B falls $falls times)"
    }
    set on_at [dict create]
    foreach on $ons start $starts {
        if {$on >= $period / 2.0} {
            error "h2: ON time of [format %.4g $on] s from [format %.4g $start] s, half a period or more"
        }
        dict set on_at [expr {$start + $on}] $on
    }

    set rows {}
    foreach pair [pulse_end_skews $times $gate_b $gate_180 $level $period] {
        lassign $pair end skew
        if {![dict exists $on_at $end]} continue
        set index [expr {int(floor($end / $period)) + 1}]
        lappend rows [list $index $end [dict get $on_at $end] $skew]
    }
    if {[llength $rows] == 0} {
        error "h2: no pulse has both an ON time and a skew"
    }
    return $rows
}

# Mean of a waveform over each whole period from time 0, with the midpoint of
# each period. Returns a list of {time mean} pairs.
proc h2::period_means {times values period} {
    check_numbers $period
    if {$period <= 0} {
        error "h2: the period must be positive, not $period"
    }
    set count [expr {int(floor(([lindex $times end] - [lindex $times 0]) / $period + 1e-9))}]
    if {$count < 1} {
        error "h2: the samples hold no whole period"
    }
    set start [lindex $times 0]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set t0 [expr {$start + $i * $period}]
        set t1 [expr {$t0 + $period}]
        lappend result [list [expr {0.5 * ($t0 + $t1)}] [average $times $values $t0 $t1]]
    }
    return $result
}

# Trapezoidal mean of a sampled waveform over [t0, t1].
proc h2::average {times values t0 t1} {
    set sum 0.0
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne {} && $t > $t0 && $previous_t < $t1} {
            set ta [expr {max($previous_t, $t0)}]
            set tb [expr {min($t, $t1)}]
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set va [expr {$previous_v + $slope * ($ta - $previous_t)}]
            set vb [expr {$previous_v + $slope * ($tb - $previous_t)}]
            set sum [expr {$sum + 0.5 * ($tb - $ta) * ($va + $vb)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Time constant of an exponential settling, from a list of {time value} pairs.
# The final value is the mean of the last quarter. The fit is a least-squares
# line through the log of the distance from it, from the largest distance down
# to a tenth of it.
proc h2::time_constant {pairs} {
    set count [llength $pairs]
    if {$count < 8} {
        error "h2: $count points are too few to fit a settling"
    }
    set tail [lmap pair [lrange $pairs [expr {$count - $count / 4}] end] {lindex $pair 1}]
    set final [measure::mean $tail]

    set distances [lmap pair $pairs {expr {abs([lindex $pair 1] - $final)}}]
    lassign [measure::extreme max $distances] top largest
    if {$largest <= 1e-9 * abs($final)} {
        error "h2: the values never move"
    }
    set xs {}
    set ys {}
    foreach pair [lrange $pairs $top end] distance [lrange $distances $top end] {
        if {$distance < 0.1 * $largest} break
        lappend xs [lindex $pair 0]
        lappend ys [expr {log($distance)}]
    }
    if {[llength $xs] < 3} {
        error "h2: the settling falls below a tenth within [llength $xs] points"
    }

    set mean_x [measure::mean $xs]
    set mean_y [measure::mean $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        error "h2: the values move away from their final value"
    }
    return [expr {-1.0 / $slope}]
}

# The time after which every value of the {time value} pairs stays within
# tolerance of final, or the first time where all do.
proc h2::settled_after {pairs final tolerance} {
    check_numbers $final $tolerance
    if {[llength $pairs] == 0} {
        error "h2: no values to judge"
    }
    set settled [lindex $pairs 0 0]
    foreach pair $pairs {
        lassign $pair time value
        if {abs($value - $final) > $tolerance} {
            set settled $time
        }
    }
    return $settled
}

package provide h2 1.0
