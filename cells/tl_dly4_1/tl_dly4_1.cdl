* tl_dly4_1: 4-stage delay gate (X = A). The cell's own schematic, not derived from its layout.
* Stage 1: a minimum inverter (small input capacitance) driving the long gate of
* stage 2, a long-channel inverter (NMOS l = 1.78 um, PMOS 1.5 um) that slowly drives
* the wide gate of stage 3; stages 3 and 4 are wide, short inverters that square the
* edge up again. The shorter PMOS keeps the output rise as sharp as the kit's.
.SUBCKT tl_dly4_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.63u l=1.78u ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=1.47u l=1.5u ng=1
MN2 n3 n2 VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP2 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
MN3 X n3 VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP3 X n3 VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
.ENDS
