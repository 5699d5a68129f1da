* wr33_inv_16: Y = !A, drive 16 (sixteen parallel fingers)
.SUBCKT wr33_inv_16 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN4 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN5 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN6 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN7 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN8 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN9 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN10 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN11 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN12 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN13 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN14 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN15 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP1 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP2 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP3 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP4 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP5 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP6 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP7 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP8 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP9 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP10 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP11 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP12 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP13 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP14 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP15 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
