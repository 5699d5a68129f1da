* wr33_inv_1 with its output port renamed (Z for Y)
.SUBCKT wr33_inv_1 A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 Z A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
