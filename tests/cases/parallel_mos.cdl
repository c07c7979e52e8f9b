* par: MN0 and MN1 in parallel (one L, the same gate, bulk and source/drain pair, MN1 with
* drain and source written the other way round), MN2 on the same nets with another L; for
* tests/test_lvs_damage.py (the fault makers' parallel-group rule).
.SUBCKT par A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN1 VSS A Y VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.5u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
.ENDS
