# mcs_tap

Well and substrate tie: no logic, pins VDD and VSS (Metal1 rails).

![layout](mcs_tap.png)

Area 3.629 um2.

## Loop record
None yet (the stick file carries no loop record).
