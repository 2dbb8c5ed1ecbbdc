source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable scalars {vdd vcm r_source r_term c_block c_hold follower_pole wave_step}
    variable lists {gate_axis pin_axis hold_axis follower_in follower_out conductance}
}

# PARAMETER TABLE

# Writes a table for model/ssmix.sv. table is a dict of the scalars, the lists
# and waves, a dict of {range code} to {start hold_side rf_side}. The first
# line is the comment given.
proc model::write_table {path comment table} {
    variable scalars
    variable lists
    set channel [open $path w]
    puts $channel "# $comment"
    foreach name $scalars {
        if {![dict exists $table $name]} {
            close $channel
            error "model: the table gives no $name"
        }
        puts $channel "$name [dict get $table $name]"
    }
    foreach name $lists {
        if {![dict exists $table $name]} {
            close $channel
            error "model: the table gives no $name"
        }
        set values [dict get $table $name]
        puts $channel "$name [llength $values]"
        for {set first 0} {$first < [llength $values]} {incr first 12} {
            puts $channel "  [join [lrange $values $first [expr {$first + 11}]]]"
        }
    }
    dict for {key wave} [dict get $table waves] {
        lassign $key band code
        lassign $wave start hold rf
        puts $channel "wave $band $code $start [llength $hold]"
        foreach values [list $hold $rf] {
            for {set first 0} {$first < [llength $values]} {incr first 12} {
                puts $channel "  [join [lrange $values $first [expr {$first + 11}]]]"
            }
        }
    }
    close $channel
}

# RUNS

# Compiles the model and its run harness into folder/ssmix_run.vvp unless a
# build newer than both sources is there already.
proc model::build {folder} {
    variable root
    set sources [list [file join $root model ssmix.sv] [file join $root model ssmix_run.sv]]
    set image [file join $folder ssmix_run.vvp]
    set newest 0
    foreach source $sources {
        if {![file exists $source]} {
            error "model: no model source at $source"
        }
        set newest [expr {max($newest, [file mtime $source])}]
    }
    if {[file exists $image] && [file mtime $image] > $newest} {
        return $image
    }
    file mkdir $folder
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        file delete $image
        error "model: iverilog failed: $message"
    }
    if {![file exists $image]} {
        error "model: iverilog left no $image"
    }
    return $image
}

# The vvp command line of one run. settings is a dict of f_lo f_rf pav_dbm
# code range t_save t_stop t_out.
proc model::command {folder name table settings} {
    set image [build $folder]
    set arguments [list vvp -n $image +ssmix_table=$table +out=[file join $folder $name.dat]]
    foreach key {f_lo f_rf pav_dbm code range t_save t_stop t_out} {
        if {![dict exists $settings $key] || ![measure::is_number [dict get $settings $key]]} {
            error "model: the run settings give no number for $key"
        }
        lappend arguments +$key=[dict get $settings $key]
    }
    return $arguments
}

# Fails where a run's log reports an error.
proc model::check_log {path} {
    if {![file readable $path]} {
        error "model: no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*(error|fatal|aborted|too small).*$} $text line]} {
        error "model: $path reports '[string trim $line]'"
    }
}

# Runs the model once and returns its table of time, rf, if and hold.
proc model::run {folder name table settings} {
    set arguments [command $folder $name $table $settings]
    set log [file join $folder $name.log]
    file delete [file join $folder $name.dat]
    if {[catch {exec {*}$arguments > $log 2>@1}]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        error "model: vvp failed for $name: [string trim $text]"
    }
    check_log $log
    return [read_run [file join $folder $name.dat]]
}

proc model::read_run {path} {
    set data [measure::read_columns $path]
    if {[dict keys $data] ne {time rf if hold}} {
        error "model: $path has columns [dict keys $data], not time rf if hold"
    }
    return $data
}

# Gain in dB from the RF pins to output (if or hold) at f_if over one IF
# period from the first row.
proc model::gain_of {data f_rf f_if {output if}} {
    if {$output ni {if hold}} {
        error "model: output must be if or hold, not $output"
    }
    set times [measure::column $data time]
    set t0 [lindex $times 0]
    set t1 [expr {$t0 + 1.0 / $f_if}]
    if {[lindex $times end] < $t1 - 1e-3 / $f_if} {
        error "model: the run ends at [lindex $times end], before one IF period from $t0"
    }
    set t1 [expr {min($t1, [lindex $times end])}]
    measure::gain_db $times [measure::column $data rf] [measure::column $data $output] $f_rf $f_if $t0 $t1
}

proc model::gain {folder name table settings f_if {output if}} {
    gain_of [run $folder $name $table $settings] [dict get $settings f_rf] $f_if $output
}

# Runs jobs, a list of name and command line pairs, at most limit at once,
# each command's output going to its own log in folder. Returns once all have
# ended, and fails naming each job that failed.
proc model::pool {folder jobs limit} {
    variable pool_state
    variable pool_output
    if {![string is integer -strict $limit] || $limit < 1} {
        error "model: the job limit must be a whole number from 1, not $limit"
    }
    file mkdir $folder
    set pool_state [dict create queue $jobs running 0 failed {}]
    array unset pool_output
    while {1} {
        while {[dict get $pool_state running] < $limit && [llength [dict get $pool_state queue]] > 0} {
            set queue [dict get $pool_state queue]
            lassign [lrange $queue 0 1] name command
            dict set pool_state queue [lrange $queue 2 end]
            if {[catch {open |[list {*}$command 2>@1] r} channel]} {
                write_log [file join $folder $name.log] $channel
                dict lappend pool_state failed $name
                continue
            }
            dict incr pool_state running
            set pool_output($channel) {}
            fconfigure $channel -blocking 0
            fileevent $channel readable [list model::pool_end $channel $name [file join $folder $name.log]]
        }
        if {[dict get $pool_state running] == 0} break
        vwait model::pool_state
    }
    set failed [dict get $pool_state failed]
    if {[llength $failed] > 0} {
        error "model: failed: [join $failed {, }] (logs in $folder)"
    }
}

proc model::pool_end {channel name log} {
    variable pool_state
    variable pool_output
    append pool_output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set text $pool_output($channel)
    if {$failed} {
        append text "\n$message"
        dict lappend pool_state failed $name
    }
    write_log $log $text
    unset pool_output($channel)
    dict incr pool_state running -1
}

proc model::write_log {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# BLOCK RUN READERS

# The number that a run's log printed as 'name = value'.
proc model::figure {path name} {
    measure::logged $path $name
}

# Rows of the stack sweep as ngspice appends them, a header before each
# sweep: the scale and five columns, of which the five are returned.
proc model::stack_rows {path} {
    if {![file readable $path]} {
        error "model: no stack sweep at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [lindex $line 0] eq "v-sweep"} continue
        if {[llength $line] != 6} {
            error "model: $path line $number has [llength $line] fields, not 6"
        }
        foreach value $line {
            if {![measure::is_number $value]} {
                error "model: $path line $number holds $value"
            }
        }
        lappend rows [lrange $line 1 end]
    }
    if {[llength $rows] == 0} {
        error "model: $path holds no rows"
    }
    return $rows
}

# Conductance grid of one stack path from DC rows of gate_rf, gate_hold, pin,
# hold and the current from pin to hold, times units in parallel. Returns the
# conductances in the table's order (gate_rf outermost, hold innermost).
proc model::grid {rows gate_axis pin_axis hold_axis units} {
    set found [dict create]
    foreach row $rows {
        if {[llength $row] != 5} {
            error "model: a stack row of [llength $row] fields, not 5"
        }
        foreach value $row {
            if {![measure::is_number $value]} {
                error "model: a stack row holds $value"
            }
        }
        lassign $row gate_rf gate_hold pin hold current
        dict set found [format %.4f,%.4f,%.4f,%.4f $gate_rf $gate_hold $pin $hold] [list $pin $hold $current]
    }
    set result {}
    foreach gate_rf $gate_axis {
        foreach gate_hold $gate_axis {
            foreach pin $pin_axis {
                foreach hold $hold_axis {
                    set key [format %.4f,%.4f,%.4f,%.4f $gate_rf $gate_hold $pin $hold]
                    if {![dict exists $found $key]} {
                        error "model: no stack current at gates $gate_rf and $gate_hold, pin $pin, hold $hold"
                    }
                    lassign [dict get $found $key] v_pin v_hold current
                    if {abs($v_pin - $v_hold) < 1e-6} {
                        error "model: pin and hold at one voltage ($v_pin), which gives no conductance"
                    }
                    lappend result [expr {max(0.0, $units * $current / ($v_pin - $v_hold))}]
                }
            }
        }
    }
    return $result
}

# Static transfer of a follower from a DC sweep of its input: the output at
# each axis point, linear between the sweep's points. The sweep must rise and
# cover the axis.
proc model::transfer {input output axis} {
    if {[llength $input] != [llength $output] || [llength $input] < 2} {
        error "model: the follower sweep needs two or more rows of input and output"
    }
    foreach value [concat $input $output $axis] {
        if {![measure::is_number $value]} {
            error "model: the follower sweep holds $value"
        }
    }
    for {set k 1} {$k < [llength $input]} {incr k} {
        if {[lindex $input $k] <= [lindex $input $k-1]} {
            error "model: the follower sweep's input does not rise at row $k"
        }
    }
    set result {}
    foreach point $axis {
        if {$point < [lindex $input 0] || $point > [lindex $input end]} {
            error "model: the follower sweep does not reach $point"
        }
        lappend result [measure::value_at $input $output $point]
    }
    return $result
}

# The gate waves of each code from a run that counts the code up: for each code
# the last LO period that it holds from start to end, sampled every step from
# the period's edge (at offset after k period) over the part where both gates
# lie above low and that holds the pulse at level. Returns a dict of code to
# start, hold-side samples and RF-side samples.
proc model::waves {times gate_hold gate_rf bits level period offset step low codes} {
    set count [expr {int(floor(([lindex $times end] - [lindex $times 0]) / $period))}]
    set last [dict create]
    for {set k 0} {$k < $count + 1} {incr k} {
        set t0 [expr {$k * $period + $offset}]
        set t1 [expr {$t0 + $period}]
        if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} continue
        set code [measure::code_at $times $bits $t0 $level]
        if {$code == [measure::code_at $times $bits $t1 $level]} {
            dict set last $code $t0
        }
    }
    set result [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $last $code]} {
            error "model: no whole LO period of code $code"
        }
        set t0 [dict get $last $code]
        set points [expr {int(floor($period / $step))}]
        set first -1
        set end -1
        set pulse 0
        for {set j 0} {$j < $points} {incr j} {
            set t [expr {$t0 + $j * $step}]
            set both [expr {min([measure::value_at $times $gate_hold $t], [measure::value_at $times $gate_rf $t])}]
            if {$both > $low} {
                if {$first < 0} {
                    set first $j
                }
                if {$both > $level} {
                    set pulse 1
                }
                set end $j
            } elseif {$first >= 0} {
                if {$pulse} break
                set first -1
            }
        }
        if {!$pulse} {
            error "model: code $code never opens the stack above $level"
        }

        # one sample either side where the stack is off, so the wave starts and ends closed
        set first [expr {max(0, $first - 1)}]
        set end [expr {min($points - 1, $end + 1)}]
        set hold {}
        set rf {}
        for {set j $first} {$j <= $end} {incr j} {
            set t [expr {$t0 + $j * $step}]
            lappend hold [format %.4f [measure::value_at $times $gate_hold $t]]
            lappend rf [format %.4f [measure::value_at $times $gate_rf $t]]
        }
        set start [expr {$first * $step}]
        dict set result $code [list [format %.6e $start] $hold $rf]
    }
    return $result
}

# Trim sources for a run that holds each code of order for its duration in
# turn, each bit moving over edge. Returns the four PWL source lines.
proc model::code_sources {order durations edge high} {
    if {[llength $order] != [llength $durations] || [llength $order] == 0} {
        error "model: each code needs one duration"
    }
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {([lindex $order 0] >> $bit) & 1}]
        set points [list 0 [expr {$level * $high}]]
        set t 0.0
        foreach code $order duration $durations {
            if {![string is integer -strict $code] || $code < 0 || $code > 15 || $duration <= $edge} {
                error "model: code $code for $duration s is no step of a code schedule"
            }
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                lappend points [format %.6e $t] [expr {$level * $high}] \
                    [format %.6e [expr {$t + $edge}]] [expr {$next * $high}]
                set level $next
            }
            set t [expr {$t + $duration}]
        }
        lappend points [format %.6e $t] [expr {$level * $high}]
        lappend lines "vtrim$bit trim$bit 0 pwl([join $points])"
    }
    return $lines
}

# The codes in the order a model duty run holds them: the best code first,
# while the bias settles from start-up, then the second code, then the rest.
proc model::code_order {best second} {
    if {$best == $second} {
        error "model: the best and second code are both $best"
    }
    set order [list $best $second]
    for {set code 0} {$code < 16} {incr code} {
        if {$code ni $order} {
            lappend order $code
        }
    }
    return $order
}

# The last keep ON times of each code, leaving out an interval in which the
# code changes. Returns a dict of code to ON times in time order.
proc model::on_by_code {times bits level starts lengths keep} {
    set kept_starts {}
    set kept_lengths {}
    foreach start $starts length $lengths {
        if {[measure::code_at $times $bits $start $level]
                == [measure::code_at $times $bits [expr {$start + $length}] $level]} {
            lappend kept_starts $start
            lappend kept_lengths $length
        }
    }
    measure::by_code $times $bits $level $kept_starts $kept_lengths $keep
}

# What remains of an exponential settling with time constant tau at the late
# reading, from two readings span apart.
proc model::remainder {late early span tau} {
    if {$span <= 0.0 || $tau <= 0.0} {
        error "model: the span and the time constant must be above zero"
    }
    expr {($early - $late) / (exp($span / $tau) - 1.0)}
}

# Reads a table that model::write_table wrote, with the checks of the model's
# own reader. Returns the same dict.
proc model::read_table {path} {
    variable scalars
    variable lists
    if {![file readable $path]} {
        error "model: no readable table at $path"
    }
    set channel [open $path r]
    set words {}
    foreach line [split [read $channel] \n] {
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 [expr {$hash - 1}]]
        }
        lappend words {*}$line
    }
    close $channel

    set table [dict create waves [dict create]]
    set position 0
    set take [list apply {{words position what} {
        if {$position >= [llength $words]} {
            error "model: the table ends where $what needs a number"
        }
        set word [lindex $words $position]
        if {![measure::is_number $word]} {
            error "model: $word is not a number for $what"
        }
        return $word
    }}]
    while {$position < [llength $words]} {
        set name [lindex $words $position]
        incr position
        if {$name in $scalars || $name in $lists} {
            if {[dict exists $table $name]} {
                error "model: the table repeats $name"
            }
        }
        if {$name in $scalars} {
            dict set table $name [{*}$take $words $position $name]
            incr position
        } elseif {$name in $lists} {
            set count [{*}$take $words $position $name]
            incr position
            dict set table $name [lrange $words $position [expr {$position + $count - 1}]]
            for {set k 0} {$k < $count} {incr k} {
                {*}$take $words $position $name
                incr position
            }
        } elseif {$name eq "wave"} {
            set header {}
            foreach what {range code start count} {
                lappend header [{*}$take $words $position "wave $what"]
                incr position
            }
            lassign $header band code start count
            if {[dict exists $table waves [list $band $code]]} {
                error "model: the table repeats the wave of range $band code $code"
            }
            set values {}
            for {set k 0} {$k < 2 * $count} {incr k} {
                lappend values [{*}$take $words $position wave]
                incr position
            }
            dict set table waves [list $band $code] [list $start [lrange $values 0 $count-1] [lrange $values $count end]]
        } else {
            error "model: the table names an unknown entry $name"
        }
    }
    foreach name [concat $scalars $lists] {
        if {![dict exists $table $name]} {
            error "model: the table gives no $name"
        }
    }
    set size [expr {[llength [dict get $table gate_axis]] ** 2 * [llength [dict get $table pin_axis]]
        * [llength [dict get $table hold_axis]]}]
    foreach g [dict get $table conductance] {
        if {$g < 0.0} {
            error "model: the table gives a negative conductance $g"
        }
    }
    if {[llength [dict get $table conductance]] != $size} {
        error "model: the table gives [llength [dict get $table conductance]] conductances for a grid of $size"
    }
    for {set band 0} {$band < 2} {incr band} {
        for {set code 0} {$code < 16} {incr code} {
            if {![dict exists $table waves [list $band $code]]} {
                error "model: the table has no wave of range $band code $code"
            }
        }
    }
    return $table
}

# Multilinear value of the table's conductance grid.
proc model::conductance {table gate_rf gate_hold pin hold} {
    set bases {}
    set fractions {}
    foreach axis_name {gate_axis gate_axis pin_axis hold_axis} x [list $gate_rf $gate_hold $pin $hold] {
        set axis [dict get $table $axis_name]
        set count [llength $axis]
        set x [expr {min(max($x, [lindex $axis 0]), [lindex $axis end])}]
        set i [expr {max(0, min($count - 2, [lsearch -sorted -real -bisect $axis $x]))}]
        lappend bases $i
        lappend fractions [expr {($x - [lindex $axis $i]) / double([lindex $axis $i+1] - [lindex $axis $i])}]
    }
    set sizes [lmap name {gate_axis gate_axis pin_axis hold_axis} {llength [dict get $table $name]}]
    set grid [dict get $table conductance]
    set sum 0.0
    for {set corner 0} {$corner < 16} {incr corner} {
        set weight 1.0
        set index 0
        foreach k {0 1 2 3} base $bases fraction $fractions size $sizes {
            set bit [expr {($corner >> $k) & 1}]
            set weight [expr {$weight * ($bit ? $fraction : 1.0 - $fraction)}]
            set index [expr {$index * $size + $base + $bit}]
        }
        if {$weight != 0.0} {
            set sum [expr {$sum + $weight * [lindex $grid $index]}]
        }
    }
    return $sum
}

# Small-signal gain in dB from the differential Thevenin voltage of the RF pins
# to the differential IF, worked out from a table without the model: each
# pulse charges the hold node through the pin's Thevenin resistance and the
# stack at vcm, the node holds until the next pulse of the other phase, and
# the follower passes the node's IF component through its slope at vcm and
# its pole.
proc model::predict {table band code f_lo f_rf f_if} {
    set wave [dict get $table waves [list $band $code]]
    lassign $wave start hold_side rf_side
    set step [dict get $table wave_step]
    set c_hold [dict get $table c_hold]
    set vcm [dict get $table vcm]
    set r_thevenin [expr {[dict get $table r_source] * [dict get $table r_term]
        / double([dict get $table r_source] + [dict get $table r_term])}]
    set half [expr {0.5 / $f_lo}]
    set w_rf [expr {2.0 * acos(-1.0) * $f_rf}]
    set w_if [expr {2.0 * acos(-1.0) * $f_if}]

    # One half period from the LO edge: the node from 1 with no input (decay)
    # and from 0 with the RF phasor at 1 on the edge (drive), and both weighted
    # by the IF phasor
    set decay 1.0
    set drive {0.0 0.0}
    set area_decay {0.0 0.0}
    set area_drive {0.0 0.0}
    set t $start
    for {set i 0} {$i < [llength $hold_side] - 1} {incr i} {
        set a [expr {0.5 * ([lindex $hold_side $i] + [lindex $hold_side $i+1])}]
        set b [expr {0.5 * ([lindex $rf_side $i] + [lindex $rf_side $i+1])}]
        set g [conductance $table $b $a $vcm $vcm]
        set g [expr {$g / (1.0 + $g * $r_thevenin)}]
        set e [expr {exp(-$g * $step / $c_hold)}]
        set middle [expr {$t + 0.5 * $step}]
        set phase [expr {$w_rf * $middle}]
        set decay [expr {$decay * $e}]
        lassign $drive re im
        set drive [list [expr {$re * $e + cos($phase) * (1.0 - $e)}] [expr {$im * $e + sin($phase) * (1.0 - $e)}]]
        set weight [list [expr {cos($w_if * $middle) * $step}] [expr {-sin($w_if * $middle) * $step}]]
        set area_decay [complex_add $area_decay [complex_times $weight [list $decay 0.0]]]
        set area_drive [complex_add $area_drive [complex_times $weight $drive]]
        set t [expr {$t + $step}]
    }

    # Steady state: each pulse sees the RF phasor turned by s against the one
    # before, since the crossed phase undoes the RF's sign, so the node before a
    # pulse is v0 = drive / (s - decay) and after it v1 = decay v0 + drive.
    set s [list [expr {cos($w_if * $half)}] [expr {sin($w_if * $half)}]]
    set v0 [complex_divide $drive [complex_add $s [list [expr {-$decay}] 0.0]]]
    set v1 [complex_add [complex_times [list $decay 0.0] $v0] $drive]

    # IF component over the half period from the wave's start: the wave, then
    # v1 until the next phase's wave starts
    if {$t > $start + $half} {
        error "model: the wave of range $band code $code is longer than half the LO period"
    }
    set sum [complex_add [complex_times $v0 $area_decay] $area_drive]
    set sum [complex_add $sum [complex_times $v1 [segment $w_if $t [expr {$start + $half}]]]]
    lassign $sum re im

    set follower_in [dict get $table follower_in]
    set follower_out [dict get $table follower_out]
    set i [expr {max(0, min([llength $follower_in] - 2, [lsearch -sorted -real -bisect $follower_in $vcm]))}]
    set slope [expr {([lindex $follower_out $i+1] - [lindex $follower_out $i])
        / double([lindex $follower_in $i+1] - [lindex $follower_in $i])}]
    set pole [expr {1.0 / sqrt(1.0 + ($f_if / [dict get $table follower_pole]) ** 2)}]
    return [expr {20.0 * log10(hypot($re, $im) / $half * $slope * $pole)}]
}

# Integral of exp(-j w t) from t0 to t1
proc model::segment {w t0 t1} {
    if {$t1 <= $t0} {
        return {0.0 0.0}
    }
    list [expr {(sin($w * $t1) - sin($w * $t0)) / $w}] [expr {(cos($w * $t1) - cos($w * $t0)) / $w}]
}

proc model::complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc model::complex_times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

package provide model 1.0
