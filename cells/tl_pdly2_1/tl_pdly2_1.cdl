* tl_pdly2_1: programmable delay, 2-bit binary select (X = A; S1 S0 the code, S1 the more
* significant; each code one step slower than the one below). The cell's own schematic,
* not derived from its layout.
* Stage 1 (n0): a small inverter, so A's input capacitance is small; its PMOS (0.4 um)
* puts its switching point near VDD/2, so that at slow input edges the rise and fall
* delays stay together and neighbouring codes do not overlap.
* Stage 2 (n1): a starved inverter. Its pull-down and its pull-up are each a stack of four
* fingers, all gated by n0 (NMOS 0.15/0.9 um, PMOS 0.15/0.25 um): three unit fingers from
* the rail and the input finger next to n1. A short switch across each unit finger shorts
* it out: the middle unit's switch is S0's, the two outer units' are S1's, so S1 adds two
* units and S0 one (the outer units weigh about as much together as two middle ones).
* Code 0 has every switch on (the shortest stack), code 3 none. The PMOS switches take S0
* and S1 (on when low), the NMOS switches their inverses s0b and s1b.
* Stages 3 to 6: inverters that square the slow edge of n1 up again, the last one the
* output.
.SUBCKT tl_pdly2_1 A S0 S1 X VDD VSS
*.PININFO A:I S0:I S1:I X:O VDD:B VSS:B
MN0 n0 A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP0 n0 A VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MN1 s0b S0 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP1 s0b S0 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN2 s1b S1 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP2 s1b S1 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MN3 nc1 n0 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.9u ng=1
MN4 nc2 n0 nc1 VSS sg13_lv_nmos m=1 w=0.15u l=0.9u ng=1
MN5 nc3 n0 nc2 VSS sg13_lv_nmos m=1 w=0.15u l=0.9u ng=1
MN6 n1 n0 nc3 VSS sg13_lv_nmos m=1 w=0.15u l=0.9u ng=1
MN7 nc1 s1b VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN8 nc2 s0b nc1 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN9 nc3 s1b nc2 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP3 pc1 n0 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.25u ng=1
MP4 pc2 n0 pc1 VDD sg13_lv_pmos m=1 w=0.15u l=0.25u ng=1
MP5 pc3 n0 pc2 VDD sg13_lv_pmos m=1 w=0.15u l=0.25u ng=1
MP6 n1 n0 pc3 VDD sg13_lv_pmos m=1 w=0.15u l=0.25u ng=1
MP7 pc1 S1 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP8 pc2 S0 pc1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP9 pc3 S1 pc2 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN10 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP10 n2 n1 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN11 n3 n2 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP11 n3 n2 VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN12 n4 n3 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP12 n4 n3 VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN13 X n4 VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP13 X n4 VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
.ENDS
