* wr33_buf_2: Y = A, drive 2; stacked inverter A -> x, then two parallel inverters x -> Y
.SUBCKT wr33_buf_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 x A n1 VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN1 n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MP0 x A p1 VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP1 p1 A VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MN2 Y x VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN3 Y x VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MP2 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP3 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
.ENDS
