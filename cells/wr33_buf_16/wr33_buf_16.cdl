* wr33_buf_16: Y = A, drive 16; 4 parallel inverter(s) A -> x, then 16 parallel inverters x -> Y
.SUBCKT wr33_buf_16 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 x A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 x A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2 x A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3 x A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 x A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP1 x A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP2 x A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP3 x A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MN4 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN5 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN6 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN7 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN8 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN9 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN10 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN11 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN12 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN13 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN14 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN15 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN16 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN17 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN18 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN19 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP4 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP5 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP6 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP7 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP8 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP9 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP10 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP11 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP12 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP13 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP14 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP15 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP16 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP17 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP18 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP19 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
