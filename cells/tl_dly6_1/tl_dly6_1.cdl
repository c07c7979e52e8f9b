* tl_dly6_1: 6-stage delay gate (X = A). The cell's own schematic, not derived from its layout.
* Stage 1: a minimum inverter (small input capacitance) driving the long gate of stage 2.
* Stage 2: a narrow long-channel inverter (NMOS 0.15/1.105, PMOS 0.6/1.105) that slowly
* drives the long, wide gate of stage 3 (0.63/1.105, 1.47/1.105): a long stage loaded by a
* long gate, so the delay grows with the product of the two lengths while the width grows
* with their sum. Stages 4 to 6 are wide, short inverters that square the edge up again.
.SUBCKT tl_dly6_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.105u ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=0.6u l=1.105u ng=1
MN2 n3 n2 VSS VSS sg13_lv_nmos m=1 w=0.63u l=1.105u ng=1
MP2 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.47u l=1.105u ng=1
MN3 n4 n3 VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP3 n4 n3 VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
MN4 n5 n4 VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP4 n5 n4 VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
MN5 X n5 VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP5 X n5 VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
.ENDS
