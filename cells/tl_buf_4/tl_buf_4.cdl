* tl_buf_4: buffer, drive 4 (X = A). The cell's own schematic, not derived from its layout.
* A one-finger inverter (0.63 / 1.47 um, the widest the row holds) drives a four-finger
* output inverter (fingers 0.63 / 1.0 um).
.SUBCKT tl_buf_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=2.52u l=0.13u ng=4
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=4.0u l=0.13u ng=4
.ENDS
