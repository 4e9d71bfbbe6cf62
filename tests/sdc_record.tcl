# Evaluate an SDC file as a Tcl interpreter does, with recording stubs in
# place of the timer's commands: one JSON object per constraint on stdout.
# An unknown command or option is an error, so nothing passes unread.
#   tclsh sdc_record.tcl FILE
package require json::write
json::write indented 0

proc opts {argv valued flags} {
    set o [dict create]
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[lsearch -exact $valued $a] >= 0} {
            dict set o [string range $a 1 end] [lindex $argv [incr i]]
        } elseif {[lsearch -exact $flags $a] >= 0} {
            dict set o [string range $a 1 end] 1
        } elseif {[string index $a 0] eq "-" && ![string is double -strict $a]} {
            error "unknown option $a"
        } else {
            lappend pos $a
        }
    }
    dict set o args $pos
    return $o
}

proc emit {cmd o} {
    set kv [list cmd [json::write string $cmd]]
    dict for {k v} $o {
        if {$k eq "args"} {
            lappend kv args [json::write array {*}[lmap x $v {json::write string $x}]]
        } else {
            lappend kv $k [json::write string $v]
        }
    }
    puts [json::write object {*}$kv]
}

proc create_clock {args} { emit create_clock [opts $args {-name -period -waveform} {-add}] }
proc create_generated_clock {args} {
    emit create_generated_clock [opts $args {-name -master_clock -source -edges -divide_by -multiply_by -edge_shift} {-add -invert}]
}
proc set_input_delay {args} { emit set_input_delay [opts $args {-clock} {-max -min -add_delay -clock_fall}] }
proc set_output_delay {args} { emit set_output_delay [opts $args {-clock} {-max -min -add_delay -clock_fall}] }
proc set_load {args} { emit set_load [opts $args {} {-pin_load -wire_load -max -min}] }
proc set_false_path {args} { emit set_false_path [opts $args {-from -to -through} {-setup -hold}] }
proc set_timing_derate {args} { emit set_timing_derate [opts $args {} {-cell_delay -net_delay -late -early -clock -data}] }
proc get_ports {pattern} { return "port:$pattern" }
proc get_nets {pattern} { return "net:$pattern" }
proc get_pins {args} { return "pin:[join $args { }]" }
proc all_outputs {} { return "all_outputs" }
proc all_inputs {} { return "all_inputs" }

source [lindex $argv 0]
