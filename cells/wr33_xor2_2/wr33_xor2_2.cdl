* wr33_xor2_2: X = A ^ B, drive 2; nor2 q = !(A | B) at drive 1, then a21oi X = !((A & B) | q) as two parallel fingers
.SUBCKT wr33_xor2_2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 q A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 q B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 q A p0 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP1 p0 B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MN2 X A n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2b X A n1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3 n1 B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3b n1 B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN4 X q VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN4b X q VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP2 p1 A VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP2b p1 A VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP3 p1 B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP3b p1 B VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP4 X q p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP4b X q p1 VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
.ENDS
