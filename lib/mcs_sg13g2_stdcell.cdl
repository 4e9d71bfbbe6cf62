.SUBCKT mcs_dfftspc_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MP1 a D VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP2 X CLK a VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN1 X D VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP3 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN2 Y X b VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN3 b CLK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 QB Y VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN4 QB CLK c VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN5 c Y VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP5 Q QB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN6 Q QB VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

.SUBCKT mcs_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

.SUBCKT mcs_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

.SUBCKT mcs_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

