namespace eval measure {
    namespace export read_columns column after correlate gain_db crossings value_at \
        on_times gaps level_at mean extreme compression_point trim_search
}

# TABLE INPUT

# True for a finite decimal number. Tcl's own test takes nan and inf as well.
proc measure::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# The whole text of a file, failing with what where it can't be read.
proc measure::read_text {path what} {
    if {![file readable $path]} {
        error "measure: no readable $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Reads a whitespace table with a header line of names, as ngspice writes with
# wr_singlescale and wr_vecnames. Returns a dict of column name to list.
proc measure::read_columns {path} {
    set text [read_text $path table]

    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two data rows"
    }

    set names [lindex $lines 0]
    foreach name $names {
        if {[is_number $name]} {
            error "measure: $path has no header line"
        }
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "measure: $path line $row has [llength $line] fields, not $width"
        }
        set index 0
        foreach value $line {
            if {![is_number $value]} {
                error "measure: $path line $row has a field that is no number: $value"
            }
            lset columns $index end+1 $value
            incr index
        }
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Returns one column of a table, failing where it is missing.
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (has [dict keys $table])"
    }
    return [dict get $table $name]
}

# The rows of a table from time t0 on.
proc measure::after {table t0} {
    set times [column $table time]
    set first [llength $times]
    set index 0
    foreach t $times {
        if {$t >= $t0} {
            set first $index
            break
        }
        incr index
    }
    if {$first >= [llength $times] - 1} {
        error "measure: fewer than two rows after $t0"
    }
    set result [dict create]
    dict for {name values} $table {
        dict set result $name [lrange $values $first end]
    }
    return $result
}

# CORRELATION

# Amplitude and phase of the component at freq in values over [t0, t1], by
# trapezoidal projection onto cos and sin. The samples may be unevenly spaced.
# The phase is that of A cos(2 pi f t + phase).
proc measure::correlate {times values freq t0 t1} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    if {$t1 <= $t0 || $freq <= 0} {
        error "measure: bad window $t0 to $t1 or frequency $freq"
    }
    if {[lindex $times 0] > $t0 || [lindex $times end] < $t1} {
        error "measure: window $t0 to $t1 lies outside the samples"
    }

    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $freq}]
    set sum_cos 0.0
    set sum_sin 0.0
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne {} && $t > $t0 && $previous_t < $t1} {
            set ta [expr {max($previous_t, $t0)}]
            set tb [expr {min($t, $t1)}]
            if {$tb > $ta} {
                set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
                set va [expr {$previous_v + $slope * ($ta - $previous_t)}]
                set vb [expr {$previous_v + $slope * ($tb - $previous_t)}]
                set half [expr {0.5 * ($tb - $ta)}]
                set sum_cos [expr {$sum_cos + $half * ($va * cos($omega * $ta) + $vb * cos($omega * $tb))}]
                set sum_sin [expr {$sum_sin + $half * ($va * sin($omega * $ta) + $vb * sin($omega * $tb))}]
            }
        }
        set previous_t $t
        set previous_v $v
    }

    set span [expr {$t1 - $t0}]
    set in_phase [expr {2.0 * $sum_cos / $span}]
    set quadrature [expr {2.0 * $sum_sin / $span}]
    return [list [expr {hypot($in_phase, $quadrature)}] [expr {atan2(-$quadrature, $in_phase)}]]
}

# Gain in dB from the input tone to the output tone, both correlated over the
# same window, which must hold a whole number of periods of the output tone.
proc measure::gain_db {times input output f_in f_out t0 t1} {
    set periods [expr {($t1 - $t0) * $f_out}]
    if {abs($periods - round($periods)) > 1e-3 || round($periods) < 1} {
        error "measure: window of $periods periods of $f_out Hz is not whole"
    }
    lassign [correlate $times $input $f_in $t0 $t1] a_in
    lassign [correlate $times $output $f_out $t0 $t1] a_out
    if {$a_in <= 0.0 || $a_out <= 0.0} {
        error "measure: a tone of zero amplitude ($a_in in, $a_out out)"
    }
    return [expr {20.0 * log10($a_out / $a_in)}]
}

# EDGES

# Times at which values cross level in the direction edge (rise or fall),
# linearly interpolated between samples.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    set found {}
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne {}} {
            set up [expr {$previous_v < $level && $v >= $level}]
            set down [expr {$previous_v > $level && $v <= $level}]
            if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
                lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Half the first sample of a table's supply column: the level at which the
# benches time the LO path's edges.
proc measure::half_supply {table} {
    set supply [lindex [column $table supply] 0]
    if {![is_number $supply]} {
        error "measure: supply is no number: $supply"
    }
    return [expr {$supply / 2.0}]
}

# Times at which a table's column crosses half the supply in the direction
# edge, on the table's time column.
proc measure::edges {table name edge} {
    crossings [column $table time] [column $table $name] [half_supply $table] $edge
}

# For each time of starts, the time to the first of events after it, in the
# order of starts; a start with no later event gives nothing. Both lists must
# be sorted, and at least one delay must be found.
proc measure::delays_to_next {starts events} {
    foreach list [list $starts $events] {
        foreach value $list {
            if {![is_number $value]} {
                error "measure: a time is no number: $value"
            }
        }
        if {$list ne [lsort -real $list]} {
            error "measure: times out of order: $list"
        }
    }
    set delays {}
    set k 0
    foreach start $starts {
        while {$k < [llength $events] && [lindex $events $k] <= $start} {
            incr k
        }
        if {$k == [llength $events]} break
        lappend delays [expr {[lindex $events $k] - $start}]
    }
    if {[llength $delays] == 0} {
        error "measure: no event after any start"
    }
    return $delays
}

# Value of a sampled waveform at time t, linearly interpolated.
proc measure::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t lies outside the samples"
    }
    set index [lsearch -sorted -real -bisect $times $t]
    set time [lindex $times $index]
    if {$time == $t || $index == [llength $times] - 1} {
        return [lindex $values $index]
    }
    set next [lindex $times [expr {$index + 1}]]
    set v [lindex $values $index]
    set next_v [lindex $values [expr {$index + 1}]]
    return [expr {$v + ($next_v - $v) * ($t - $time) / ($next - $time)}]
}

# Time from each edge_a crossing of gate A to the first edge_b crossing of
# gate B after it, both at level. An edge of B must come before the next edge of
# A, so a missing edge fails rather than reading as a period more. Edges of A
# with no later edge of B are dropped, and an interval longer than longest
# (where given) fails. Returns the intervals, the counts of both edges and the
# start of each interval.
proc measure::intervals {times gate_a edge_a gate_b edge_b level {longest {}}} {
    set starts [crossings $times $gate_a $level $edge_a]
    set ends [crossings $times $gate_b $level $edge_b]
    set result {}
    set kept {}
    set index 0
    foreach start $starts next [lrange $starts 1 end] {
        while {$index < [llength $ends] && [lindex $ends $index] <= $start} {
            incr index
        }
        if {$index >= [llength $ends]} break
        set end [lindex $ends $index]
        if {$next ne {} && $end >= $next} {
            error "measure: gate B has no $edge_b between the ${edge_a}s of gate A at $start and $next"
        }
        if {$longest ne {} && $end - $start > $longest} {
            error "measure: interval of [expr {$end - $start}] from $start is longer than $longest"
        }
        lappend result [expr {$end - $start}]
        lappend kept $start
    }
    return [list $result [llength $starts] [llength $ends] $kept]
}

# ON time of a switch stack: from each rise of gate A to the first fall of
# gate B after it, failing where one is longer than longest (half the LO
# period, where given).
proc measure::on_times {times gate_a gate_b level {longest {}}} {
    lassign [intervals $times $gate_a rise $gate_b fall $level $longest] result starts ends
    if {[llength $result] == 0} {
        error "measure: no ON time found (gate A rises $starts times, gate B falls $ends times)"
    }
    return $result
}

# Gap on the other LO edge: from each fall of gate A to the first rise of gate B
# after it.
proc measure::gaps {times gate_a gate_b level} {
    lassign [intervals $times $gate_a fall $gate_b rise $level] result falls rises
    if {[llength $result] == 0} {
        error "measure: no gap found (gate A falls $falls times, gate B rises $rises times)"
    }
    return $result
}

# TRIM CODES

# The code that the bit waveforms (least significant first) hold at time t, each
# bit set where it lies above level.
proc measure::code_at {times bits t level} {
    if {[llength $bits] == 0} {
        error "measure: no bits to read a code from"
    }
    set code 0
    set weight 1
    foreach bit $bits {
        if {[value_at $times $bit $t] > $level} {
            incr code $weight
        }
        set weight [expr {2 * $weight}]
    }
    return $code
}

# The last keep values of each code, with the code read from the bits at each
# value's time. Returns a dict of code to values in time order.
proc measure::by_code {times bits level at values keep} {
    if {[llength $at] != [llength $values]} {
        error "measure: [llength $at] times against [llength $values] values"
    }
    set result [dict create]
    foreach t $at value $values {
        dict lappend result [code_at $times $bits $t $level] $value
    }
    dict for {code list} $result {
        dict set result $code [lrange $list end-[expr {$keep - 1}] end]
    }
    return $result
}

# THRESHOLD

# The swept value at which a rising response first reaches target, linearly
# interpolated, as from a DC sweep of a gate against the drain current.
proc measure::level_at {sweep response target} {
    if {[llength $sweep] != [llength $response] || [llength $sweep] < 2} {
        error "measure: need two or more sweep points with a response each"
    }
    set previous_x {}
    foreach x $sweep y $response {
        if {![is_number $x] || ![is_number $y]} {
            error "measure: sweep point $x gives $y"
        }
        if {$previous_x ne {}} {
            if {$x <= $previous_x} {
                error "measure: sweep must rise ($previous_x then $x)"
            }
            if {$previous_y < $target && $y >= $target} {
                return [expr {$previous_x + ($target - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
            }
        }
        set previous_x $x
        set previous_y $y
    }
    error "measure: the response never reaches $target"
}

# The value printed as 'name = value' on a line of a run's log. A name that is
# missing, printed twice or given no number fails.
proc measure::logged {path name} {
    set text [read_text $path log]
    set found [regexp -all -inline -line "^\\s*[string map {. \.} $name]\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] == 0} {
        error "measure: $path prints no $name"
    }
    if {[llength $found] > 2} {
        error "measure: $path prints $name more than once"
    }
    set value [lindex $found 1]
    if {![is_number $value]} {
        error "measure: $path gives $name as $value, no number"
    }
    return $value
}

# PICKS

# Mean of a list of numbers, failing on an empty list.
proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: no values to average"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# The smallest (which = min) or largest (which = max) of values, as a list of
# index and value. The first of equal values wins.
proc measure::extreme {which values} {
    if {$which ni {min max}} {
        error "measure: pick min or max, not $which"
    }
    if {[llength $values] == 0} {
        error "measure: nothing to pick from"
    }
    set best_index 0
    set best [lindex $values 0]
    set index 0
    foreach value $values {
        if {![is_number $value]} {
            error "measure: $value is no number"
        }
        if {($which eq "min" && $value < $best) || ($which eq "max" && $value > $best)} {
            set best $value
            set best_index $index
        }
        incr index
    }
    return [list $best_index $best]
}

# COMPRESSION

# Input level at which the gain has fallen by drop dB below the gain at the
# lowest level, interpolated linearly in level. Returns the level and 1, or the
# highest level and 0 where the sweep never compressed that far.
proc measure::compression_point {levels gains {drop 1.0}} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "measure: need two or more levels with a gain each"
    }
    set previous_level {}
    foreach level $levels {
        if {$previous_level ne {} && $level <= $previous_level} {
            error "measure: levels must rise ($previous_level then $level)"
        }
        set previous_level $level
    }

    set target [expr {[lindex $gains 0] - $drop}]
    set previous_level {}
    foreach level $levels gain $gains {
        if {$previous_level ne {} && $gain <= $target} {
            set share [expr {($previous_gain - $target) / ($previous_gain - $gain)}]
            return [list [expr {$previous_level + $share * ($level - $previous_level)}] 1]
        }
        set previous_level $level
        set previous_gain $gain
    }
    return [list [lindex $levels end] 0]
}

# Input levels of a compression run against a limit on the 1 dB point, in dBm:
# a small-signal reference 18 dB below the limit, the limit itself, and a level
# above it where the point is expected. The gain drop at the limit decides the
# row, and the level above brackets the point.
proc measure::compression_levels {limit {above 6.0}} {
    if {![is_number $limit] || ![is_number $above] || $above <= 0.0} {
        error "measure: no level schedule for a limit of $limit and $above dB above it"
    }
    return [list [expr {$limit - 18.0}] [expr {double($limit)}] [expr {double($limit + $above)}]]
}

# TRIM SEARCH

# Best code of a gain that rises and then falls over the codes 0 to last, in at
# most budget calls of evaluate (a command prefix taking the code). It climbs
# from code 0 in steps of two until the gain falls, then spends its last call
# on the neighbour of the best code on the side where the gain is higher.
# Returns the best code, its gain and the code and gain pairs in the order run.
proc measure::trim_search {evaluate last budget} {
    if {$budget < 2} {
        error "measure: a trim search needs a budget of two or more"
    }
    set tried [dict create]

    set code 0
    while {[dict size $tried] < $budget - 1 && $code <= $last} {
        set gain [{*}$evaluate $code]
        if {![is_number $gain]} {
            error "measure: code $code gave no gain ($gain)"
        }
        dict set tried $code $gain
        if {$code >= 2 && $gain < [dict get $tried [expr {$code - 2}]]} break
        incr code 2
    }

    lassign [best_of $tried] best best_gain
    set up [side_gain $tried $best 2]
    set down [side_gain $tried $best -2]
    set pick [expr {$up > $down ? $best + 1 : $best - 1}]
    if {$pick < 0 || $pick > $last} {
        set pick [expr {$up > $down ? $best - 1 : $best + 1}]
    }
    if {$pick >= 0 && $pick <= $last && ![dict exists $tried $pick]} {
        set gain [{*}$evaluate $pick]
        if {![is_number $gain]} {
            error "measure: code $pick gave no gain ($gain)"
        }
        dict set tried $pick $gain
        lassign [best_of $tried] best best_gain
    }
    return [list $best $best_gain $tried]
}

# Gain two codes from best on one side: measured, else extrapolated from the
# other side, else very low.
proc measure::side_gain {tried best step} {
    set near [expr {$best + $step}]
    set far [expr {$best - $step}]
    if {[dict exists $tried $near]} {
        return [dict get $tried $near]
    }
    if {[dict exists $tried $far]} {
        return [expr {2.0 * [dict get $tried $best] - [dict get $tried $far]}]
    }
    return -1e300
}

proc measure::best_of {tried} {
    set codes [dict keys $tried]
    lassign [extreme max [dict values $tried]] index gain
    return [list [lindex $codes $index] $gain]
}

package provide measure 1.0
