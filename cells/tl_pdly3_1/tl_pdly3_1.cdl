* tl_pdly3_1: programmable delay, 3-bit binary select (X = A; S2 S1 S0 the code, S2 the most
* significant; each code one step slower than the one below). The cell's own schematic, not
* derived from its layout.
* Two starved stages, one for each edge of A, both starved in the pull-up by the same PMOS
* stack, so that the rise and fall steps come from one kind of device and follow each other
* over the corners:
* - n0, na: two inverters (na = A). n0's PMOS (0.45 um) puts its switching point near VDD/2.
* - Stage A (n1): a PMOS stack from VDD, all fingers gated by na: S0's finger, S1's, S2's,
*   then the input finger next to n1; a minimum NMOS pulls n1 down. A select finger adds its
*   delay when its bit is 1: a short PMOS switch across each finger, gated by the bit itself,
*   shorts it when the bit is 0. A reset PMOS from each inner node (a1 to a3) to VDD, gated by
*   n0, holds the nodes at VDD while the stack is cut off and lets go before na falls, so each
*   rise of n1 starts from the same state whatever A did before (no charge is left on a
*   floating node). A rising delays the rise of n1.
* - n2, n3: two inverters (n3 = not A, squared up).
* - Stage B (n4): the same stack gated by n3, its resets gated by n2: A falling delays the
*   rise of n4.
* - n5 to n7 and X: four inverters that square n4 up (X = A).
* Finger lengths (S0 0.355, S1 0.73, S2 1.27, input 0.2 um) give steps of 1, 2 and 4 units of
* about 150 ps at typical on the extracted layout; n5's PMOS (0.6 um) loads n4 as n1 is loaded
* (n1's wiring and junctions are the heavier), so that both stacks take the same step.
.SUBCKT tl_pdly3_1 A S0 S1 S2 X VDD VSS
*.PININFO A:I S0:I S1:I S2:I X:O VDD:B VSS:B
MN0 n0 A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP0 n0 A VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MN1 na n0 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP1 na n0 VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MPA0 a1 na VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.355u ng=1
MPA1 a2 na a1 VDD sg13_lv_pmos m=1 w=0.15u l=0.73u ng=1
MPA2 a3 na a2 VDD sg13_lv_pmos m=1 w=0.15u l=1.27u ng=1
MPA3 n1 na a3 VDD sg13_lv_pmos m=1 w=0.15u l=0.2u ng=1
MPA4 a1 S0 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPA5 a2 S1 a1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPA6 a3 S2 a2 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPA7 a1 n0 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPA8 a2 n0 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPA9 a3 n0 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNA n1 na VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MN2 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP2 n2 n1 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN3 n3 n2 VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP3 n3 n2 VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MPB0 b1 n3 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.355u ng=1
MPB1 b2 n3 b1 VDD sg13_lv_pmos m=1 w=0.15u l=0.73u ng=1
MPB2 b3 n3 b2 VDD sg13_lv_pmos m=1 w=0.15u l=1.27u ng=1
MPB3 n4 n3 b3 VDD sg13_lv_pmos m=1 w=0.15u l=0.2u ng=1
MPB4 b1 S0 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPB5 b2 S1 b1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPB6 b3 S2 b2 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MPB7 b1 n2 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPB8 b2 n2 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPB9 b3 n2 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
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
