* the inverter's file holding another cell's subcircuit
.SUBCKT wr33_inv_2 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
