* wr33_buf_8: Y = A, drive 8; two parallel stacked inverters A -> x, then eight parallel inverters x -> Y
.SUBCKT wr33_buf_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 x A n1 VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN1 n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MP0 x A p1 VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP1 p1 A VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MN2 x A n1b VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN3 n1b A VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MP2 x A p1b VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP3 p1b A VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MN4 Y x VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN5 Y x VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN6 Y x VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN7 Y x VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN8 Y x VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN9 Y x VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN10 Y x VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MN11 Y x VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1
MP4 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP5 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP6 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP7 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP8 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP9 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP10 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
MP11 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.6u ng=1
.ENDS
