* tl_inv_1: inverter, drive 1. The cell's own schematic, not derived from its layout.
.SUBCKT tl_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
.ENDS
