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

.SUBCKT mcs_dfrtspc_1 CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
MP1 a D VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MP2 X CLK a VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN1 X D e VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MNRX e RESET_B VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPRX X RESET_B VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP3 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN2 Y X b VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN3 b CLK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 QB Y VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPRQ QB RESET_B VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN4 QB CLK c VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MNRQ c RESET_B f VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN5 f Y VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP5 Q QB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN6 Q QB VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_dfftspc_2 CLK D Q VDD VSS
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
MP5a Q QB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP5b Q QB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN6a Q QB VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN6b Q QB VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_dfrtspc_2 CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
MP1 a D VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MP2 X CLK a VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN1 X D e VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MNRX e RESET_B VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MPRX X RESET_B VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP3 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MN2 Y X b VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN3 b CLK VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP4 QB Y VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MPRQ QB RESET_B VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN4 QB CLK c VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MNRQ c RESET_B f VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN5 f Y VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP5a Q QB VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MP5b Q QB VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN6a Q QB VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN6b Q QB VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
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

.SUBCKT mcs_div2tspc_1 CLK Q VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
MP1 a QB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP2 X CLK a VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN1 X QB VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP3 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN2 Y X b VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN3 b CLK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 QB Y VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN4 QB CLK c VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN5 c Y VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP5 Q QB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN6 Q QB VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_div23_1 CLK P MODIN_B FOUT MODOUT_B VDD VSS
*.PININFO CLK:I P:I MODIN_B:I FOUT:O MODOUT_B:O VDD:B VSS:B
MNa1 xa qa VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MNa2 xa qb sa VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MNa3 sa P VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MPa1 xa CLK ka VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MPa2 ka qa ja VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MPa3 ja qb VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MPa7 ja P VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MNb1 xb MODIN_B VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MNb2 xb FOUT VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPb1 xb CLK kb VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MPb2 kb FOUT jb VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MPb3 jb MODIN_B VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MPa4 ya CLK VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MNa4 ya xa ba VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MNa5 ba CLK VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MPa5 qa ya VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MNa6 qa CLK ca VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MNa7 ca ya VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MPa6 FOUT qa VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MNa8 FOUT qa VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MPb4 yb CLK VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MNb4 yb xb bb VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MNb5 bb CLK VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MPb5 qb yb VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MNb6 qb CLK cb VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MNb7 cb yb VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MPb6 MODOUT_B qb VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MNb8 MODOUT_B qb VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
.ENDS

.SUBCKT mcs_div45_1 CLK MC FOUT VDD VSS
*.PININFO CLK:I MC:I FOUT:O VDD:B VSS:B
MP11 x1 CLK k1 VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MP12 k1 q2 VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MP13 k1 q3 VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN11 x1 q3 s1 VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN12 s1 q2 VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP14 y1 CLK VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MN14 y1 x1 b1 VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN15 b1 CLK VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP15 q1 y1 VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN16 q1 CLK c1 VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN17 c1 y1 VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP16 o1 q1 VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN18 o1 q1 VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP21 x2 CLK k2 VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MP22 k2 o1 VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN21 x2 o1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP24 y2 CLK VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MN24 y2 x2 b2 VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN25 b2 CLK VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP25 q2 y2 VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN26 q2 CLK c2 VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN27 c2 y2 VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP26 FOUT q2 VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN28 FOUT q2 VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP31 x3 CLK k3 VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MP32 k3 FOUT VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MP33 k3 MC VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN31 x3 MC s3 VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN32 s3 FOUT VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP34 y3 CLK VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MN34 y3 x3 b3 VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN35 b3 CLK VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MP35 q3 y3 VDD VDD sg13_lv_pmos m=1 w=0.48u l=0.13u ng=1
MN36 q3 CLK c3 VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
MN37 c3 y3 VSS VSS sg13_lv_nmos m=1 w=0.34u l=0.13u ng=1
.ENDS

.SUBCKT mcs_clkbuf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 AN A VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN1 AN A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP2 X AN VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN2 X AN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP3 X AN VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN3 X AN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 X AN VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN4 X AN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_clkbuf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 AN A VDD VDD sg13_lv_pmos m=1 w=1.01u l=0.13u ng=1
MN1 AN A VSS VSS sg13_lv_nmos m=1 w=0.53u l=0.13u ng=1
MP2 X AN VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
MN2 X AN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP3 X AN VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
MN3 X AN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 X AN VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
MN4 X AN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP5 X AN VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
MN5 X AN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP6 X AN VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
MN6 X AN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_nc_inv_1 CLK A Y VDD VSS
*.PININFO CLK:I A:I Y:O VDD:B VSS:B
MP1 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN1 Y A f VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN2 f CLK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_nc_nand2_1 CLK A B Y VDD VSS
*.PININFO CLK:I A:I B:I Y:O VDD:B VSS:B
MP1 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN1 Y A m VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN2 m B f VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN3 f CLK VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
.ENDS

.SUBCKT mcs_nc_nor2_1 CLK A B Y VDD VSS
*.PININFO CLK:I A:I B:I Y:O VDD:B VSS:B
MP1 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN1 Y A f1 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN2 Y B f2 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN3 f1 CLK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN4 f2 CLK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_nc2_inv_1 CLK A Y VDD VSS
*.PININFO CLK:I A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN1 Y CLK m VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN2 m A VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
.ENDS

.SUBCKT mcs_nc2_nand2_1 CLK A B Y VDD VSS
*.PININFO CLK:I A:I B:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP2 Y B VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN1 Y CLK m VSS sg13_lv_nmos m=1 w=0.73u l=0.13u ng=1
MN2 m A k VSS sg13_lv_nmos m=1 w=0.73u l=0.13u ng=1
MN3 k B VSS VSS sg13_lv_nmos m=1 w=0.73u l=0.13u ng=1
.ENDS

.SUBCKT mcs_nc2_nor2_1 CLK A B Y VDD VSS
*.PININFO CLK:I A:I B:I Y:O VDD:B VSS:B
MP1 k A VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP2 Y B k VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN1 Y CLK m VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN2 m A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN3 m B VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_pc_inv_1 CLK A Y VDD VSS
*.PININFO CLK:I A:I Y:O VDD:B VSS:B
MP1 h CLK VDD VDD sg13_lv_pmos m=1 w=0.87u l=0.13u ng=1
MP2 Y A h VDD sg13_lv_pmos m=1 w=0.87u l=0.13u ng=1
MN1 Y CLK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_pc_nand2_1 CLK A B Y VDD VSS
*.PININFO CLK:I A:I B:I Y:O VDD:B VSS:B
MP1 h CLK VDD VDD sg13_lv_pmos m=1 w=0.975u l=0.13u ng=1
MP2 Y A h VDD sg13_lv_pmos m=1 w=0.975u l=0.13u ng=1
MP3 Y B h2 VDD sg13_lv_pmos m=1 w=0.975u l=0.13u ng=1
MP4 h2 CLK VDD VDD sg13_lv_pmos m=1 w=0.975u l=0.13u ng=1
MN1 Y CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS

.SUBCKT mcs_pc_nor2_1 CLK A B Y VDD VSS
*.PININFO CLK:I A:I B:I Y:O VDD:B VSS:B
MP1 h CLK VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MP2 m A h VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MP3 Y B m VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MN1 Y CLK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_pc2_inv_1 CLK A Y VDD VSS
*.PININFO CLK:I A:I Y:O VDD:B VSS:B
MP1 m A VDD VDD sg13_lv_pmos m=1 w=0.87u l=0.13u ng=1
MP2 Y CLK m VDD sg13_lv_pmos m=1 w=0.87u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_pc2_nand2_1 CLK A B Y VDD VSS
*.PININFO CLK:I A:I B:I Y:O VDD:B VSS:B
MP1 m A VDD VDD sg13_lv_pmos m=1 w=0.635u l=0.13u ng=1
MP2 m B VDD VDD sg13_lv_pmos m=1 w=0.635u l=0.13u ng=1
MP3 Y CLK m VDD sg13_lv_pmos m=1 w=0.635u l=0.13u ng=1
MN1 Y A k VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN2 k B VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

.SUBCKT mcs_pc2_nor2_1 CLK A B Y VDD VSS
*.PININFO CLK:I A:I B:I Y:O VDD:B VSS:B
MP1 k A VDD VDD sg13_lv_pmos m=1 w=0.87u l=0.13u ng=1
MP2 m B k VDD sg13_lv_pmos m=1 w=0.87u l=0.13u ng=1
MP3 Y CLK m VDD sg13_lv_pmos m=1 w=0.87u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN2 Y B VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS

