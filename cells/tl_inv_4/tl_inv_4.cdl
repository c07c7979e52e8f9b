* tl_inv_4: inverter, drive 4. The cell's own schematic, not derived from its layout.
* One four-finger device per type (fingers 0.63 / 1.2 um); two output columns.
.SUBCKT tl_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.52u l=0.13u ng=4
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=4.8u l=0.13u ng=4
.ENDS
