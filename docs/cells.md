# Cell design notes

How each cell is built and why, with the figures that sized it.

## The cells

| cell | what | sites | area um2 | kit peer (um2) |
|---|---|---|---|---|
| `tl_inv_1` | inverter, drive 1 | 3 | 4.84 | sg13g2_inv_1 (5.44) |
| `tl_inv_2` | inverter, drive 2: one two-finger device per type, 2x0.63/2x1.2, sharing the output column | 4 | 6.45 | sg13g2_inv_2 (7.26) |
| `tl_inv_4` | inverter, drive 4: one four-finger device per type, 4x0.63/4x1.2 | 6 | 9.68 | sg13g2_inv_4 (10.89) |
| `tl_buf_1` | buffer, drive 1: two equal inverters 0.55/1.0 in one two-finger device per type, sharing their source | 4 | 6.45 | sg13g2_buf_1 (7.26) |
| `tl_buf_2` | buffer, drive 2: inverter 0.63/1.2 into a two-finger inverter 2x0.63/2x1.2, all in one three-finger device per type | 5 | 8.06 | sg13g2_buf_2 (9.07) |
| `tl_buf_4` | buffer, drive 4: inverter 0.63/1.47 into a four-finger inverter 4x0.63/4x1.0 | 8 | 12.90 | sg13g2_buf_4 (14.52) |
| `tl_dly2_1` | 2-stage delay gate, about 140 ps at typical (below) | 5 | 8.06 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_dly4_1` | 4-stage delay gate, about 1 ns at typical (below) | 11 | 17.74 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_dly6_1` | 6-stage delay gate, about 1.8 ns at typical (below) | 16 | 25.80 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_hold1_1` | hold-fix cell, the shorter step: 0.86 ns minimum at fast -40 C (below) | 12 | 19.35 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_hold2_1` | hold-fix cell, the longer step: 1.59 ns minimum at fast -40 C (below) | 15 | 24.19 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_pdly2_1` | programmable delay, 2-bit binary select S1 S0, one step a code (below) | 32 | 51.61 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_pdly3_1` | programmable delay, 3-bit binary select S2 S1 S0, one step a code (below) | 40 | 64.51 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_tiehi` | tie-high (H = 1): diode-connected NMOS 0.30/0.13 holds n1 at VSS, PMOS 0.70/0.13 drives H | 3 | 4.84 | sg13g2_tiehi (7.26) |
| `tl_tielo` | tie-low (L = 0): diode-connected PMOS 0.30/0.13 holds n1 at VDD, NMOS 0.30/0.13 drives L | 3 | 4.84 | sg13g2_tielo (7.26) |
| `tl_tap` | well/substrate tap | 2 | 3.23 | |
| `tl_fill_1`, `tl_fill_2`, `tl_fill_4` | fillers of one, two, four sites (rails, NWell, pSD) | 1, 2, 4 | 1.61, 3.23, 6.45 | |

`tl_dly4_1` is built for delay per area. Stage 1 is a minimum inverter (0.15/0.15), so
the input capacitance is half the kit cell's; it drives the long gate of stage 2, a
long-channel inverter (NMOS 0.63/1.78, PMOS 1.47/1.5) whose weak, slow edge charges
the wide gate of stage 3; stages 3 and 4 (0.63/1.47, one two-finger PCell per type,
sharing their source) are short and wide, so the output edge comes back as sharp as
the kit cell's. A long channel gives delay in proportion to its length at a cost in
width that is the same length, and the stage-2 load (a wide, short gate) costs no width
at all, as the row's height holds it; the kit cell instead spreads its delay over two
0.5 um stages. The PMOS of stage 2 is kept shorter than its NMOS so that n2 rises fast
enough for an output rise no slower than the kit's at every corner. Extracted, 50 ps
input, 5 fF: 987 ps at typical, 55.7 ps/um2 (the kit cell: 432 ps, 26.5 ps/um2).

`tl_dly6_1` puts two long stages in a row: the minimum stage 1 drives the long gate of
stage 2, a narrow long-channel inverter (NMOS 0.15/1.105, a dogbone; PMOS 0.6/1.105),
which drives the long, wide gate of stage 3 (0.63/1.105, 1.47/1.105); stages 4 to 6 are
wide and short (one finger, then a two-finger pair as in `tl_dly4_1`). A long stage
loading a long gate gives a delay that grows with the product of the two lengths while
the width grows with their sum; the narrow stage 2 has the more resistance and puts the
less load on stage 1. Extracted, 50 ps, 5 fF: 1.83 ns at typical (1734/1932 ps rise/fall),
2.98 ns slow, 1.26 ns fast; 71.0 ps/um2 (2.7 times the kit cell's); output edges 42/46 ps
against the kit cell's 71/73, input capacitance 0.91 against 1.93 fF. Its `settle_ns` is 6:
at slow, after a fast input edge, the tails of stages 2 and 3 still move the next fall
delay by 0.5 % at 5 ns and by under 0.1 % at 6 (the kit comparison gives a cell's peer
its window too).

`tl_dly2_1` is the short one, and the one figure it cannot reach is the delay per area.
With two stages the output inverter sees stage 1's edge itself: at 5 fF its output edge
is about a third of its input edge (0.63/1.47, 200 ps in: 74 ps out), so an output edge
as sharp as the kit delay gate's (`sg13g2_dlygate4sd3_1`: 71/73 ps at typical) bounds
stage 1 to about 130 ps whatever its area. A long first stage would also load the input (its gate is the input); a
current-starved one (long devices in series, their gates on internal nodes, not the
input) keeps the input small, but not the edge: schematic sweeps of starved stages with
feedback from X through the input devices, a threshold-detector inverter, or a Schmitt
trigger for stage 2 all gave output edges of 0.4 to 0.6 times their delay, no better
than two plain inverters. So the cell is the smallest that holds two columns, five
sites: stage 1 NMOS 0.15/0.3 (dogbone) and PMOS 0.3/0.16, drain-aligned, into a 0.63/1.47
short output inverter. Extracted, 50 ps, 5 fF: 143 ps at typical (133/154 ps), 226 ps
slow, 97 ps fast; 17.8 ps/um2, 0.67 times the kit gate's 26.5 (`UNMET.md`); output edges
68/71 ps (typ), 112/113 (slow), 45/48 (fast) against the kit cell's 71/73, 116/117,
47/51; input capacitance 1.45 against 1.93 fF. The kit's nearest gate in delay is
`sg13g2_dlygate4sd1_1` (172 ps in 14.52 um2, 11.9 ps/um2; 52/41 ps edges at typical),
but the sweeps found no two-stage gate within its input capacitance (one- or two-finger
output stage) with its edges at all three corners, so the peer is the kit delay gate
whose edge and input capacitance the cell keeps, `sg13g2_dlygate4sd3_1`.

No gate of a tie cell touches a rail. Each output width is the narrowest (0.05 um
steps, ngspice sweep at slow) whose drop at 1 uA stays at 4 mV or less, 2.5 times inside
the 10 mV limit; the site count, not the widths, sets the area.

## Hold-fix cells

`tl_hold1_1` and `tl_hold2_1` (`hold_fix = true` in their `.toml`) are buffers to the
tools (X = A, Liberty function "A"). Four stages (`TL.hold_stages`, drawn by
`TL::Cell#chain`, which `tl_dly4_1` and `tl_dly6_1` use too): a minimum inverter
(0.15/0.15, so the input is about 1.05 fF), a narrow long-channel inverter (NMOS 0.15/L, a
dogbone; PMOS 0.45/L) that slowly drives the long, wide gate of the third (0.63/L,
1.47/L), and a wide short output inverter (0.63/1.47). A long stage loading a long gate
gives a delay that grows with L x L while the width grows with 2 L, so the delay per area
grows with the cell: `tl_hold1_1` has L = 0.9 um in 12 sites, as long as its sites allow.
The stage 2 PMOS (0.45) makes its rise about as slow as the NMOS's fall, which raises the
smaller of the two, the one a hold fix can count on.

`tl_hold2_1` had the same plan with L = 1.38 um in 14 sites, and missed the history gate
(`SPEC.md` section 7, S30) at slow: its rise after a hold of twice its delay was 2.95 %
faster than from rest (4234 against 4363 ps). When A falls, stage 3 switches late and X
crosses while n2 is still about 250 mV above VSS; n2 then comes down with a time constant of
about 1.4 ns (the stage 3 PMOS gate in inversion, 27.5 fF, on the 0.15/1.38 NMOS), and is
still 28 mV up when the next edge comes 8.2 ns later, which starts n2's slow rise ahead
(design runs outside the tree on the schematic, slow). It is now 15 sites: stage 2 longer
and wider (NMOS 0.2/2.32, PMOS 0.7/2.32), stage 3 shorter and narrower (0.32/0.92,
1.36/0.92). Most of the delay is now stage 2's, whose input n1 settles fast (its load a
short, wide gate), and n2, loading a smaller gate, comes to its rail sooner: after a 2x hold
every edge is within 1.2 % of the delay from rest at every corner (`reports/history.md`),
the delays from rest within 4 % of the 14-site cell's, the input capacitance no larger and
the output edges faster. Resizing within 14 sites met the gate by 0.25 % at most and gave up
8 % of the fall delay; a device that finishes n2's swing once the output has switched (a
stack gated by n3 and n1, or a keeper) slowed the output edge by 9 to 34 %.

The figure that sizes a hold fix is its minimum delay at fast -40 C (mos_ff, 1.32 V): the
smallest cell_rise or cell_fall of the fast Liberty over the whole table, per area. The
goal is 36 ps/um2 (`SPEC.md` section 8, G4 and G5; `reports/hold.md`, `trimlag/hold.py`):

| cell | min delay at fast ps | area um2 | ps/um2 |
|---|---|---|---|
| `tl_hold1_1` | 857 (cell_fall, 10 ps, 0.5 fF) | 19.35 | 44.3 |
| `tl_hold2_1` | 1588 (cell_fall, 10 ps, 0.5 fF) | 24.19 | 65.6 |
| `tl_dly2_1`, `tl_dly4_1`, `tl_dly6_1` | 68, 632, 1184 | 8.06, 17.74, 25.80 | 8.4, 35.6, 45.9 |
| `sg13g2_dlygate4sd1_1`, `sd2_1`, `sd3_1` (kit Liberty) | 79, 116, 240 | 14.52, 14.52, 16.33 | 5.4, 8.0, 14.7 |

Short steps of about 60 and 150 ps cannot meet that goal on this row: 60 ps at
36 ps/um2 is 1.67 um2, about one site, where a buffer takes at least three and the
two-stage `tl_dly2_1` reaches 8.4 ps/um2. 36 ps/um2 takes a long stage loading a long gate,
about 0.8 ns at fast, so the two steps are 0.86 and 1.59 ns (2.1 and 4.1 ns at slow). The
output edge stays one a flip-flop input takes: at slow, 40 ps in and 5 fF, 122/146 ps
(`tl_hold1_1`) and 180/177 ps (`tl_hold2_1`), well inside the blocks' 0.5 ns
max_transition. Their settle windows are 6 and 12 ns: at slow the next edge of `tl_hold2_1`
after a hold of three times its delay (about 13 ns) is within 0.05 % of its delay from
rest (`reports/history.md`).

OpenROAD's `repair_timing -hold` inserts one master for the whole repair: the buffer with
the most delay per area (its delay the smaller of rise and fall, driving its own input
capacitance, the least over the scenes, i.e. at fast), or a smaller one within 5 % of it;
`report_buffers` prints the choice. With the delay gates alone it chose `tl_dly6_1`
(45.9 ps/um2 by the Liberty); now it chooses `tl_hold2_1`, and `tl_hold1_1` is not within
5 % of it. Nothing steers it: no `dont_use`, no footprint.

## Programmable delays

`tl_pdly2_1` (X = A; S1 S0 a binary code, S1 the more significant; `select = ["S1", "S0"]`
in its `.toml`) and `tl_pdly3_1` (S2 S1 S0, S2 the most significant) are one step slower a
code, code 0 the shortest. Their delays, step, DNL and INL at typical, slow and fast are in
`reports/pdly.md`; their delays after a held input in `reports/history.md`; beside the kit's
delay gate at the first and the last code in `reports/kit_compare.md`.

### Two starved stages of one kind, their inner nodes reset

Each edge of A is delayed by its own starved inverter, and both are starved in the
pull-up by the same PMOS stack:

- n0, na: two inverters (na = A). n0's PMOS (0.45 um against its NMOS's 0.15) puts its
  switching point near VDD/2, so that at the slowest input edge of the tables (1.5 ns) the
  rise and fall delays stay together.
- stage A (n1): a PMOS stack from VDD, every finger gated by na: one select finger a bit
  (bit 0's next to VDD, the most significant bit's last), then the input finger (0.2 um)
  next to n1; a minimum NMOS pulls n1 down. A short PMOS switch across each select finger
  (0.3/0.13 um), gated by its bit, shorts the finger when the bit is 0. A reset PMOS from
  each inner node to VDD (0.15/0.13 um), gated by n0, holds the nodes at VDD while the
  stack is cut off and lets go before na falls. A falling delays the rise of n1.
- n2, n3: two inverters (n3 = not A, squared up).
- stage B (n4): the same stack gated by n3, its resets gated by n2: A rising delays the rise
  of n4.
- n5, n6, n7 and X: four inverters that square n4 up; X's NMOS is two fingers (0.8 um).

So every step is the channel of PMOS fingers, on both edges and at every corner, and no
node of a cut-off stack floats: whatever A did before, each edge starts from the same state
(the inner nodes at VDD). A select change with A steady moves no charge either: a stack
that conducts holds every node of it at VDD, and a cut-off one has its resets on (the
glitch bench: `reports/pdly.md`).

Finger lengths (the cells' schematics): `tl_pdly3_1` S0 0.355, S1 0.73, S2 1.27 um;
`tl_pdly2_1` S0 0.375, S1 0.69 um; input fingers 0.2 um. They were set on the extracted
netlists (design runs outside the flow, `python3 -m trimlag.flow --cell
tl_pdly3_1,tl_pdly2_1 --no-block` for the netlists; the same 40 ps, 5 fF, 50 % points as the
report point): each bit's weight taken as the mean delay of the codes with it less the mean
of those without, each finger scaled until its bit weighed 1, 2 or 4 units of 150 ps. On the
cells' extracted netlists (these design runs; the cells' own figures are those of the
reports):

| cell | corner | LSB rise / fall ps | worst DNL rise / fall |
|---|---|---|---|
| `tl_pdly3_1` | typ | 152.5 / 151.5 | 0.261 / 0.251 |
| `tl_pdly3_1` | fast | 97.6 / 92.7 | 0.290 / 0.275 |
| `tl_pdly2_1` | typ | 149.2 / 151.4 | 0.024 / 0.040 |
| `tl_pdly2_1` | fast | 92.5 / 89.8 | 0.013 / 0.047 |

On the extracted layout n1 (stage A's output) carries more wiring and junction than n4, and
with equal inverters after the two stages the fall step came out 1.24 times the rise step
(207 against 167 ps at typical, lengths as sized on the schematic), and neighbouring codes
overlapped. A stage's step grows with its output node's load (n4's capacitance 1.5 times:
the rise step 167 -> 200 ps), so n5's PMOS is 0.6 um: n4 is then loaded as n1 is and the
two steps agree within 1 % at typical (n6's PMOS is 0.6 um too, so that the two share one
Activ strip). At the table's four corner points and the report point (10 ps and 1.5 ns input,
0.5 and 100 fF; 40 ps, 5 fF), each corner, on the cells' extracted netlists, the slower edge
of each code stayed faster than the faster edge of the next by at least 55 ps at fast, 111
at typical and 138 at slow (`tl_pdly3_1`; `tl_pdly2_1` 70, 125, 216), and the worst DNL was
0.30 LSB (`tl_pdly2_1` 0.062).

Sizing on the schematic alone (a script outside the tree, typ, 40 ps, 5 fF): of the six
orders of the three select fingers, bit 0's next to VDD then bit 1's then bit 2's gave the
smallest DNL once each finger was scaled to its weight (0.27 to 0.33 LSB at the three
corners; the worst order 0.58); the bits do not add exactly (a finger's step depends on the
others in the stack), which sets the DNL that is left.

Alternatives that were simulated and left:

- one stack a side (an NMOS pull-down stack and a PMOS pull-up stack, both gated by n0), as
  the cells were first built: a cut-off stack's inner nodes float, and the charge its
  fingers' channels leave on them decays over far more than a clock period, so every code
  but 0 was faster after a short hold: up to 15.5 % on the fall at slow after a hold of
  twice its own delay, the periodic DNL 0.80 LSB (`reports/history.md` as it stood at
  fd4fe2b). A reset on each inner node removed the memory (within 0.8 % after a 2x hold),
  but then the NMOS steps (fall) and the PMOS steps (rise) scaled apart over the corners,
  rise LSB over fall LSB 1.17 at slow and 0.91 at fast, and neighbouring codes overlapped at
  slow and fast whatever the lengths; built into `tl_pdly3_1` that cell also took 46 sites.
- the select fingers gated by a constant (always on, as resistors) and only the input
  finger switching: no node floats, but a finger's channel, held at VDD, is a store of
  charge that the output takes at once when the input finger turns on; the step of a finger
  stopped growing past about 1 um (29, 55 and 133 ps at most in the three places of the
  stack), far short of seven steps of 100 ps.
- switches 0.15 um wide gave a DNL 0.04 LSB smaller on the schematic and 0.5 um ones 0.1
  larger; the switches are 0.3 um as laid out.
- structures with a selector (a tapped chain into a 4:1 or 8:1 selector, binary-weighted
  stages with bypasses) are monotonic by construction, but the selector alone is about the
  size of the kit's `sg13g2_mux4_1`.

`tl_pdly3_1` is 40 sites (64.51 um2, within G10's 65 um2); a cell wider than 41 sites
breaks LU.a at a row's start in the abutment array. `tl_pdly2_1` is 32 sites (51.61 um2,
against G9's 27 um2: `UNMET.md`): its 32 devices' PMOS fill two tiers of the NWell from
end to end.

### Layout

Both cells are drawn by one generator, `ruby/pdly.rb` (`TL.pdly`), from their bit count and
finger lengths; each cell's `.rb` holds its lengths and its `SELECT_LINE` (each bit's select
pin) and calls it. Left to right: the input block (n0, na and n2's inverters, stage A's
pull-down), the two stages, the output block (stage B's pull-down, n3's inverter, n5 to X).
The upper PMOS tier holds both stacks in one Activ strip mirrored about their shared VDD
column, each stack's gates joined by a GatPoly strap under the VDD rail; the lower tier under
each stack holds its switches and resets as chains of single-finger PMOS, each column joined
to its stack column by a Metal1 jog between the tiers, the resets' gates on a GatPoly lane
between the tiers. Each bit's two switch gates meet in a GatPoly U under the lower tier; the
pins S0 and S1 are Metal1 bars across the two inner U's, each with its contact on the U of
the bit `SELECT_LINE` gives it. The planted fault F1 (`SPEC.md` section 6) is a copy of
`tl_pdly3_1`'s source with S0's and S1's entries exchanged (`tests/select_swap.py`).
