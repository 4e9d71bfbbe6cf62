# mcs_fill_4

Filler: no logic, pins VDD and VSS (Metal1 rails).

![layout](mcs_fill_4.png)

Area 7.258 um2.

## Loop record
None yet (the stick file carries no loop record).
