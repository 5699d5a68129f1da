* wr33_buf_8: Y = A, drive 8; 2 parallel inverter(s) A -> x, then 8 parallel inverters x -> Y
.SUBCKT wr33_buf_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 x A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 x A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 x A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP1 x A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MN2 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN4 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN5 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN6 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN7 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN8 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN9 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP2 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP3 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP4 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP5 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP6 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP7 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP8 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP9 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
