# DRIVER SIZES
# Total width, length and fingers of each device, as in cells/mixer_core.spice.
set pre_n   {6 0.13 1}
set pre_p   {24 0.25 4}
set final_n {16 0.13 4}
set final_p {32 0.25 8}

# SWITCH STACK
set unit_w 5.0                      ;# finger width of every switch
set gate_l 0.13
set contact_to_gate 0.12
set island 0.20                     ;# uncontacted middle diffusion
set units_per_strip 16
set column_pitch [expr {0.16 + 2 * $contact_to_gate + 2 * $gate_l + $island}]
set dummy_reach [expr {0.16 + 2 * $contact_to_gate + $gate_l}]   ;# end column to the dummy's outer column

# FLOORPLAN
set strip_n_y 35.0                  ;# bottom of the rf_n strip
set strip_p_y 42.2                  ;# bottom of the rf_p strip
set rail_w 2.0                      ;# vdd and vss, M1 under an M3 strap
set out build/layout/mixer_core.gds

units microns
load mixer_core
box values 0 0 0 0

proc fmt {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

# A via of the given cut layer with both metals grown around it
proc via {cut x1 y1 x2 y2} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

proc via_at {cut x y {w 0.2} {h 0.2}} {
    via $cut [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# Poly head with its contact, M1 pad and a via to the M2 bus above it
proc gate_head {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    via_at via1 $x $y
}

proc label_on {name layer x y {port 1}} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $name c $layer
    if {$port} { port make }
}

# Substrate or well tap strip
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set plus psd; set contact psc } else { set plus nsd; set contact nsc }
    rect $plus [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $contact $x1 $y1 $x2 $y2
}

proc device {type size x y args} {
    lassign $size w l nf
    set cell [magic::gencell_makecell sg13g2::$type w [expr {$w / double($nf)}] l $l nf $nf \
        guard 0 conn_gates 1 viagate 0 doports 0 {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [fmt $x] [fmt $y]
}

# Finger width, column pitch and diffusion width of a generated device
proc finger {size} { lassign $size w l nf; return [expr {$w / double($nf)}] }
proc pitch {size} { return [expr {[lindex $size 1] + 0.38}] }
proc extent {size} { return [expr {[lindex $size 2] * [pitch $size] + 0.3}] }

# Column centres of a generated device, west to east
proc columns {size x} {
    set nf [lindex $size 2]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} { lappend result [expr {$x + ($k - $nf / 2.0) * [pitch $size]}] }
    return $result
}

# STACK STRIPS
# The stacks are painted here, because the kit's MOS generator contacts both
# sides of every finger and can't leave the middle island bare. Column k is rf
# when odd, the phase-0 hold net when k mod 4 is 0 and the phase-180 hold net
# when k mod 4 is 2. Units run 0 180 180 0, so the phases that share an RF
# column alternate finger by finger and the pattern reads the same from both ends.

proc column_x {k} {
    global column_pitch units_per_strip
    return [expr {($k - $units_per_strip / 2.0) * $column_pitch}]
}

proc unit_phase {k} { return [expr {($k % 4) < 2 ? 0 : 180}] }

# Gate centres of unit k (between columns k - 1 and k): {rf_side hold_side}
proc unit_gates {k} {
    global contact_to_gate gate_l island
    set left [expr {[column_x [expr {$k - 1}]] + 0.08 + $contact_to_gate + $gate_l / 2}]
    set right [expr {$left + $gate_l + $island}]
    if {$k % 2} { return [list $right $left] }
    return [list $left $right]
}

# GATE ROWS
# The channel between the strips carries the RF-side gates and the outer rows
# the hold-side gates. Each net takes the near row on one strip and the far row
# on the other, so both phases see the same poly and metal.
set row_gb(0)   [expr {$strip_p_y - 0.7}]
set row_gb(180) [expr {$strip_p_y - 1.5}]
set row_ga_p(0)   [expr {$strip_p_y + $unit_w + 0.7}]
set row_ga_p(180) [expr {$strip_p_y + $unit_w + 1.5}]
set row_ga_n(180) [expr {$strip_n_y - 0.7}]
set row_ga_n(0)   [expr {$strip_n_y - 1.5}]

proc strip {y0 hold_side hold_rows} {
    global unit_w gate_l units_per_strip dummy_reach ring_x
    set x0 [column_x 0]
    set x1 [column_x $units_per_strip]
    set top [expr {$y0 + $unit_w}]
    rect ndiff [expr {$x0 - $dummy_reach - 0.15}] $y0 [expr {$x1 + $dummy_reach + 0.15}] $top

    # Outer columns past the dummy gates, tied to the substrate ring
    foreach side {-1 1} {
        set x [expr {$side * ($x1 + $dummy_reach)}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.02}] [expr {$x + 0.13}] [expr {$top - 0.02}]
        rect ndc [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$top - 0.07}]
        rect m1 $x [expr {$y0 + $unit_w / 2 - 0.3}] [expr {$side * $ring_x}] [expr {$y0 + $unit_w / 2 + 0.3}]
    }

    # Hold-side gates run out to their own side, RF-side gates into the channel
    for {set k 1} {$k <= $units_per_strip} {incr k} {
        lassign [unit_gates $k] rf_gate hold_gate
        set phase [unit_phase $k]
        set head [dict get $hold_rows $phase]
        if {$hold_side eq "up"} { set far [expr {$y0 - 0.18}] } else { set far [expr {$top + 0.18}] }
        rect poly [expr {$hold_gate - $gate_l / 2}] $far [expr {$hold_gate + $gate_l / 2}] $head
        gate_head $hold_gate $head
    }

    # Source and drain columns
    for {set k 0} {$k <= $units_per_strip} {incr k} {
        set x [column_x $k]
        rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.02}] [expr {$x + 0.13}] [expr {$top - 0.02}]
        rect ndc [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$top - 0.07}]
    }
}

# RF-side gates cross both strips and the channel in one poly line
proc rf_gates {} {
    global strip_n_y strip_p_y unit_w gate_l units_per_strip row_gb
    for {set k 1} {$k <= $units_per_strip} {incr k} {
        set x [lindex [unit_gates $k] 0]
        rect poly [expr {$x - $gate_l / 2}] [expr {$strip_n_y - 0.18}] [expr {$x + $gate_l / 2}] [expr {$strip_p_y + $unit_w + 0.18}]
        gate_head $x $row_gb([unit_phase $k])
    }
}

# Three M2 buses over each strip, index 0 at the bottom
proc bus_span {y0 index} {
    set bottom [expr {$y0 + 0.2 + 1.7 * $index}]
    return [list $bottom [expr {$bottom + 1.2}]]
}

proc strip_buses {y0 hold0_index hold180_index xleft xright rf_end} {
    global units_per_strip
    set x0 [expr {[column_x 0] - 0.3}]
    set x1 [expr {[column_x $units_per_strip] + 0.3}]
    foreach {index x_end} [list $hold0_index $xleft 1 $rf_end $hold180_index $xright] {
        lassign [bus_span $y0 $index] bottom top
        rect m2 [expr {min($x0, $x_end)}] $bottom [expr {max($x1, $x_end)}] $top
    }
    for {set k 0} {$k <= $units_per_strip} {incr k} {
        if {$k % 2} { set index 1 } elseif {$k % 4 == 0} { set index $hold0_index } else { set index $hold180_index }
        lassign [bus_span $y0 $index] bottom top
        set x [column_x $k]
        via via1 [expr {$x - 0.1}] [expr {$bottom + 0.15}] [expr {$x + 0.1}] [expr {$top - 0.15}]
    }
}

proc gate_bus {y x_end} {
    global units_per_strip
    set x0 [column_x 0]
    set x1 [column_x $units_per_strip]
    rect m2 [expr {min($x0, $x_end)}] [expr {$y - 0.2}] [expr {max($x1, $x_end)}] [expr {$y + 0.2}]
}

# DRIVER ROW
# Positions follow the driver sizes at the top of the file. Stage 1 and stage 2
# sit side by side, with the gate spine of each on its input side and the
# output spine of stage 2 on the far side.
set stage1 [expr {max([extent $pre_n], [extent $pre_p])}]
set stage2 [expr {max([extent $final_n], [extent $final_p])}]
set spine2 [expr {1.2 + $stage1}]
set output_x [expr {$spine2 + 0.6 + $stage2 + 0.6}]
set rail_n [expr {1.6 + max([finger $pre_n], [finger $final_n])}]
set rail_p [expr {1.6 + max([finger $pre_p], [finger $final_p])}]
set rail_drop [expr {$rail_w - 0.3}]   ;# each rail grows away from the devices

# Trunk x positions, phase 0 on the left and phase 180 mirrored on the right
set ring_x [expr {[column_x $units_per_strip] + $dummy_reach + 1.0}]
set x_gb(0) -1.55
set x_hold(0) [expr {-$ring_x - 3.1}]
set xd_b [expr {$x_gb(0) - $output_x}]
set xd_a [expr {min($xd_b - 1.8, $x_hold(0) - 1.2) - $output_x}]
set x_ga(0) [expr {$xd_a + $output_x}]
foreach name {x_gb x_ga x_hold} { set ${name}(180) [expr {-[set ${name}(0)]}] }
set edge [expr {max(29.8, 1.5 - $xd_a)}]
set x_vss [expr {$edge - 0.3}]
set driver_y [expr {$row_ga_p(180) + 0.9 + $rail_n + $rail_drop + 2.6}]

strip $strip_p_y up [list 0 $row_ga_p(0) 180 $row_ga_p(180)]
strip $strip_n_y down [list 0 $row_ga_n(0) 180 $row_ga_n(180)]
rf_gates

# The phase-0 hold bus is the lower one on the rf_p strip and the upper one on
# the rf_n strip. The hold trunks rise from the capacitors below, and each path's
# hold tau takes in the trunk up to its bus, so this gives the two phases the
# same trunk length in sum. With both phase-0 buses low the phases differed by
# 6.8 um of trunk, which cost 10 dB of the core's rejection with no mismatch.
strip_buses $strip_p_y 0 2 $x_hold(0) $x_hold(180) [expr {-$edge}]
strip_buses $strip_n_y 2 0 $x_hold(180) $x_hold(0) $edge

foreach phase {0 180} {
    gate_bus $row_gb($phase) $x_gb($phase)
    gate_bus $row_ga_p($phase) $x_ga($phase)
    gate_bus $row_ga_n($phase) $x_ga($phase)
}

# Dummy gates on active past each strip end, at the units' own gate spacing
set channel_y [expr {($row_gb(0) + $row_gb(180)) / 2}]
foreach side {-1 1} {
    set x [expr {$side * ([column_x $units_per_strip] + 0.08 + $contact_to_gate + $gate_l / 2)}]
    rect poly [expr {$x - $gate_l / 2}] [expr {$strip_n_y - 0.18}] [expr {$x + $gate_l / 2}] [expr {$strip_p_y + $unit_w + 0.18}]
    rect poly [expr {$x - 0.15}] [expr {$channel_y - 0.15}] [expr {$x + 0.15}] [expr {$channel_y + 0.15}]
    rect m1 [expr {$x - $side * 0.15}] [expr {$channel_y - 0.15}] [expr {$side * $ring_x}] [expr {$channel_y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$channel_y - 0.08}] [expr {$x + 0.08}] [expr {$channel_y + 0.08}]
}

# SUBSTRATE RING
set ring_bottom [expr {$row_ga_n(0) - 0.9}]
set ring_top [expr {$row_ga_p(180) + 0.9}]
foreach side {-1 1} {
    set x [expr {$side * $ring_x}]
    tap p [expr {$x - 0.1}] [expr {$ring_bottom - 0.1}] [expr {$x + 0.1}] [expr {$ring_top + 0.1}]
}
foreach y [list $ring_bottom $ring_top] {
    tap p [expr {-$ring_x - 0.1}] [expr {$y - 0.1}] [expr {$ring_x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {-$x_vss - 0.25}] [expr {$y - 0.2}] [expr {$x_vss + 0.25}] [expr {$y + 0.2}]
    foreach side {-1 1} {
        via_at via1 [expr {$side * $ring_x}] $y
        via_at via2 [expr {$side * $x_vss}] $y
    }
}

# DRIVERS
# One driver is two inverters, pre-driver and final stage. Sense -1 mirrors it,
# so that the phase-180 drivers are the mirror image of the phase-0 ones.

proc span {xd sense a b} {
    return [list [expr {$xd + $sense * $a}] [expr {$xd + $sense * $b}]]
}

# Drain columns of a device and the generator options that put vias on them.
# Odd finger counts swap drain and source in the mirrored driver.
proc drains {size sense anchor} {
    set nf [lindex $size 2]
    if {$nf % 2 && $sense < 0} { return [list 1 [list viasrc $anchor viadrn 0]] }
    return [list 0 [list viasrc 0 viadrn $anchor]]
}

proc inverter {n p x y sense spine} {
    global rail_n rail_p
    lassign [drains $n $sense -40] n_first n_vias
    lassign [drains $p $sense +40] p_first p_vias
    set n_top [expr {$y - 1.0}]
    set p_bottom [expr {$y + 1.0}]
    device sg13_lv_nmos $n $x [expr {$n_top - [finger $n] / 2}] topc 1 botc 0 {*}$n_vias
    device sg13_lv_pmos $p $x [expr {$p_bottom + [finger $p] / 2}] topc 0 botc 1 {*}$p_vias

    # Sources to the rails, drains on M2 straps out to the output spine
    set n_strap [list [expr {$n_top - 0.35 * ([finger $n] - 0.15)}] [expr {$n_top - 0.3}]]
    set p_strap [list [expr {$p_bottom + 0.3}] [expr {$p_bottom + 0.35 * ([finger $p] - 0.15)}]]
    foreach size [list $n $p] first [list $n_first $p_first] strap [list $n_strap $p_strap] \
            from [list [expr {$n_top - [finger $n] + 0.5}] [expr {$p_bottom + [finger $p] - 0.5}]] \
            to [list [expr {$y - $rail_n}] [expr {$y + $rail_p}]] {
        set k 0
        set far {}
        foreach column [columns $size $x] {
            if {($k - $first) % 2} {
                rect m1 [expr {$column - 0.08}] $from [expr {$column + 0.08}] $to
            } elseif {$far eq {} || abs($column - $spine) > abs($far - $spine)} {
                set far $column
            }
            incr k
        }
        rect m2 $far [lindex $strap 0] [expr {$spine + 0.15 * $sense}] [lindex $strap 1]
    }
    return [list [lindex $n_strap 0] [lindex $p_strap 1]]
}

proc driver {xd sense} {
    global pre_n pre_p final_n final_p driver_y stage1 stage2 spine2 output_x rail_n rail_p rail_drop
    set y $driver_y
    set x1 [expr {$xd + $sense * (0.6 + $stage1 / 2)}]
    set x2 [expr {$xd + $sense * ($spine2 + 0.6 + $stage2 / 2)}]
    set s2 [expr {$xd + $sense * $spine2}]
    set out [expr {$xd + $sense * $output_x}]

    # Pre-driver, its output spine on M2 with a via down to the final gates
    lassign [inverter $pre_n $pre_p $x1 $y $sense $s2] low high
    rect m2 [expr {$s2 - 0.15}] $low [expr {$s2 + 0.15}] $high
    via_at via1 $s2 $y

    # Final stage, its output spine down past the vss rail
    lassign [inverter $final_n $final_p $x2 $y $sense $out] low high
    rect m2 [expr {$out - 0.15}] [expr {$y - $rail_n - $rail_drop - 1.4}] [expr {$out + 0.15}] $high

    # Gate spines on M1 and the gate straps out to the device centres
    foreach spine [list $xd $s2] centre [list $x1 $x2] {
        rect m1 [expr {$spine - 0.15}] [expr {$y - 0.86}] [expr {$spine + 0.15}] [expr {$y + 0.86}]
        rect m1 $spine [expr {$y - 0.86}] $centre [expr {$y - 0.70}]
        rect m1 $spine [expr {$y + 0.70}] $centre [expr {$y + 0.86}]
    }

    # Input on M2 up past the vdd rail
    rect m2 [expr {$xd - 0.15}] $y [expr {$xd + 0.15}] [expr {$y + $rail_p + $rail_drop + 1.4}]
    via_at via1 $xd $y
    return [list $out [expr {$y - $rail_n - $rail_drop - 1.2}] $xd [expr {$y + $rail_p + $rail_drop + 1.2}]]
}

set drivers [list ga0 ref0 $xd_a 1 gb0 dl0 $xd_b 1 gb180 dl180 [expr {-$xd_b}] -1 ga180 ref180 [expr {-$xd_a}] -1]
foreach {net input xd sense} $drivers {
    lassign [driver $xd $sense] x_out y_out x_in y_in
    set pin($net) [list $x_out $y_out]
    label_on $input m2 $x_in $y_in
}

# SUPPLY RAILS
# Each rail is wide M1 under an M3 strap of the same width, with via stacks
# wherever no driver crosses on M2. The pins sit on the axis, so that every
# phase-0 device and its phase-180 mirror see the same rail resistance.
set y $driver_y
set row [expr {0.15 - $xd_a}]
set vdd_y [expr {$y + $rail_p - 0.15 + $rail_w / 2}]
set vss_y [expr {$y - $rail_n + 0.15 - $rail_w / 2}]
set crossings {}
foreach {net input xd sense} $drivers {
    lappend crossings $xd [lindex $pin($net) 0]
}

rect nwell [expr {-$row - 0.6}] [expr {$y + 0.5}] [expr {$row + 0.6}] [expr {$vdd_y + $rail_w / 2 + 0.45}]
tap n [expr {-$row}] [expr {$y + $rail_p - 0.1}] $row [expr {$y + $rail_p + 0.1}]
tap p [expr {-$row}] [expr {$y - $rail_n - 0.1}] $row [expr {$y - $rail_n + 0.1}]
foreach rail_y [list $vdd_y $vss_y] half [list [expr {$row + 1.0}] [expr {$x_vss + 0.25}]] {
    rect m1 [expr {-$half}] [expr {$rail_y - $rail_w / 2}] $half [expr {$rail_y + $rail_w / 2}]
    rect m3 [expr {-$half}] [expr {$rail_y - $rail_w / 2}] $half [expr {$rail_y + $rail_w / 2}]
    set steps [expr {int(($half - 0.6) / 1.5)}]
    for {set k -$steps} {$k <= $steps} {incr k} {
        set x [expr {1.5 * $k}]
        set clear 1
        foreach crossing $crossings {
            if {abs($x - $crossing) < 0.85} { set clear 0 }
        }
        if {!$clear} continue
        set cut [list [expr {$x - 0.3}] [expr {$rail_y - $rail_w / 2 + 0.25}] [expr {$x + 0.3}] [expr {$rail_y + $rail_w / 2 - 0.25}]]
        via via1 {*}$cut
        via via2 {*}$cut
    }
}
label_on vdd m3 0 $vdd_y
label_on vss m3 0 $vss_y

# GATE TRUNKS
# Every trunk runs on M3 over the same span for its pair, so each phase-0 net
# and its phase-180 partner have the same length and the same crossings.
set gb_bottom [expr {$row_gb(180) - 0.3}]
set ga_bottom [expr {$row_ga_n(0) - 0.3}]
foreach phase {0 180} {
    set x $x_gb($phase)
    lassign $pin(gb$phase) xo yo
    rect m3 [expr {$x - 0.25}] $gb_bottom [expr {$x + 0.25}] [expr {$yo + 0.2}]
    via_at via2 $x $yo
    via_at via2 $x $row_gb($phase)
    label_on gb$phase m3 $x [expr {$yo - 1.0}] 0

    set x $x_ga($phase)
    lassign $pin(ga$phase) xo yo
    rect m3 [expr {$x - 0.25}] $ga_bottom [expr {$x + 0.25}] [expr {$yo + 0.2}]
    via_at via2 $x $yo
    via_at via2 $x $row_ga_p($phase)
    via_at via2 $x $row_ga_n($phase)
    label_on ga$phase m3 $x [expr {$yo - 1.0}] 0
}

# HOLD CAPACITORS
# Side by side under the stacks, each reached from its own side on a mirrored
# trunk and via stack. The top plate (TopMetal1) is the hold node.
set cap_w 25.8
set cap_y 13.5
set cap_x [expr {$cap_w / 2 + 0.6 + 0.6}]
set tab_y [expr {$cap_y + $cap_w / 2 + 0.6}]
set hold_top [lindex [bus_span $strip_p_y 2] 1]
foreach phase {0 180} side {-1 1} net {hold_p hold_n} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_w doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [fmt [expr {$side * $cap_x}]] [fmt $cap_y]

    set x $x_hold($phase)
    set stack_y [expr {$tab_y + 2.0}]
    rect m3 [expr {$x - 0.5}] [expr {$stack_y - 0.5}] [expr {$x + 0.5}] $hold_top
    foreach index {0 2} {
        lassign [bus_span $strip_p_y $index] bottom top
        if {($index == 0) == ($phase == 0)} { via via2 [expr {$x - 0.35}] [expr {$bottom + 0.15}] [expr {$x + 0.35}] [expr {$top - 0.15}] }
        lassign [bus_span $strip_n_y $index] bottom top
        if {($index == 0) == ($phase == 0)} { via via2 [expr {$x - 0.35}] [expr {$bottom + 0.15}] [expr {$x + 0.35}] [expr {$top - 0.15}] }
    }
    via via3 [expr {$x - 0.3}] [expr {$stack_y - 0.3}] [expr {$x + 0.3}] [expr {$stack_y + 0.3}]
    via via4 [expr {$x - 0.3}] [expr {$stack_y - 0.3}] [expr {$x + 0.3}] [expr {$stack_y + 0.3}]
    rect m5 [expr {$x - 0.9}] [expr {$stack_y - 0.9}] [expr {$x + 0.9}] [expr {$stack_y + 0.9}]
    rect m6 [expr {$x - 1.0}] [expr {$cap_y + $cap_w / 2 - 1.0}] [expr {$x + 1.0}] [expr {$stack_y + 1.0}]
    rect via5 [expr {$x - 0.4}] [expr {$stack_y - 0.4}] [expr {$x + 0.4}] [expr {$stack_y + 0.4}]
    label_on $net m3 $x [expr {$stack_y + 3.0}]
}

# Substrate ring up to the vss strap on the edge trunks
foreach side {-1 1} {
    set x [expr {$side * $x_vss}]
    rect m3 [expr {$x - 0.25}] [expr {$ring_bottom - 0.3}] [expr {$x + 0.25}] $vss_y
}

# Bottom plates joined on M5 across the gap, and tied to vss at one point only,
# under the vss pin on the axis. The differential sampling current then crosses
# plate to plate on M5, and the drivers' return current does not pass the plates.
set plate_bottom [expr {$cap_y - $cap_w / 2 - 0.6}]
set plate_top [expr {$cap_y + $cap_w / 2 + 0.6}]
rect m5 -1.0 $plate_bottom 1.0 $plate_top
rect m5 -1.0 $plate_top 1.0 [expr {$vss_y + 0.6}]
via via3 -0.5 [expr {$vss_y - 0.5}] 0.5 [expr {$vss_y + 0.5}]
via via4 -0.5 [expr {$vss_y - 0.5}] 0.5 [expr {$vss_y + 0.5}]

# RF PINS
lassign [bus_span $strip_p_y 1] bottom top
label_on rf_p m2 [expr {-$edge + 0.3}] [expr {($bottom + $top) / 2}]
lassign [bus_span $strip_n_y 1] bottom top
label_on rf_n m2 [expr {$edge - 0.3}] [expr {($bottom + $top) / 2}]

select top cell
drc catchup
puts "Magic DRC errors: [drc list count total]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
