* wr33_dfrbp_1: positive-edge D flip-flop, active-low asynchronous reset, drive 1.
* Three cross-coupled NAND latches (the classic edge-triggered flop): s1..s4 the data and
* clock latches, qa/qb the output latch (qa = IQ, qb = IQN); RESET_B into s2, s4 and qb.
* Q = !qb, Q_N = !qa.
* In each NAND the first input listed is the device nearest the output.
.SUBCKT wr33_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
* s1 = !(s4 & s2)
MN0 s1 s4 a1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 a1 s2 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 s1 s4 VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP1 s1 s2 VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
* s2 = !(CLK & s1 & RESET_B)
MN2 s2 CLK b1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3 b1 s1 b2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN4 b2 RESET_B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP2 s2 CLK VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP3 s2 s1 VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP4 s2 RESET_B VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
* s3 = !(CLK & s2 & s4)
MN5 s3 CLK c1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN6 c1 s2 c2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN7 c2 s4 VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP5 s3 CLK VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP6 s3 s2 VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP7 s3 s4 VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
* s4 = !(D & s3 & RESET_B)
MN8 s4 D d1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN9 d1 s3 d2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN10 d2 RESET_B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP8 s4 D VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP9 s4 s3 VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP10 s4 RESET_B VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
* qa = !(s2 & qb)
MN11 qa s2 e1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN12 e1 qb VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP11 qa s2 VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP12 qa qb VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
* qb = !(s3 & qa & RESET_B)
MN13 qb s3 f1 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN14 f1 qa f2 VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN15 f2 RESET_B VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP13 qb s3 VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP14 qb qa VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
MP15 qb RESET_B VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
* Q = !qb
MN16 Q qb VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP16 Q qb VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
* Q_N = !qa
MN17 Q_N qa VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP17 Q_N qa VDD VDD sg13_hv_pmos w=1.8u l=0.5u ng=1
.ENDS
