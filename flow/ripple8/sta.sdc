# Final STA only, after constraint.sdc: one generated clock per stage on the
# flop's Q, all referred to clk (-master_clock: without it OpenSTA searches
# for the master and spins).  Stage i's Q rises at clk edge 2^(i+1)-1 and
# falls at 2^(i+2)-1 (edges counted from 1; reset state 0, counting up).
for {set i 0} {$i < 8} {incr i} {
    set q [get_pins -of_objects [get_nets "st?${i}?.r"] -filter "direction == output"]
    set r [expr {(1 << ($i + 1)) - 1}]
    set f [expr {(1 << ($i + 2)) - 1}]
    create_generated_clock -name q$i -master_clock clk -source [get_ports clk] \
        -edges [list $r $f [expr {$f + $r + 1}]] $q
}
