set top [lindex $argv 0]
if {$top eq ""} {
    set top build/signoff/mixer
}
set here [file dirname [file normalize [info script]]]
set work [file join [file normalize $top] plots]
file mkdir $work

# Reads the ON time of every code from one post log.
proc on_times {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    for {set code 0} {$code < 16} {incr code} {
        if {![regexp -line "^code_${code}_ton_ps = (\\S+)$" $text -> value]} {
            error "plots: no ON time of code $code in $path"
        }
        lappend result $value
    }
    return $result
}

set corners {tt ss_cold ff_hot}
foreach bench {duty_810 duty_302} {
    set columns [lmap corner $corners {on_times [file join $top spec $bench $corner post.log]}]
    set channel [open [file join $work $bench.txt] w]
    for {set code 0} {$code < 16} {incr code} {
        puts $channel [join [concat $code [lmap column $columns {lindex $column $code}]]]
    }
    close $channel
}

# Panels: bench, title, and the 15 % and 25 % of its LO period in ps.
set panels {
    duty_810 "810 MHz LO, range 0" 185.2 308.6
    duty_302 "302 MHz LO, range 1" 496.7 827.8
}
set script [open [file join $work ton.gp] w]
puts $script "set terminal pngcairo size 900,360 font \",10\""
puts $script "set output \"[file join $here ton.png]\""
puts $script "set multiplot layout 1,2"
puts $script "set xlabel \"trim code\"\nset ylabel \"ON time (ps)\""
puts $script "set key top left\nset grid\nset xrange \[0:15\]"
foreach {bench title low high} $panels {
    set data [file join $work $bench.txt]
    puts $script "set title \"$title\""
    puts $script "plot \"$data\" using 1:2 with linespoints title \"tt\",\\"
    puts $script "  \"\" using 1:3 with linespoints title \"ss\\\\_cold\",\\"
    puts $script "  \"\" using 1:4 with linespoints title \"ff\\\\_hot\",\\"
    puts $script "  $low with lines dashtype 2 lc rgb \"black\" title \"15 %\",\\"
    puts $script "  $high with lines dashtype 3 lc rgb \"black\" title \"25 %\""
}
puts $script "unset multiplot"
close $script
exec gnuplot [file join $work ton.gp]
puts "wrote [file join $here ton.png]"
