package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]
set root [file normalize [file join $here ..]]
set folder [file join $root build model testbench]
file mkdir $folder

# The committed typical table, the 810 MHz range at codes 0 and 8, and an IF
# of 30 MHz, so that one IF period is 33 ns. The model steps 1 ps, and the
# prediction integrates the table's 2 ps waves, which differ by up to 0.1 dB.
set table_path [file join $root model params tt.params]
set tolerance 0.2
set plan {f_lo 810e6 f_rf 2460e6 f_if 30e6 pav_dbm -20 t_settle 30e-9 range 0}

proc testbench {arguments} {
    global root folder
    set image [file join $folder model_tb.vvp]
    file delete $image
    exec iverilog -g2012 -o $image [file join $root model ssmix.sv] [file join $root tests model_tb.sv] 2>@1
    exec vvp -n $image {*}$arguments 2>@1
}

proc arguments {codes extra} {
    global table_path tolerance plan
    set table [model::read_table $table_path]
    set arguments [list +ssmix_table=$table_path +tolerance=$tolerance]
    dict for {key value} $plan {
        lappend arguments +$key=$value
    }
    foreach code $codes label {a b} {
        set expected [model::predict $table [dict get $plan range] $code [dict get $plan f_lo] \
            [dict get $plan f_rf] [dict get $plan f_if]]
        lappend arguments +code_$label=$code +expected_$label=[format %.4f $expected]
    }
    concat $arguments $extra
}

test model-tb-gain "the model by its pins at codes 0 and 8 lies within $tolerance dB of its table" -body {
    set output [testbench [arguments {0 8} {}]]
    puts $output
    regexp -line {^PASS$} $output
} -result 1

test model-tb-unknown {an unknown trim bit makes an unknown output, which fails the testbench} -body {
    testbench [arguments {0 8} {+unknown=1}]
} -returnCodes error -match glob -result {*FAIL: an output is unknown*}

test model-tb-miss {a table prediction 1 dB off fails the testbench} -body {
    set arguments [arguments {0 8} {}]
    set index [lsearch -glob $arguments +expected_b=*]
    set expected [string range [lindex $arguments $index] 12 end]
    testbench [lreplace $arguments $index $index +expected_b=[expr {$expected + 1.0}]]
} -returnCodes error -match glob -result {*FAIL: 1 of 2 codes*}

cleanupTests
