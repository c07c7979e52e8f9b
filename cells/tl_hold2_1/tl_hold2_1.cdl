* tl_hold2_1: hold-fix cell (X = A), four stages. The cell's own schematic, not derived from its layout.
* Stage 1: a minimum inverter, so the input capacitance is small.
* Stage 2: a narrow long-channel inverter (NMOS 0.15/1.38, PMOS 0.45/1.38) that slowly drives
* the long, wide gate of stage 3 (0.63/1.38, 1.47/1.38): the delay grows with the product of
* the two lengths while the width grows with their sum. Stage 4, a wide short inverter,
* drives the output with an edge a flip-flop input takes.
.SUBCKT tl_hold2_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.38u ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=0.45u l=1.38u ng=1
MN2 n3 n2 VSS VSS sg13_lv_nmos m=1 w=0.63u l=1.38u ng=1
MP2 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.47u l=1.38u ng=1
MN3 X n3 VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP3 X n3 VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
.ENDS
