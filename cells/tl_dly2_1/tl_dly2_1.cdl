* tl_dly2_1: 2-stage delay gate (X = A). The cell's own schematic, not derived from its layout.
* Stage 1: a small, slow inverter (NMOS 0.15/0.3, PMOS 0.3/0.16) whose gate is the input;
* stage 2: a wide, short output inverter. The output inverter sees stage 1's edge, so
* stage 1 is only as slow as lets the output edge stay as sharp as the kit delay gate's.
.SUBCKT tl_dly2_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.3u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.16u ng=1
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
.ENDS
