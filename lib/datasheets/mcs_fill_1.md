# mcs_fill_1

Filler: no logic, pins VDD and VSS (Metal1 rails).

![layout](mcs_fill_1.png)

Area 1.814 um2.

## Loop record
None yet (the stick file carries no loop record).
