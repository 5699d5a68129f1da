* wr33_and3_4: Y = A & B & C, drive 4; nand3 as two parallel fingers driving four parallel inverters
.SUBCKT wr33_and3_4 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MNA0 x A n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA1 x A n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB0 n1 B n2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB1 n1 B n2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNC0 n2 C VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNC1 n2 C VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MPA0 x A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPA1 x A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPB0 x B VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPB1 x B VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPC0 x C VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPC1 x C VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MNY0 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNY1 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNY2 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNY3 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MPY0 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPY1 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPY2 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPY3 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
