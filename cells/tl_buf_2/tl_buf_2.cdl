* tl_buf_2: buffer, drive 2 (X = A). The cell's own schematic, not derived from its layout.
* One three-finger device per type (fingers 0.63 / 1.2 um): the first finger is the
* input inverter, the other two the output inverter; they share the source column
* between them: n1 | gate 1 | source | gate 2 | X | gate 3 | source.
.SUBCKT tl_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=1.26u l=0.13u ng=2
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=2.4u l=0.13u ng=2
.ENDS
