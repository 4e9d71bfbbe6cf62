# The lowest-clock check of dynamic cells, for OpenSTA or OpenROAD.
#
# A dynamic (TSPC) cell's nodes leak between clock edges: clocked slower
# than its lowest working clock it loses its state, and no timing check of
# STA sees it.  Our Liberty files state that clock per leakage condition
# as the cell attribute mcs_lowest_clock_mhz_<condition> (MHz, measured at
# 125 C by mcs.holdtime); OpenSTA does not expose user-defined attributes,
# so the Liberty text is read here.
#
# Source this file after the Liberty files, the netlist (or db) and the SDC,
# then run the check with the Liberty of ours of the same corner:
#
#   source flow/lowest_clock.tcl
#   mcs_check_lowest_clock -liberty lib/mcs_sg13g2_stdcell_typ_1p20V_25C.lib \
#       -condition mos_ff_1p32v_125c -longest {f0 1.5 f1 1.75}
#
# Every instance of a cell carrying the attribute is checked: the clocks
# reaching its CLK pin (generated clocks with the period STA derives from
# their master and -divide_by or -edges), each period times its -longest
# factor (a clock whose period varies, as a 2/3 cell's output: the SDC
# declares its shortest period for timing, this check needs its longest).
# Prints one line per checked instance with its slowest clock, a VIOLATION
# line per instance clocked slower than its cell's lowest clock or reached
# by no clock (it cannot be checked), and the summary
#   MCS_LOWEST_CLOCK violations N checked M
# Returns the number of violations.

# {cell lowest-clock-MHz ...} of every cell of `files` stating `attr`
proc mcs_lowest_clock_limits {files attr} {
    set limits [dict create]
    foreach file $files {
        set f [open $file]
        set text [read $f]
        close $f
        set cell ""
        foreach line [split $text "\n"] {
            if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} {
                set cell $name
            } elseif {[regexp "^\\s*$attr\\s*:\\s*(\[^;\\s\]+)\\s*;" $line -> mhz]} {
                dict set limits $cell $mhz
            }
        }
    }
    if {[dict size $limits] == 0} {
        # a misspelt condition must not pass as a design without dynamic cells
        error "mcs_check_lowest_clock: no cell of $files states $attr"
    }
    return $limits
}

proc mcs_check_lowest_clock {args} {
    set opt [dict create -longest {}]
    if {[llength $args] % 2} {
        error "usage: mcs_check_lowest_clock -liberty FILES -condition COND ?-longest {CLOCK FACTOR ...}?"
    }
    foreach {key value} $args {
        if {$key ni {-liberty -condition -longest}} {
            error "mcs_check_lowest_clock: unknown option $key"
        }
        dict set opt $key $value
    }
    foreach key {-liberty -condition} {
        if {![dict exists $opt $key]} {
            error "mcs_check_lowest_clock: $key is required"
        }
    }
    set condition [dict get $opt -condition]
    set limits [mcs_lowest_clock_limits [dict get $opt -liberty] mcs_lowest_clock_mhz_$condition]
    set longest [dict get $opt -longest]
    foreach name [dict keys $longest] {
        # a factor for a clock the SDC does not declare would silently check nothing
        if {[llength [get_clocks -quiet $name]] == 0} {
            error "mcs_check_lowest_clock: -longest names clock $name, which is not defined"
        }
    }
    # OpenSTA derives generated clocks' periods lazily
    sta::update_generated_clks
    set checked 0
    set violations 0
    foreach inst [get_cells -hierarchical *] {
        set cell [get_property $inst ref_name]
        if {![dict exists $limits $cell]} {
            continue
        }
        incr checked
        set limit [dict get $limits $cell]
        set name [get_full_name $inst]
        # the slowest clock at the CLK pin, period in s times its longest factor
        set slowest ""
        set period 0.0
        foreach pin [get_pins -quiet -of_objects $inst -filter "lib_pin_name == CLK"] {
            foreach clk [get_property $pin clocks] {
                set clk_name [get_name $clk]
                set factor [expr {[dict exists $longest $clk_name] ? [dict get $longest $clk_name] : 1.0}]
                set p [expr {[$clk period] * $factor}]
                if {$p > $period} {
                    set slowest $clk_name
                    set period $p
                }
            }
        }
        if {$slowest eq ""} {
            puts "MCS_LOWEST_CLOCK VIOLATION $name $cell: unclocked: cannot be checked (no clock reaches CLK)"
            incr violations
            continue
        }
        set mhz [expr {1e-6 / $period}]
        puts [format "MCS_LOWEST_CLOCK %s %s clock %s longest_ns %.6g mhz %.6g limit_mhz %s" \
                  $name $cell $slowest [expr {$period * 1e9}] $mhz $limit]
        if {$mhz < $limit} {
            puts [format "MCS_LOWEST_CLOCK VIOLATION %s %s: clock %s at %.6g MHz is below its lowest clock %s MHz (%s)" \
                      $name $cell $slowest $mhz $limit $condition]
            incr violations
        }
    }
    puts "MCS_LOWEST_CLOCK violations $violations checked $checked"
    return $violations
}
