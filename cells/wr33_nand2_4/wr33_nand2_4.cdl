* wr33_nand2_4: Y = !(A & B), drive 4 (every device as four parallel fingers)
.SUBCKT wr33_nand2_4 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA0 Y A n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA1 Y A n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA2 Y A n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA3 Y A n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB0 n1 B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB1 n1 B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB2 n1 B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB3 n1 B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MPA0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPA1 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPA2 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPA3 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPB0 Y B VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPB1 Y B VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPB2 Y B VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MPB3 Y B VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
