* wr33_nor2_4: Y = !(A | B), drive 4 (every device as four parallel fingers)
.SUBCKT wr33_nor2_4 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA0 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA1 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA2 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNA3 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB0 Y B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB1 Y B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB2 Y B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MNB3 Y B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MPA0 Y A p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPA1 Y A p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPA2 Y A p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPA3 Y A p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPB0 p1 B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPB1 p1 B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPB2 p1 B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MPB3 p1 B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
.ENDS
