source [file join [file dirname [info script]] .. tcl chain.tcl]

# Each device on the phase-0 LO path is moved by one sigma of the kit's
# mismatch, one device at a time: once by 2 nm more L (drawn once per
# instance, whatever the width) and once by its threshold sigma, delvto
# A / sqrt(W L) over the whole device (A 3.9 mV um NMOS, 2.2 mV um PMOS). The
# shift of the phase-0 pulse end against the untouched phase-180 pulse end is
# printed for each, with each device's share of the phase-to-phase skew and
# the starved stage's share, and each device's share of the skew of the pulse
# starts (the hold-side gates' rise against the phase-180 pulse end).
# SHARE_JOBS caps the runs in flight (4 unless set).

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [chain::environment SIGNOFF_DIR]
set netlist_path [chain::environment SIGNOFF_NETLIST]
set channel [open $netlist_path r]
set netlist [read $channel]
close $channel
set jobs 4
if {[info exists env(SHARE_JOBS)] && $env(SHARE_JOBS) ne ""} {
    set jobs $env(SHARE_JOBS)
}

set flo 810e6
set period [expr {1.0 / $flo}]
set l_sigma_um 0.002
set vt_area_mv {nmos 3.9 pmos 2.2}

# DEVICES ON THE PHASE-0 PATH
# The delay line is instantiated twice, so its devices are moved in a copy of
# the cell that only the phase-0 line uses. A device written as several
# instances (NAME_1, NAME_2, ...) draws one L error for each, so one instance
# is moved by 2 nm and its shift counted once for each instance. Its threshold
# is moved on all instances at once by the sigma of the whole device.
set paths {
    lo_buffer {^x[np]_p[12]}
    delay_line {^x[np]_}
    mixer_core {^x[np]_[ab]0_}
}
# Devices of the starved stage: from the input stage's release of the node to
# the first restorer's output.
set starved {xp_slow xp_fast xn_reset xn_restore1 xp_restore1}

proc subckt_text {netlist cell} {
    set pattern "(?w)^\\.subckt $cell .*?^\\.ends\[^\\n\]*"
    if {![regexp -nocase $pattern $netlist text]} {
        error "skew_shares: no subcircuit $cell in the netlist"
    }
    return $text
}

# Devices of a cell whose names match the pattern, as a dict from the device
# (the name without an instance suffix) to its instances, in netlist order.
proc devices {netlist cell pattern} {
    set found [dict create]
    foreach line [split [subckt_text $netlist $cell] \n] {
        set name [lindex $line 0]
        if {![regexp -nocase {^x} $name] || ![regexp -nocase $pattern $name]} continue
        if {![regexp -nocase {sg13_lv_[np]mos} $line]} continue
        set device $name
        regexp {^(.*)_[0-9]+$} $name -> device
        dict lappend found $device $name
    }
    if {[dict size $found] == 0} {
        error "skew_shares: no device matches $pattern in $cell"
    }
    return $found
}

proc value_um {line key} {
    if {![regexp -nocase "\\m${key}=(\[0-9.eE+-\]+)u\\M" $line -> value]} {
        error "skew_shares: no $key in um on: $line"
    }
    return $value
}

# The cell under a new name with the given device lines rewritten by the
# command prefix edit, which takes a line and returns its replacement lines.
proc edited {netlist cell names new_name edit} {
    set lines {}
    set found 0
    foreach line [split [subckt_text $netlist $cell] \n] {
        if {[lsearch -exact -nocase $names [lindex $line 0]] >= 0} {
            lappend lines {*}[{*}$edit $line]
            incr found
        } else {
            lappend lines $line
        }
    }
    if {$found != [llength $names]} {
        error "skew_shares: found $found of the instances $names in $cell"
    }
    set text [join $lines \n]
    regsub -nocase "^\\.subckt $cell " $text ".subckt $new_name " text
    return $text
}

proc longer {delta line} {
    set length [format %.4f [expr {[value_um $line l] + $delta}]]
    regsub -nocase {\ml=[0-9.eE+-]+u\M} $line "l=${length}u" line
    return [list $line]
}

# A threshold larger in magnitude by sigma volts: the gate sees its node less
# sigma (NMOS) or more sigma (PMOS) through a source in series.
proc higher_threshold {sigma line} {
    set name [lindex $line 0]
    set gate [lindex $line 2]
    set sign [expr {[regexp -nocase {sg13_lv_pmos} $line] ? 1.0 : -1.0}]
    set line [lreplace $line 2 2 ${gate}_vt_$name]
    return [list [join $line] "v_vt_$name ${gate}_vt_$name $gate dc [expr {$sign * $sigma}]"]
}

proc threshold_sigma {netlist cell names} {
    global vt_area_mv
    set area 0.0
    set type nmos
    foreach line [split [subckt_text $netlist $cell] \n] {
        if {[lsearch -exact -nocase $names [lindex $line 0]] < 0} continue
        set area [expr {$area + [value_um $line w] * [value_um $line l]}]
        if {[regexp -nocase {sg13_lv_pmos} $line]} {
            set type pmos
        }
    }
    return [expr {1e-3 * [dict get $vt_area_mv $type] / sqrt($area)}]
}

# The deck of one run of the LO path with the core as its load.
proc deck {name extra lo_cell line_cell core_cell} {
    global root flo
    chain::write_deck $name "LO path with one device moved, $name" [list \
        $extra \
        ".include [file join $root benches typical.inc]" \
        ".param flo = $flo code = {typical_code} rng = 0" \
        ".include [file join $root benches lo_drive.inc]" \
        ".include [file join $root benches trim_static.inc]" \
        "xbias iref vbs vbo vcm vdd 0 bias" \
        "xrf rf_p rf_n vcm 0 rf_input" \
        "xlo lo_p lo_n ck0 ck180 vdd 0 $lo_cell" \
        "xdl0 ck0 dl0 ref0 trim0 trim1 trim2 trim3 range vbs vdd 0 $line_cell" \
        "xdl180 ck180 dl180 ref180 trim0 trim1 trim2 trim3 range vbs vdd 0 delay_line" \
        "xcore rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd 0 $core_cell" \
        ".control" \
        "save v(xcore.ga0) v(xcore.gb0) v(xcore.gb180) v(vdd)" \
        "tran 1p [expr {8.0 / $flo}] 0 5p" \
        "linearize v(xcore.ga0) v(xcore.gb0) v(xcore.gb180) v(vdd)" \
        "let gate_a0 = v(xcore.ga0)" \
        "let gate_b0 = v(xcore.gb0)" \
        "let gate_b180 = v(xcore.gb180)" \
        "let supply = v(vdd)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata shift.dat gate_a0 gate_b0 gate_b180 supply" \
        ".endc"]
}

# Mean time from each phase-180 pulse end to the next phase-0 pulse end and
# pulse start of a run.
proc offsets {run} {
    global period
    set data [measure::read_columns [file join $run shift.dat]]
    set data [measure::after $data [expr {3.0 * $period}]]
    set ends_180 [measure::edges $data gate_b180 fall]
    set ends_0 [measure::edges $data gate_b0 fall]
    set starts_0 [measure::edges $data gate_a0 rise]
    return [list [measure::mean [measure::delays_to_next $ends_180 $ends_0]] \
        [measure::mean [measure::delays_to_next $ends_180 $starts_0]]]
}

# DECKS
set runs [list [deck baseline {} lo_buffer delay_line mixer_core]]
set cases {}
dict for {cell pattern} $paths {
    set copy ${cell}_moved
    dict for {device names} [devices $netlist $cell $pattern] {
        set cells [lmap name {lo_buffer delay_line mixer_core} {expr {$name eq $cell ? $copy : $name}}]
        set extra [edited $netlist $cell [lrange $names 0 0] $copy [list longer $l_sigma_um]]
        lappend runs [deck ${cell}_${device}_l $extra {*}$cells]
        set sigma [threshold_sigma $netlist $cell $names]
        set extra [edited $netlist $cell $names $copy [list higher_threshold $sigma]]
        lappend runs [deck ${cell}_${device}_vt $extra {*}$cells]
        lappend cases [list $cell $device [llength $names] $sigma]
    }
}
chain::simulate_all $runs $jobs

# SHARES
# Both phases draw their own mismatch, so a device's share of the skew is
# sqrt(2) times its rss over its L and threshold shifts.
lassign [offsets [lindex $runs 0]] base_end base_start
set sum_l 0.0
set sum_vt 0.0
set sum_starved 0.0
set sum_start 0.0
foreach case $cases {
    lassign $case cell device count sigma
    lassign [offsets [file join $folder ${cell}_${device}_l]] end_l start_l
    lassign [offsets [file join $folder ${cell}_${device}_vt]] end_vt start_vt
    set shift_l [expr {1e12 * ($end_l - $base_end)}]
    set shift_vt [expr {1e12 * ($end_vt - $base_end)}]
    set square [expr {$count * $shift_l ** 2 + $shift_vt ** 2}]
    set sum_l [expr {$sum_l + $count * $shift_l ** 2}]
    set sum_vt [expr {$sum_vt + $shift_vt ** 2}]
    set square_start [expr {$count * (1e12 * ($start_l - $base_start)) ** 2
        + (1e12 * ($start_vt - $base_start)) ** 2}]
    set sum_start [expr {$sum_start + $square_start}]
    if {$cell eq "delay_line" && [lsearch -exact $starved $device] >= 0} {
        set sum_starved [expr {$sum_starved + $square}]
    }
    puts [format "end_l_%s_%s_ps = %.4f" $cell $device $shift_l]
    puts [format "end_vt_%s_%s_ps = %.4f" $cell $device $shift_vt]
    puts [format "vt_sigma_%s_%s_mv = %.3f" $cell $device [expr {1e3 * $sigma}]]
    puts [format "share_%s_%s_ps = %.4f" $cell $device [expr {sqrt(2.0 * $square)}]]
    puts [format "start_share_%s_%s_ps = %.4f" $cell $device [expr {sqrt(2.0 * $square_start)}]]
}
puts [format "skew_from_l_ps = %.4f" [expr {sqrt(2.0 * $sum_l)}]]
puts [format "skew_from_vt_ps = %.4f" [expr {sqrt(2.0 * $sum_vt)}]]
puts [format "skew_ps = %.4f" [expr {sqrt(2.0 * ($sum_l + $sum_vt))}]]
puts [format "starved_stage_ps = %.4f" [expr {sqrt(2.0 * $sum_starved)}]]
puts [format "start_skew_ps = %.4f" [expr {sqrt(2.0 * $sum_start)}]]
