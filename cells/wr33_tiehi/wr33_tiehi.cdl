* wr33_tiehi: Y = 1, tie-high; diode-connected NMOS biases the PMOS pull-up gate
.SUBCKT wr33_tiehi Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 n n VSS VSS sg13_hv_nmos w=0.84u l=1.0u ng=1
MP0 Y n VDD VDD sg13_hv_pmos w=1.8u l=1.0u ng=1
.ENDS
