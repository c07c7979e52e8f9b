* tl_tielo: tie-low. The cell's own schematic, not derived from its layout. The diode-connected PMOS holds n1 at
* VDD; the NMOS it drives holds L at VSS. No gate is connected straight to a rail.
.SUBCKT tl_tielo L VDD VSS
*.PININFO L:O VDD:B VSS:B
MN0 L n1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 n1 n1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
.ENDS
