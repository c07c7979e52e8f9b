* tl_hold2_1: hold-fix cell (X = A), four stages. The cell's own schematic, not derived from its layout.
* Stage 1: a minimum inverter, so the input capacitance is small.
* Stage 2: a narrow long-channel inverter (NMOS 0.2/2.32, PMOS 0.7/2.32) that slowly drives
* the gate of stage 3 (0.32/0.92, 1.36/0.92): most of the delay is stage 2's, whose node n1
* settles fast (a short, wide gate load), while n2, loaded by stage 3's smaller gate, comes
* to its rail soon enough after the output has switched that an edge after a hold of twice
* the cell's delay starts from the same state as one from rest (reports/history.md).
* Stage 4, a wide short inverter, drives the output with an edge a flip-flop input takes.
.SUBCKT tl_hold2_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.2u l=2.32u ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=0.7u l=2.32u ng=1
MN2 n3 n2 VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.92u ng=1
MP2 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.36u l=0.92u ng=1
MN3 X n3 VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP3 X n3 VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
.ENDS
