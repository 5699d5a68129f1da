* wr33_tap: no devices; rails only, plus the pSD substrate tap (VSS) and n-well tap (VDD)
.SUBCKT wr33_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
