* tl_pdly2_1: programmable delay, 2-bit binary select (X = A; S1 S0 the code, S1 the more
* significant; each code one step slower than the one below). The cell's own schematic, not
* derived from its layout.
* The stages of tl_pdly3_1 with two select fingers a stack (S0's from VDD, then S1's, then
* the input finger):
* - n0, na: two inverters (na = A). n0's PMOS (0.45 um) puts its switching point near VDD/2.
* - Stage A (n1): a PMOS stack from VDD, all fingers gated by na; a minimum NMOS pulls n1
*   down. A short PMOS switch across each select finger, gated by its bit, shorts the finger
*   when the bit is 0; a reset PMOS from each inner node (a1, a2) to VDD, gated by n0, holds
*   the nodes at VDD while the stack is cut off. A rising delays the rise of n1.
* - n2, n3: two inverters (n3 = not A, squared up).
* - Stage B (n4): the same stack gated by n3, its resets gated by n2: A falling delays the
*   rise of n4.
* - n5 to n7 and X: four inverters that square n4 up (X = A).
* Finger lengths (S0 0.375, S1 0.69, input 0.2 um) give steps of 1 and 2 units of about 150 ps
* at typical on the extracted layout; n5's PMOS (0.6 um) loads n4 as n1 is loaded, so that both
* stacks take the same step.
.SUBCKT tl_pdly2_1 A S0 S1 X VDD VSS
*.PININFO A:I S0:I S1:I X:O VDD:B VSS:B
MN0 n0 A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP0 n0 A VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MN1 na n0 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP1 na n0 VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MPA0 a1 na VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.375u ng=1
MPA1 a2 na a1 VDD sg13_lv_pmos m=1 w=0.15u l=0.69u ng=1
MPA3 n1 na a2 VDD sg13_lv_pmos m=1 w=0.15u l=0.2u ng=1
MPA4 a1 S0 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPA5 a2 S1 a1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPA7 a1 n0 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPA8 a2 n0 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNA n1 na VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN2 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP2 n2 n1 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN3 n3 n2 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP3 n3 n2 VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MPB0 b1 n3 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.375u ng=1
MPB1 b2 n3 b1 VDD sg13_lv_pmos m=1 w=0.15u l=0.69u ng=1
MPB3 n4 n3 b2 VDD sg13_lv_pmos m=1 w=0.15u l=0.2u ng=1
MPB4 b1 S0 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPB5 b2 S1 b1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPB7 b1 n2 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPB8 b2 n2 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNB n4 n3 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN5 n5 n4 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP5 n5 n4 VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN6 n6 n5 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP6 n6 n5 VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN7 n7 n6 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP7 n7 n6 VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN8 X n7 VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=2
MP8 X n7 VDD VDD sg13_lv_pmos m=1 w=1.47u l=0.13u ng=1
.ENDS
