* wr33_fill_2: no devices; rails only
.SUBCKT wr33_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
