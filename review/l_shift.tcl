source [file join [file dirname [info script]] .. tcl chain.tcl]

# Each device on the phase-0 LO path gets 2 nm more L (one sigma of the kit's
# L mismatch), one at a time, and the shift of the phase-0 pulse end and start
# against the untouched phase-180 pulse end is printed for each.

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [chain::environment SIGNOFF_DIR]
set header [chain::environment SIGNOFF_HEADER]
set netlist_path [chain::environment SIGNOFF_NETLIST]
set channel [open $netlist_path r]
set netlist [read $channel]
close $channel

set flo 810e6
set period [expr {1.0 / $flo}]

# DEVICES ON THE PHASE-0 PATH
# The delay line is instantiated twice, so its devices are shifted in a copy of
# the cell that only the phase-0 line uses. The core's drivers are written
# finger by finger, and each finger draws its own L, so one finger of each
# driver is shifted and counted as many times as the driver has fingers.
set devices {
    lo_buffer {xn_p1 1 xp_p1 1 xn_p2 1 xp_p2 1}
    delay_line {xn_in 1 xp_in 1 xp_slow 1 xp_fast 1 xn_reset 1 xn_restore1 1 xp_restore1 1
        xp_restore2 1 xn_restore2 1 xn_restore3 1 xp_restore3 1
        xp_replica1 1 xn_replica1 1 xn_replica2 1 xp_replica2 1 xp_replica3 1 xn_replica3 1}
    mixer_core {xn_a0_1 1 xp_a0_1_1 4 xn_a0_2_1 4 xp_a0_2_1 8
        xn_b0_1 1 xp_b0_1_1 4 xn_b0_2_1 4 xp_b0_2_1 8}
}

proc subckt_text {netlist cell} {
    set pattern "(?w)^\\.subckt $cell .*?^\\.ends\[^\\n\]*"
    if {![regexp -nocase $pattern $netlist text]} {
        error "l_shift: no subcircuit $cell in the netlist"
    }
    return $text
}

# The subcircuit with one device's l raised by delta (in um), under a new name.
proc shifted {netlist cell device new_name delta} {
    set text [subckt_text $netlist $cell]
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[string match -nocase "$device *" $line]} {
            if {![regexp -nocase {\ml=([0-9.eE+-]+)u\M} $line -> value]} {
                error "l_shift: no l in um on $device: $line"
            }
            set length [format %.4f [expr {$value + $delta}]]
            regsub -nocase {\ml=[0-9.eE+-]+u\M} $line "l=${length}u" line
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        error "l_shift: no device $device in $cell"
    }
    set text [join $lines \n]
    regsub -nocase "^\\.subckt $cell " $text ".subckt $new_name " text
    return $text
}

# One run of the LO path with the core as its load. Returns the mean shift of
# the phase-0 pulse end and pulse start against the phase-180 pulse end.
proc run {name extra lo_cell line_cell core_cell} {
    global folder header netlist_path root flo period
    set run [file join $folder $name]
    file mkdir $run
    set deck [open [file join $run deck.sp] w]
    puts $deck "LO path with one device shifted, $name"
    puts $deck ".include $header"
    puts $deck ".include $netlist_path"
    puts $deck $extra
    puts $deck ".include [file join $root benches typical.inc]"
    puts $deck ".param flo = $flo code = {typical_code} rng = 0"
    puts $deck ".include [file join $root benches lo_drive.inc]"
    puts $deck ".include [file join $root benches trim_static.inc]"
    puts $deck "xbias iref vbs vbo vcm vdd 0 bias"
    puts $deck "xrf rf_p rf_n vcm 0 rf_input"
    puts $deck "xlo lo_p lo_n ck0 ck180 vdd 0 $lo_cell"
    puts $deck "xdl0 ck0 dl0 ref0 trim0 trim1 trim2 trim3 range vbs vdd 0 $line_cell"
    puts $deck "xdl180 ck180 dl180 ref180 trim0 trim1 trim2 trim3 range vbs vdd 0 delay_line"
    puts $deck "xcore rf_p rf_n hold_p hold_n ref0 ref180 dl0 dl180 vdd 0 $core_cell"
    puts $deck ".control"
    puts $deck "save v(xcore.ga0) v(xcore.gb0) v(xcore.gb180) v(vdd)"
    puts $deck "tran 1p [expr {8.0 / $flo}] 0 5p"
    puts $deck "linearize v(xcore.ga0) v(xcore.gb0) v(xcore.gb180) v(vdd)"
    puts $deck "let gate_a0 = v(xcore.ga0)"
    puts $deck "let gate_b0 = v(xcore.gb0)"
    puts $deck "let gate_b180 = v(xcore.gb180)"
    puts $deck "let supply = v(vdd)"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "wrdata shift.dat gate_a0 gate_b0 gate_b180 supply"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck

    chain::simulate $run

    set data [measure::read_columns [file join $run shift.dat]]
    set data [measure::after $data [expr {3.0 * $period}]]
    set times [measure::column $data time]
    set level [expr {[lindex [measure::column $data supply] 0] / 2.0}]
    set ends_180 [measure::crossings $times [measure::column $data gate_b180] $level fall]
    set ends_0 [measure::crossings $times [measure::column $data gate_b0] $level fall]
    set starts_0 [measure::crossings $times [measure::column $data gate_a0] $level rise]
    return [list [offset $ends_0 $ends_180] [offset $starts_0 $ends_180]]
}

# Mean time from each phase-180 pulse end to the next event of the list.
proc offset {events ends_180} {
    set values {}
    foreach end $ends_180 {
        foreach event $events {
            if {$event > $end} {
                lappend values [expr {$event - $end}]
                break
            }
        }
    }
    if {[llength $values] == 0} {
        error "l_shift: no phase-0 edge after a phase-180 pulse end"
    }
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

# BASELINE AND ONE RUN PER DEVICE
lassign [run baseline {} lo_buffer delay_line mixer_core] base_end base_start

set sum_end 0.0
set sum_start 0.0
dict for {cell names} $devices {
    foreach {device fingers} $names {
        set copy ${cell}_shifted
        set extra [shifted $netlist $cell $device $copy 0.002]
        set lo_cell [expr {$cell eq "lo_buffer" ? $copy : "lo_buffer"}]
        set line_cell [expr {$cell eq "delay_line" ? $copy : "delay_line"}]
        set core_cell [expr {$cell eq "mixer_core" ? $copy : "mixer_core"}]
        lassign [run ${cell}_$device $extra $lo_cell $line_cell $core_cell] end start
        set end_shift [expr {1e12 * ($end - $base_end)}]
        set start_shift [expr {1e12 * ($start - $base_start)}]
        puts [format "end_%s_%s_ps = %.4f" $cell $device $end_shift]
        puts [format "start_%s_%s_ps = %.4f" $cell $device $start_shift]
        set sum_end [expr {$sum_end + $fingers * $end_shift ** 2}]
        set sum_start [expr {$sum_start + $fingers * $start_shift ** 2}]
    }
}

# Both phases draw their own L, so the skew between them is sqrt(2) times the
# root sum of squares of one phase's shifts.
puts [format "end_rss_ps = %.4f" [expr {sqrt($sum_end)}]]
puts [format "start_rss_ps = %.4f" [expr {sqrt($sum_start)}]]
puts [format "skew_from_l_ps = %.4f" [expr {sqrt(2.0 * $sum_end)}]]
