source [file join [file dirname [info script]] .. tcl measure.tcl]

# Worst phase margin over the deck's two runs, input at vcm and at 0.42 V.
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set log [file join $folder run.log]
set runs {vcm high}
set margins [lmap run $runs {measure::logged $log phase_margin_${run}_deg}]
lassign [measure::extreme min $margins] index worst
puts "phase_margin_deg = $worst"
