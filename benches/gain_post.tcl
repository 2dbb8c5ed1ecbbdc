source [file join [file dirname [info script]] .. tcl measure.tcl]

lassign $argv table f_rf f_if t0 t1 prefix
if {$t1 eq ""} {
    puts stderr "usage: gain_post.tcl TABLE F_RF F_IF T0 T1 \[PREFIX\]"
    exit 2
}
if {[info exists env(SIGNOFF_DIR)] && [file pathtype $table] eq "relative"} {
    set table [file join $env(SIGNOFF_DIR) $table]
}

set data [measure::read_columns $table]
set times [measure::column $data time]
set rf [measure::column $data rf]
set if [measure::column $data if]

set gain [measure::gain_db $times $rf $if $f_rf $f_if $t0 $t1]
lassign [measure::correlate $times $rf $f_rf $t0 $t1] rf_amplitude
lassign [measure::correlate $times $if $f_if $t0 $t1] if_amplitude
puts [format "%sgain_db = %.4f" $prefix $gain]
puts [format "%srf_pin_mv = %.4f" $prefix [expr {1e3 * $rf_amplitude}]]
puts [format "%sif_out_mv = %.4f" $prefix [expr {1e3 * $if_amplitude}]]
