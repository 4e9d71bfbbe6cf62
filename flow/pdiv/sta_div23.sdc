# Final STA of the mcs_div23_1 chain only: cell i is clocked by cell i-1's
# FOUT. Each FOUT is declared a divide-by-2 of the clock before it: a 2/3 cell
# divides by 2 or 3, so this is its fastest case, the conservative one.
set master clk
set src [get_ports clk]
for {set i 0} {$i < 5} {incr i} {
    set f [get_pins d$i/FOUT]
    create_generated_clock -name f$i -master_clock $master -source $src -divide_by 2 $f
    set master f$i
    set src $f
}
