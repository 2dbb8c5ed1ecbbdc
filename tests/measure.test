package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl chain.tcl]
set cases [file join $here cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Samples of offset + amplitude cos(2 pi f t + phase) on an even grid.
proc tone {freq amplitude phase t0 t1 step {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    set count [expr {int(round(($t1 - $t0) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$t0 + $i * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * cos(2 * $pi * $freq * $t + $phase)}]
    }
    return [list $times $values]
}

# TABLES

test table-good {a table reads into named columns} -body {
    set table [measure::read_columns [file join $cases table_good.dat]]
    list [dict keys $table] [lindex [dict get $table if] 1]
} -result {{time rf if} -2.5000000000e-03}

test table-missing {a missing table fails} -body {
    measure::read_columns [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {*no readable table*}

test table-nan {a field that is no number fails} -body {
    measure::read_columns [file join $cases table_nan.dat]
} -returnCodes error -match glob -result {*no number*}

test table-ragged {a short row fails} -body {
    measure::read_columns [file join $cases table_ragged.dat]
} -returnCodes error -match glob -result {*fields*}

test table-headless {a table with no header fails} -body {
    measure::read_columns [file join $cases table_headless.dat]
} -returnCodes error -match glob -result {*no header*}

test column-missing {a missing column fails} -body {
    measure::column [measure::read_columns [file join $cases table_good.dat]] out
} -returnCodes error -match glob -result {*no column out*}

test after-window {rows from a time on} -body {
    measure::after [dict create time {0 1 2 3} v {5 6 7 8}] 1.5
} -result {time {2 3} v {7 8}}

test after-empty {a time past the rows fails} -body {
    measure::after [dict create time {0 1 2 3} v {5 6 7 8}] 3
} -returnCodes error -match glob -result {*fewer than two*}

# CORRELATION

test correlate-amplitude {amplitude and phase of a known tone over whole periods} -body {
    lassign [tone 10e6 0.3 0.5 0 200e-9 0.5e-9 0.05] times values
    lassign [measure::correlate $times $values 10e6 0 200e-9] amplitude phase
    list [near $amplitude 0.3 1e-4] [near $phase 0.5 1e-3]
} -result {1 1}

test correlate-sign {an inverted tone is half a turn away} -body {
    lassign [tone 10e6 -0.3 0.5 0 100e-9 0.5e-9] times values
    lassign [measure::correlate $times $values 10e6 0 100e-9] amplitude phase
    set pi [expr {acos(-1.0)}]
    list [near $amplitude 0.3 1e-4] [near $phase [expr {0.5 - $pi}] 1e-3]
} -result {1 1}

test correlate-other-tone {a tone at another whole number of periods is rejected} -body {
    lassign [tone 30e6 0.5 0 0 100e-9 0.1e-9] times values
    lassign [measure::correlate $times $values 10e6 0 100e-9] amplitude
    expr {$amplitude < 1e-4}
} -result 1

test correlate-window {a window beyond the samples fails} -body {
    lassign [tone 10e6 0.3 0 0 100e-9 1e-9] times values
    measure::correlate $times $values 10e6 0 150e-9
} -returnCodes error -match glob -result {*outside*}

test gain-known {gain from an RF tone to an IF tone of half its amplitude} -body {
    lassign [tone 2.44e9 0.1 0.2 30e-9 130e-9 4e-12] times rf
    lassign [tone 10e6 0.05 1.0 30e-9 130e-9 4e-12] - if
    near [measure::gain_db $times $rf $if 2.44e9 10e6 30e-9 130e-9] -6.0206 0.01
} -result 1

test gain-swapped {swapping input and output changes the sign} -body {
    lassign [tone 2.44e9 0.1 0.2 30e-9 130e-9 4e-12] times rf
    lassign [tone 10e6 0.05 1.0 30e-9 130e-9 4e-12] - if
    near [measure::gain_db $times $if $rf 10e6 2.44e9 30e-9 130e-9] 6.0206 0.01
} -result 1

test gain-window {a window of part of an IF period fails} -body {
    lassign [tone 10e6 0.1 0 0 200e-9 1e-9] times values
    measure::gain_db $times $values $values 10e6 10e6 0 150e-9
} -returnCodes error -match glob -result {*not whole*}

# EDGES

set ramp_times {0 1 2 3 4 5 6 7 8}
set ramp_values {0 0 1 1 1 0 0 1 1}

test crossings-rise {rising crossings interpolate between samples} -body {
    measure::crossings $ramp_times $ramp_values 0.25 rise
} -result {1.25 6.25}

test crossings-fall {falling crossings are the other edges} -body {
    measure::crossings $ramp_times $ramp_values 0.25 fall
} -result {4.75}

test crossings-edge {an unknown edge fails} -body {
    measure::crossings $ramp_times $ramp_values 0.5 both
} -returnCodes error -match glob -result {*rise or fall*}

test half-supply {the level is half the first supply sample} -body {
    measure::half_supply {time {0 1} supply {1.2 1.08}}
} -result 0.6

test half-supply-missing {a table with no supply column fails} -body {
    measure::half_supply {time {0 1} gate {0 1.2}}
} -returnCodes error -match glob -result {*no column supply*}

test half-supply-garbled {a supply that is no number fails} -body {
    measure::half_supply {time {0 1} supply {x 1.2}}
} -returnCodes error -match glob -result {*no number*}

test edges-known {a gate crosses half of a 1.2 V supply at the interpolated times} -body {
    set table {time {0 1 2 3 4} supply {1.2 1.2 1.2 1.2 1.2} gate {0.0 1.2 1.2 0.0 0.0}}
    list [measure::edges $table gate rise] [measure::edges $table gate fall]
} -result {0.5 2.5}

test edges-level {the level follows the supply, not a fixed 0.6 V} -body {
    measure::edges {time {0 1} supply {1.0 1.0} gate {0.0 2.0}} gate rise
} -result 0.25

test edges-missing {a missing gate column fails} -body {
    measure::edges {time {0 1} supply {1.2 1.2}} gate rise
} -returnCodes error -match glob -result {*no column gate*}

test delays-to-next {each start takes the first event after it} -body {
    measure::delays_to_next {1.0 4.0 9.0} {0.5 1.5 2.5 6.0}
} -result {0.5 2.0}

test delays-to-next-equal {an event at the start itself is not after it} -body {
    measure::delays_to_next {1.0 2.0} {1.0 3.0}
} -result {2.0 1.0}

test delays-to-next-none {no event after any start fails} -body {
    measure::delays_to_next {5.0 6.0} {1.0 2.0}
} -returnCodes error -match glob -result {*no event*}

test delays-to-next-garbled {a time that is no number fails} -body {
    measure::delays_to_next {1.0 x} {2.0}
} -returnCodes error -match glob -result {*no number*}

test delays-to-next-order {unsorted events fail} -body {
    measure::delays_to_next {1.0} {3.0 2.0}
} -returnCodes error -match glob -result {*out of order*}

test value-at {a value between samples interpolates} -body {
    measure::value_at {0 1 2} {0.0 1.0 3.0} 1.5
} -result 2.0

test value-outside {a time outside the samples fails} -body {
    measure::value_at {0 1 2} {0.0 1.0 3.0} 2.5
} -returnCodes error -match glob -result {*outside*}

test value-at-sample {a time on a sample gives that sample, the last one too} -body {
    list [measure::value_at {0 1 2} {0.0 1.0 3.0} 1] [measure::value_at {0 1 2} {0.0 1.0 3.0} 2]
} -result {1.0 3.0}

# Gate A rises at 1.0 and 3.0, gate B falls at 1.2 and 3.2, both with 0.1 edges.
set gate_times {0 0.95 1.05 1.15 1.25 2.0 2.95 3.05 3.15 3.25 4.0}
set gate_a {0 0 1 1 1 0 0 1 1 1 0}
set gate_b {1 1 1 1 0 1 1 1 1 0 1}

test on-times {ON time runs from gate A rising to gate B falling} -body {
    lmap t [measure::on_times $gate_times $gate_a $gate_b 0.5] {format %.3f $t}
} -result {0.200 0.200}

test on-times-swapped {swapped gates read a whole period and fail} -body {
    measure::on_times $gate_times $gate_b $gate_a 0.5
} -returnCodes error -match glob -result {*gate B has no fall*}

test on-times-longest {an ON time over the longest allowed fails} -body {
    measure::on_times $gate_times $gate_a $gate_b 0.5 0.15
} -returnCodes error -match glob -result {*longer than 0.15}

test on-times-within {ON times within the longest allowed pass} -body {
    lmap t [measure::on_times $gate_times $gate_a $gate_b 0.5 1.0] {format %.3f $t}
} -result {0.200 0.200}

# Three periods of 2.0 with the second fall of gate B missing.
set missing_times {0 0.95 1.05 1.15 1.25 2.0 2.95 3.05 3.15 3.25 4.0 4.95 5.05 5.15 5.25 6.0}
set missing_a {0 0 1 1 1 0 0 1 1 1 0 0 1 1 1 0}
set missing_b {1 1 1 1 0 1 1 1 1 1 1 1 1 1 0 1}

test on-times-missing-fall {a fall of gate B missing mid-run fails} -body {
    measure::on_times $missing_times $missing_a $missing_b 0.5
} -returnCodes error -match glob -result {*gate B has no fall between the rises of gate A at 3.0 and 5.0}

test on-times-none {gates that never open fail} -body {
    measure::on_times $gate_times $gate_a [lrepeat 11 0] 0.5
} -returnCodes error -match glob -result {*no ON time*}

# Gate A falls at 2.0 and 4.0, gate B rises at 2.3 and 4.1.
set gap_times {0 1.95 2.05 2.25 2.35 3.0 3.95 4.05 4.15 5}
set gap_a {1 1 0 0 0 1 1 0 0 0}
set gap_b {0 0 0 0 1 0 0 0 1 1}

test gaps {gap runs from gate A falling to the next rise of gate B} -body {
    lmap t [measure::gaps $gap_times $gap_a $gap_b 0.5] {format %.3f $t}
} -result {0.300 0.100}

test gaps-none {a gate B that never rises fails} -body {
    measure::gaps $gap_times $gap_a [lrepeat 10 0] 0.5
} -returnCodes error -match glob -result {*no gap*}

test intervals-starts {each interval comes with the time of its start} -body {
    lassign [measure::intervals $gate_times $gate_a rise $gate_b fall 0.5] lengths - - starts
    lmap t $starts {format %.3f $t}
} -result {1.000 3.000}

# TRIM CODES

# Bit 0 is set from 1 to 3 and bit 1 from 2 on: codes 0, 1, 3 and 2 in turn.
set code_times {0 0.99 1.01 1.99 2.01 2.99 3.01 4}
set code_bits {
    {0 0 1 1 1 1 0 0}
    {0 0 0 0 1 1 1 1}
}

test code-at {the code that the bits hold at a time, least significant bit first} -body {
    lmap t {0.5 1.5 2.5 3.5} {measure::code_at $code_times $code_bits $t 0.5}
} -result {0 1 3 2}

test code-at-swapped {swapped bits read another code} -body {
    lmap t {0.5 1.5 2.5 3.5} {measure::code_at $code_times [lreverse $code_bits] $t 0.5}
} -result {0 2 3 1}

test code-at-none {no bits fail} -body {
    measure::code_at $code_times {} 0.5 0.5
} -returnCodes error -match glob -result {*no bits*}

test by-code-last {the last values of each code, in time order} -body {
    measure::by_code $code_times $code_bits 0.5 {0.2 0.4 0.6 1.2 1.4 2.5 3.2 3.4 3.6} {1 2 3 4 5 6 7 8 9} 2
} -result {0 {2 3} 1 {4 5} 3 6 2 {8 9}}

test by-code-count {values and their times must pair up} -body {
    measure::by_code $code_times $code_bits 0.5 {0.2 0.4} {1} 2
} -returnCodes error -match glob -result {*times against*}

test by-code-garbled {a bit waveform that is no number fails} -body {
    measure::by_code $code_times {{0 0 x 1 1 1 0 0}} 0.5 {1.5} {1} 2
} -returnCodes error -match glob -result {*non-numeric*}

# THRESHOLD

test level-at {the gate voltage at a drain current between sweep points} -body {
    format %.4f [measure::level_at {0.0 0.5 1.0} {0.0 1e-6 3e-6} 2e-6]
} -result 0.7500

test level-at-first {the first crossing of a response that rises twice} -body {
    format %.4f [measure::level_at {0.0 0.5 1.0 1.5} {0.0 4e-6 0.0 4e-6} 2e-6]
} -result 0.2500

test level-at-never {a response that never reaches the target fails} -body {
    measure::level_at {0.0 0.5 1.0} {0.0 1e-6 3e-6} 5e-6
} -returnCodes error -match glob -result {*never reaches*}

test level-at-order {a falling sweep fails} -body {
    measure::level_at {1.0 0.5 0.0} {0.0 1e-6 3e-6} 2e-6
} -returnCodes error -match glob -result {*must rise*}

test level-at-garbled {a response that is no number fails} -body {
    measure::level_at {0.0 0.5 1.0} {0.0 nan 3e-6} 2e-6
} -returnCodes error -match glob -result {*gives*}

# PICKS

test extreme-min {the smallest value and its index} -body {
    list [measure::extreme min {3.0 1.0 2.0}] [measure::extreme min {1.0 3.0 2.0}] [measure::extreme min {2.0 3.0 1.0}]
} -result {{1 1.0} {0 1.0} {2 1.0}}

test extreme-max {the largest value and its index} -body {
    list [measure::extreme max {3.0 1.0 2.0}] [measure::extreme max {1.0 2.0 3.0}]
} -result {{0 3.0} {2 3.0}}

test extreme-negative {negative values pick by sign} -body {
    list [measure::extreme max {-6.5 -1.2}] [measure::extreme max {-1.2 -6.5}] [measure::extreme min {-1.2 -6.5}]
} -result {{1 -1.2} {0 -1.2} {1 -6.5}}

test extreme-garbled {a value that is no number fails} -body {
    measure::extreme min {1.0 x 2.0}
} -returnCodes error -match glob -result {*no number*}

test extreme-empty {an empty list fails} -body {
    measure::extreme max {}
} -returnCodes error -match glob -result {*nothing*}

# COMPRESSION

test compression-interpolated {1 dB point between two levels} -body {
    measure::compression_point {-30 -10 -5 0} {-2.0 -2.0 -2.5 -3.5} 1.0
} -result {-2.5 1}

test compression-bound {no compression gives the top level as a bound} -body {
    measure::compression_point {-30 -2 1} {-2.0 -2.2 -2.6} 1.0
} -result {1 0}

test compression-levels {the schedule brackets the limit} -body {
    measure::compression_levels -2
} -result {-20.0 -2.0 4.0}

test compression-levels-above {a level further above moves only the top level} -body {
    measure::compression_levels -2 9
} -result {-20.0 -2.0 7.0}

test compression-levels-garbled {a limit that is no number fails} -body {
    measure::compression_levels minus2
} -returnCodes error -match glob -result {*no level schedule*}

test compression-levels-below {a top level under the limit fails} -body {
    measure::compression_levels -2 -6
} -returnCodes error -match glob -result {*no level schedule*}

test compression-schedule {a chain that loses 0.4 dB at the limit and 1.6 dB above it compresses at +1.0 dBm} -body {
    set levels [measure::compression_levels -2]
    lassign [measure::compression_point $levels {-1.4 -1.8 -3.0} 1.0] point found
    list [format %.2f $point] $found
} -result {1.00 1}

test compression-order {falling levels fail} -body {
    measure::compression_point {-2 -30} {-3.5 -2.0} 1.0
} -returnCodes error -match glob -result {*must rise*}

test compression-short {one level fails} -body {
    measure::compression_point {-30} {-2.0} 1.0
} -returnCodes error -match glob -result {*two or more*}

# TRIM SEARCH

proc peaked {peak code} {
    global calls
    incr calls
    expr {-0.5 * abs($code - $peak)}
}

foreach peak {0 1 3 5 15} {
    test search-peak-$peak "the search finds a peak at $peak within four runs" -body {
        set calls 0
        lassign [measure::trim_search [list peaked $peak] 15 4] best gain
        list [expr {$calls <= 4}] [expr {$peak <= 5 ? $best == $peak : $best >= 5}]
    } -result {1 1}
}

test search-garbled {a run that gives no gain fails} -body {
    measure::trim_search {apply {code {return nan}}} 15 4
} -returnCodes error -match glob -result {*no gain*}

test mean-known {mean of unequal values} -body {
    measure::mean {1 2 6}
} -result 3.0

test mean-empty {an empty list fails} -body {
    measure::mean {}
} -returnCodes error -match glob -result {*no values*}

# SIMULATION

proc deck_folder {name text} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    return $folder
}

test simulate-good {a deck that runs leaves its log} -setup {
    set folder [deck_folder deck_good "Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end"]
} -body {
    chain::simulate $folder
    file exists [file join $folder run.log]
} -cleanup {
    removeDirectory deck_good
} -result 1

test simulate-garbled {a deck that ngspice cannot read fails} -setup {
    set folder [deck_folder deck_garbled "Garbled\nr1 a b\nxno such subcircuit\n.tran 1n 10n\n.end"]
} -body {
    chain::simulate $folder
} -cleanup {
    removeDirectory deck_garbled
} -returnCodes error -match glob -result {chain: *}

test simulate-all {decks run side by side each leave their log} -setup {
    set first [deck_folder deck_first "Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end"]
    set second [deck_folder deck_second "Divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.op\n.end"]
    set third [deck_folder deck_third "Divider\nv1 a 0 3\nr1 a b 1k\nr2 b 0 1k\n.op\n.end"]
} -body {
    chain::simulate_all [list $first $second $third] 2
    lmap folder [list $first $second $third] {file size [file join $folder run.log]}
} -cleanup {
    removeDirectory deck_first
    removeDirectory deck_second
    removeDirectory deck_third
} -match regexp -result {^[1-9]\d* [1-9]\d* [1-9]\d*$}

test simulate-all-one-fails {a failing deck among good ones fails the set and is named} -setup {
    set good [deck_folder deck_fine "Divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end"]
    set bad [deck_folder deck_broken "Garbled\nr1 a b\nxno such subcircuit\n.tran 1n 10n\n.end"]
} -body {
    list [catch {chain::simulate_all [list $good $bad] 2} message] \
        [string match *deck_broken* $message] [string match *deck_fine* $message] \
        [file exists [file join $good run.log]]
} -cleanup {
    removeDirectory deck_fine
    removeDirectory deck_broken
} -result {1 1 0 1}

test simulate-all-no-jobs {no simulation at once fails} -body {
    chain::simulate_all {} 0
} -returnCodes error -match glob -result {*at least one*}

# TYPICAL CODE

test typical-code {the committed code is read} -body {
    chain::typical_code [file join $cases typical_good.inc]
} -result 5

test typical-garbled {a code that is no number fails} -body {
    chain::typical_code [file join $cases typical_garbled.inc]
} -returnCodes error -match glob -result {*holds no*}

# BEST CODE TABLE

test best-code-range0 {the code of a corner and range is read} -body {
    chain::best_code tt 0 [file join $cases best_codes_good.dat]
} -result 3

test best-code-range1 {the range picks its own row} -body {
    chain::best_code tt 1 [file join $cases best_codes_good.dat]
} -result 7

test best-code-missing {a corner with no row fails} -body {
    chain::best_code ff_hot 0 [file join $cases best_codes_good.dat]
} -returnCodes error -match glob -result {*no code for ff_hot range 0}

test best-code-repeated {a corner given twice fails} -body {
    chain::best_code tt 0 [file join $cases best_codes_repeated.dat]
} -returnCodes error -match glob -result {*twice}

test best-code-garbled {a code that is no number fails} -body {
    chain::best_code tt 0 [file join $cases best_codes_garbled.dat]
} -returnCodes error -match glob -result {*no 'corner range code' row*}

test best-code-headless {a table with no header fails} -body {
    chain::best_code tt 0 [file join $cases best_codes_headless.dat]
} -returnCodes error -match glob -result {*not the header*}

test best-code-no-file {a missing table fails} -body {
    chain::best_code tt 0 [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {measure: no readable best-code table*}

test best-code-committed {the committed table gives every locked corner in both ranges} -body {
    lmap corner {tt ss_cold ff_hot} {
        list [chain::best_code $corner 0] [chain::best_code $corner 1]
    }
} -match regexp -result {^\{\d+ \d+\} \{\d+ \d+\} \{\d+ \d+\}$}

cleanupTests
