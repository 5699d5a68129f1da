* wr33_tielo: Y = 0, tie-low; diode-connected PMOS biases the NMOS pull-down gate
.SUBCKT wr33_tielo Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 Y n VSS VSS sg13_hv_nmos w=0.84u l=1.0u ng=1
MP0 n n VDD VDD sg13_hv_pmos w=1.8u l=1.0u ng=1
.ENDS
