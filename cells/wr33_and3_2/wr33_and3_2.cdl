* wr33_and3_2: Y = A & B & C, drive 2; nand3 (A nearest x) driving two parallel inverters
.SUBCKT wr33_and3_2 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 x A n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 n1 B n2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2 n2 C VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 x A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP1 x B VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP2 x C VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MN3 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN4 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP3 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP4 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
