* wr33_fill_1: no devices; rails only
.SUBCKT wr33_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
