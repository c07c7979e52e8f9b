* tl_inv_2: inverter, drive 2. The cell's own schematic, not derived from its layout.
* One two-finger device per type (fingers 0.63 / 1.2 um) sharing the output column.
.SUBCKT tl_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.26u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.4u l=0.13u ng=2
.ENDS
