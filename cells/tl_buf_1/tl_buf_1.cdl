* tl_buf_1: buffer, drive 1 (X = A). The cell's own schematic, not derived from its layout.
* Two equal inverters (0.55 / 1.0 um) in one two-finger device per type, sharing
* their source column: n1 | gate 1 | source | gate 2 | X.
.SUBCKT tl_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
.ENDS
