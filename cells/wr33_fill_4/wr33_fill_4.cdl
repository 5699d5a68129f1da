* wr33_fill_4: no devices; rails only
.SUBCKT wr33_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
