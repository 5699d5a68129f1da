* wr33_schmitt_2: X = A with hysteresis (Schmitt trigger), drive 2; the six-transistor stage of
* wr33_schmitt_1 at drive 1 (s = !A, feedback MN2 nx -> VDD and MP2 px -> VSS gated by s), then the
* output inverter X = !s as two parallel fingers
.SUBCKT wr33_schmitt_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 nx A VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN1 s A nx VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN2 VDD s nx VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP0 px A VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP1 s A px VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP2 VSS s px VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MN3 X s VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MN3b X s VSS VSS sg13_hv_nmos w=0.84u l=0.6u ng=1
MP3 X s VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
MP3b X s VDD VDD sg13_hv_pmos w=2.3u l=0.5u ng=1
.ENDS
