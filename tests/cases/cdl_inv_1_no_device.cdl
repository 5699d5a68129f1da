* wr33_inv_1 with its ports but every device line deleted
.SUBCKT wr33_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
