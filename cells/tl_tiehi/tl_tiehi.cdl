* tl_tiehi: tie-high. The cell's own schematic, not derived from its layout. The diode-connected NMOS holds n1 at
* VSS; the PMOS it drives holds H at VDD. No gate is connected straight to a rail.
.SUBCKT tl_tiehi H VDD VSS
*.PININFO H:O VDD:B VSS:B
MN0 n1 n1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 H n1 VDD VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
.ENDS
