* wr33_buf_2: Y = A, drive 2; 1 parallel inverter(s) A -> x, then 2 parallel inverters x -> Y
.SUBCKT wr33_buf_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 x A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 x A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MN1 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2 Y x VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP1 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP2 Y x VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
