# mcs_fill_2

Filler: no logic, pins VDD and VSS (Metal1 rails).

![layout](mcs_fill_2.png)

Area 3.629 um2.

## Loop record
None yet (the stick file carries no loop record).
