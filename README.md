# trim-lag

Delay, hold-fix and programmable-delay cells for the IHP SG13G2 130 nm open kit,
on a dense row template of 8 tracks (3.36 um), characterised from -40 to 125 C, with a
150 C corner and a one-page datasheet per cell. Two hold-fix cells that OpenROAD's
`repair_timing -hold` picks on its own close hold in a routed block (`reports/hold.md`).

## Two commands

On a fresh machine with the kit (`$PDK_ROOT/ihp-sg13g2`) and the tools on PATH
(klayout, magic, netgen, ngspice, openroad, sta, iverilog with vvp), with Python 3.11:

    make          # build every cell from source and sign the library off; views -> lib/
    make test     # the tests CI runs (.ci/run calls this, then prints UNMET.md)

Both create `.venv` and install what the project imports (`requirements.txt`:
jinja2, liberty-parser, pytest, matplotlib, and the `klayout` module from PyPI).
`make CELL=tl_inv_1` narrows a build. Two more, run after `make` when cells change:

    make hot         # the 150 C corner: lib/tl_hot_1p08V_150C.lib and nothing else
    make datasheets  # one page a cell: build/datasheets/<cell>.pdf, lib/datasheets/<cell>.md

`make hot` signs the cells off as `make` does and characterises them at mos_ss, 1.08 V,
150 C, but writes only that Liberty (`trimlag.flow --liberty-only`): no kit comparison, no
Verilog or LEF, no block, so the typ/slow/fast views and `reports/` stay as they are.
`make datasheets` reads `lib/` (all four Liberty files, `tl_cells.lef`) and `make`'s
`build/cells/` and `build/ext/`; it takes about 13 s.

`make` leaves every cell GDS (`build/cells/`), each cell between two tap cells and the
abutment array (`build/rows/`), the extracted netlists (`build/ext/`) and the routed
block GDS with its netlist (`build/block/`) and the hold block's (`build/hold/`, the
buffer-only repair in `build/hold_buf/`). Nothing under `build/` is committed.

## Layout of the repository

| path | what |
|---|---|
| `template/template.tsv` | the row template: height, site, rails, pin tracks, NWell and pSD edges (the tap's too), tap distance |
| `template/block.tsv` | the test blocks' stated spec: SDC, derates, limits, corner pairs (Liberty corner with RC set), RC sets; the hold block's clock and min/max delays (`hold_` rows) |
| `cells/<name>/` | `<name>.cdl` (hand-written schematic), `<name>.rb` (KLayout Ruby layout), `<name>.toml` (class, function) |
| `ruby/tl.rb`, `ruby/place.rb` | shared layout code (template, kit rules and layers, drawing helpers), row placement |
| `trimlag/` | Python drivers: layout, drc, lvs, extract, characterise, verify, liberty, lef, verilog, vsim, xor, compare, order, block, blockspec, hold, holdblock, faults, datasheet, flow |
| `lib/` | committed views: `tl_cells.lef`, `tl_site.lef`, `tl_tracks.tcl`, Liberty per corner (typ, slow, fast from `make`; hot from `make hot`), `tl_cells.v` |
| `lib/datasheets/<cell>.md` | each cell's datasheet as tables (`make datasheets`); the one-page PDF is `build/datasheets/<cell>.pdf`, not committed |
| `reports/kit_compare.md` | each cell beside its kit peer (`kit_peer` in its `.toml`) after extraction, typ/slow/fast |
| `reports/block.md` | the routed block: size, cell counts, DRC/LVS, STA against SPICE after extraction, worst path a scene |
| `reports/hold.md` | minimum delay at fast -40 C of the hold-fix cells and delay gates beside the kit's delay gates; the hold block: what `repair_timing -hold` inserted, slacks, against the buffer-only repair |
| `tests/` | pytest; `tests/cases/` inputs the project writes, `tests/fixtures/` files taken from elsewhere |
| `UNMET.md` | figures not yet met; CI prints it |

## Template

Row height 3.36 um (8 tracks of 0.42 um), site `tl_site` 0.48 um wide, rails 0.28 um
on Metal1. Cells are tapless: `tl_tap` (two sites) ties NWell to VDD and the substrate
to VSS. OpenROAD's `tapcell -distance 19.68` (`tap_distance`) puts a row's first tap
19.68 um from its start and the next every 39.36 um, the two rows that share an NWell
alternating, so each NWell and the substrate see a tie every 19.68 um: 2.4 % of an inner
row (the top and bottom rows, with no partner, get a tap every 19.68 um). 41 sites is
the most the kit's latch-up rule LU.a (20 um from P+ Activ to an n-tie) allows at a
row's start: a row whose first cell has P+ Activ at its edge passes the kit DRC with the
tap 41 sites on and fails LU.a at 42 (`tests/test_taps.py`). The tap's pSD is a band
along VDD from `tap_psd_y` (3.05 um; above its n+ tie), so pSD runs unbroken along the
shared VDD edge whatever sits diagonally in the next row; below the band the tap is a
notch of its own width in the row's pSD. The spine's tap was three sites every 15 um:
9.6 % of every row.

## Cells

| cell | what | sites | area um2 | kit peer (um2) |
|---|---|---|---|---|
| `tl_inv_1` | inverter, drive 1 | 3 | 4.84 | sg13g2_inv_1 (5.44) |
| `tl_inv_2` | inverter, drive 2: one two-finger device per type, 2x0.63/2x1.2, sharing the output column | 4 | 6.45 | sg13g2_inv_2 (7.26) |
| `tl_inv_4` | inverter, drive 4: one four-finger device per type, 4x0.63/4x1.2 | 6 | 9.68 | sg13g2_inv_4 (10.89) |
| `tl_buf_1` | buffer, drive 1: two equal inverters 0.55/1.0 in one two-finger device per type, sharing their source | 4 | 6.45 | sg13g2_buf_1 (7.26) |
| `tl_buf_2` | buffer, drive 2: inverter 0.63/1.2 into a two-finger inverter 2x0.63/2x1.2, all in one three-finger device per type | 5 | 8.06 | sg13g2_buf_2 (9.07) |
| `tl_buf_4` | buffer, drive 4: inverter 0.63/1.47 into a four-finger inverter 4x0.63/4x1.0 | 8 | 12.90 | sg13g2_buf_4 (14.52) |
| `tl_dly2_1` | 2-stage delay gate, about 140 ps at typical (see below) | 5 | 8.06 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_dly4_1` | 4-stage delay gate, about 1 ns at typical (see below) | 11 | 17.74 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_dly6_1` | 6-stage delay gate, about 1.8 ns at typical (see below) | 16 | 25.80 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_hold1_1` | hold-fix cell, the shorter step: 0.86 ns minimum at fast -40 C (see below) | 12 | 19.35 | sg13g2_dlygate4sd3_1 (16.33) |
| `tl_hold2_1` | hold-fix cell, the longer step: 1.65 ns minimum at fast -40 C (see below) | 14 | 22.58 | sg13g2_dlygate4sd3_1 (16.33) |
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
grows with the cell: L = 0.9 um in 12 sites and 1.38 um in 14, each as long as its sites
allow. The stage 2 PMOS (0.45) makes its rise about as slow as the NMOS's fall, which
raises the smaller of the two, the one a hold fix can count on.

The figure that sizes a hold fix is its minimum delay at fast -40 C (mos_ff, 1.32 V): the
smallest cell_rise or cell_fall of the fast Liberty over the whole table, per area. The
goal is 36 ps/um2 (`reports/hold.md`, `trimlag/hold.py`):

| cell | min delay at fast ps | area um2 | ps/um2 |
|---|---|---|---|
| `tl_hold1_1` | 857 (cell_fall, 10 ps, 0.5 fF) | 19.35 | 44.3 |
| `tl_hold2_1` | 1649 (cell_fall, 10 ps, 0.5 fF) | 22.58 | 73.0 |
| `tl_dly2_1`, `tl_dly4_1`, `tl_dly6_1` | 68, 632, 1184 | 8.06, 17.74, 25.80 | 8.4, 35.6, 45.9 |
| `sg13g2_dlygate4sd1_1`, `sd2_1`, `sd3_1` (kit Liberty) | 79, 116, 240 | 14.52, 14.52, 16.33 | 5.4, 8.0, 14.7 |

The issue's examples, about 60 and 150 ps, cannot meet that goal on this row: 60 ps at
36 ps/um2 is 1.67 um2, about one site, where a buffer takes at least three and the
two-stage `tl_dly2_1` reaches 8.4 ps/um2. 36 ps/um2 takes a long stage loading a long gate,
about 0.8 ns at fast, so the two steps are 0.86 and 1.65 ns (2.1 and 4.1 ns at slow). The
output edge stays one a flip-flop input takes: at slow, 40 ps in and 5 fF, 122/146 ps
(`tl_hold1_1`) and 187/216 ps (`tl_hold2_1`), well inside the blocks' 0.5 ns
max_transition. Their settle windows are 6 and 12 ns: at slow the tails of stages 2 and 3
move the next fall delay of `tl_hold2_1` by 1.7 % with 8 ns and 0.13 % with 11 ns.

OpenROAD's `repair_timing -hold` inserts one master for the whole repair: the buffer with
the most delay per area (its delay the smaller of rise and fall, driving its own input
capacitance, the least over the scenes, i.e. at fast), or a smaller one within 5 % of it;
`report_buffers` prints the choice. With the delay gates alone it chose `tl_dly6_1`
(45.9 ps/um2 by the Liberty); now it chooses `tl_hold2_1`, and `tl_hold1_1` is not within
5 % of it. Nothing steers it: no `dont_use`, no footprint.

## The hold block

`trimlag/holdblock.py` (`make` runs it after the test block; CI in `tests/test_holdblock.py`):
eight inputs `a0..a7`, each through one to three library cells (buffers, inverter pairs)
to `y0..y7`, one tie of each kind on ports of its own. Its constraints are the `hold_` rows
of `template/block.tsv`: a virtual clock of 10 ns, input delay 0.05 ns min and 0.5 max,
output delay -0.35 ns min (the output must hold 0.35 ns past the clock edge) and 0.5 max,
with the table's derates, limits and scenes. Every path misses hold at fast, by 0.19 to
0.26 ns. OpenROAD (one thread) places it on `tl_site` rows with `tl_tap` in every row, runs
`repair_timing -hold` with every trim-lag cell available (no `dont_use`), places again,
fills and routes; OpenRCX extracts it once a scene with the kit's rules of its RC set
(`libs.tech/librelane/openrcx`: typ nom, slow max, fast min; the platform's
`rcx_patterns.rules` has 0.38 to 0.49 of their capacitance, so it is not used); the DEF and
Verilog are written before the extraction, which drops the router's Metal2 min-area patches.
OpenSTA reads the three Liberty files and those SPEF files.

| | every cell available | `tl_buf_1` alone | no repair |
|---|---|---|---|
| buffer OpenROAD chose (`report_buffers`) | `tl_hold2_1` | `tl_buf_1` | |
| inserted | 8 `tl_hold2_1` | 51 `tl_buf_1` | none |
| inserted area um2 | 180.6 | 329.0 | 0 |
| worst hold slack at fast, before repair / after routing ns | -0.262 / +1.363 | -0.262 / +0.014 | -0.262 |
| worst setup slack at slow after routing ns | 4.03 | 7.85 | 8.68 |

So the hold-fix cell closes hold with one insertion a path and 0.55 times the area that
`tl_buf_1` (the library's best plain buffer at it) needs. The kit's delay gates cannot share
a block with our cells (3.78 against 3.36 um rows); by their Liberty minimum at fast
(`sg13g2_dlygate4sd3_1`, 240 ps in 16.33 um2) two a path, 261 um2, would do it. With the
delay gates alone OpenROAD had chosen `tl_dly6_1`: 8 of them, 206.4 um2. The main run is
kit DRC clean, matches in deep LVS, has a tap in all 11 rows, and its constraints and
each scene's Liberty and RCX rules read back as the table states them. Each path's delay at
fast after the repair, OpenSTA's min path (fast Liberty, the OpenRCX SPEF at `rc_min`, no
derate) against ngspice on Magic's flat extraction of the merged GDS (mos_ff, 1.32 V, -40 C,
the inputs driven as the SDC's min input delay says), agrees within 1.2 % on every path and
edge (1.75 to 2.09 ns, the hold-fix cell in each; gate 10 %, and a fast Liberty with its
delays scaled by 1.15 or 0.85 fails it). The copy without the repair step fails the hold
check. The test block's clock is now 20 ns: one of each cell
takes about 15 ns at slow, 6.5 of it in the two hold-fix cells.

## What the Liberty figures mean

Stated again in each Liberty header; `trimlag/characterise.py` measures them and
`trimlag/verify.py` re-measures them on a bench of its own.

- Delay 50 % in to 50 % out, transition 20-80 %; index_1 is the input's 20-80 % time
  (a linear ramp of index_1/0.6), index_2 the load; ns, pF, pJ, nW.
- Leakage of an input state: the power every source delivers at DC, VDD x (supply current
  + current into the inputs held high). The gate current of a high input counts, as in
  the kit's Liberty: its `sg13g2_inv_1` (typ) gives 82.5 pW with A high and 43.5 pW with
  A low; the cell's SPICE view on our bench gives 85.4 and 42.9 pW this way, and 59.7 pW
  with A high from the supply alone. cell_leakage_power is the mean over the states.
  `tl_inv_1`, A high / cell mean: 98.5 / 78.4 pW at fast (was 25.8 / 42.0 pW from the
  supply alone), 65.5 / 47.7 pW at typical (was 50.1 / 40.0).
- Pin capacitance of a table point: the charge the input source gives during its ramp
  (0-100 %) / VDD, the Miller charge of that time included; rise/fall_capacitance the
  mean over the 7x7 points, the ranges their min and max, capacitance the mean of rise
  and fall. Charge that flows after the input has settled does not load the driver's
  edge and is not counted (it was: 3.69 fF for `tl_inv_1` at typical, now 3.11 fF,
  range 2.55-3.69 fF). The kit's Liberty follows this method: its ranges move with
  slew and load as the ramp charge does. Candidates on `sg13g2_inv_1` at typical
  (fF, mean [min-max of rise] over our 7x7 grid), against its Liberty 2.87 (rise 2.92
  [2.58-3.27], fall 2.82):

  | method | Magic-extracted | kit SPICE view |
  |---|---|---|
  | charge over the whole edge window (the old one) | 4.18 [4.18-4.18] | 3.75 [3.75-3.75] |
  | charge during the ramp, 0-100 % (chosen) | 3.59 [3.00-4.18] | 3.21 [2.66-3.75] |
  | charge between input 20 % and 80 % / 0.6 VDD | 3.70 [2.95-4.95] | 3.32 [2.61-4.47] |
  | charge between input 10 % and 90 % / 0.8 VDD | 3.64 [2.98-4.48] | 3.26 [2.64-4.02] |
  | small-signal (AC, 1 MHz) at the resting state, low / high | 3.12 / 2.95 | 2.75 / 2.59 |

  Only the transient methods give a range, and the ramp charge is nearest the kit's in
  mean and in spread (kit max/min 1.27; ramp 1.41, 20-80 % 1.71, 10-90 % 1.52). The kit's
  figures lie below even the no-Miller end of any transient on our Magic extraction
  (2.95 fF), which adds 0.4 fF of input wiring, so the method is checked on the kit's own
  SPICE view: `test_capacitance_method_on_sg13g2_inv_1_within_15pct_of_the_kit`
  (the characteriser gives capacitance 3.20 vs 2.87, rise 3.23 vs 2.92, fall 3.17 vs
  2.82 fF: within 15 %; and leakage 85.4 / 42.9 pW vs 82.5 / 43.5: within 10 %).
- Internal energy of an edge: VDD x (charge from VDD + charge into VSS)/2 from the start
  of the input ramp until the cell has settled, less the load's C x VDD^2/2, less the
  static part of the same sum (VDD x (I_VDD + I_VSS)/2 at DC in the state after the edge)
  over that time. The rise and fall figures of a cycle add up to the supply energy less
  C x VDD^2, as supply-only accounting does, but each edge keeps its own short-circuit
  and internal-node energy instead of one edge carrying the input's gate charge into VDD
  as a negative figure.

## 150 C

`lib/tl_hot_1p08V_150C.lib` (`make hot`) is the slow corner's models and supply (mos_ss,
1.08 V) at 150 C, characterised like the others on the extracted netlists. CI does not
simulate it; it reads it: liberty-parser parses it and it states its corner (library name,
nom_voltage, nom_temperature, operating conditions); it holds every cell of the typ
Liberty and every attribute and group of the slow Liberty (and no other); every cell_rise
and cell_fall figure lies within 0.8 to 1.1 times the 125 C one (`liberty.HOTTER_BAND`:
25 C of mobility slow a delay by (423/398)^1.5 = 1.096 at most; the falling threshold can
speed short stages up, by up to 17 % here); OpenSTA times
a chain of two `tl_dly4_1` with it, slower than with the slow Liberty. At 40 ps and 5 fF
`tl_dly4_1` goes from 1436/1806 ps (rise/fall, slow, 125 C) to 1469/1866 ps at 150 C.
`tl_dly4_1` is 0.6 to 3.4 % slower at 150 C at every table point. The short cells do not
all slow down: at 1.08 V the drive current of mos_ss is near its temperature-independent
point, and `tl_inv_1`'s cell_rise is faster at 150 C at every table point (by 0.9 % at fast
input ramps, up to 12 % at a 1.5 ns ramp, where the moving switching threshold dominates),
`tl_buf_2`'s cell_rise and cell_fall at most points, `tl_dly2_1`'s at some (by up to 3 %):
neither corner bounds the other, and a 150 C sign-off needs the 150 C file.

## Datasheets

`make datasheets` (`trimlag/datasheet.py`) writes one A4 page a cell,
`build/datasheets/<cell>.pdf` (matplotlib), and the same figures as Markdown tables in
`lib/datasheets/<cell>.md` (committed; no picture). A datasheet holds:

- the function and pins (the `.toml`, the CDL, the typ Liberty's function), LEF class;
- its area (`lib/tl_cells.lef`) beside the kit peer's (`kit_peer` in the `.toml`, the
  kit's LEF) and their ratio;
- a picture of the layout (the cell GDS drawn by KLayout's `klayout.lay.LayoutView` with
  the kit's layer colours, `libs.tech/klayout/tech/sg13g2.lyp`), PDF only;
- input pin capacitance and leakage (the cell's and each input state's) at typ, slow,
  fast and hot;
- for each timing arc: cell_rise, cell_fall, rise_transition and fall_transition at
  input transition 40 ps (20-80 %) and loads 5, 20 and 50 fF at the four corners, read
  from the Liberty files in `lib/` at their own table points;
- the delay against temperature at typical process and voltage (mos_tt, 1.20 V): -40, 0,
  27, 85, 125 and 150 C at 40 ps and 5 fF, rise and fall, as a table and a plot, and the
  spread from -40 to 125 C (min, max, max - min, and that over the 27 C delay).
  One ngspice session a cell, one thread, on the extracted netlist, using the
  characterisation's own deck (`characterise.build_deck` with `temps`): the temperature is
  set with `option temp` after each reset, the deck's header at 27 C.

Tap, fillers and ties have no timing: their datasheet holds area, function or constant,
leakage (0 for tap and fillers, which have no transistors) and the picture.

At 40 ps and 5 fF, -40 to 125 C: `tl_inv_1` 45.7-46.3 ps rise, 46.9-48.2 ps fall (1.4 % and
2.6 % of its 27 C delay: at 1.20 V mos_tt sits near its temperature-independent point);
`tl_dly4_1` 833-1063 ps rise, 931-1280 ps fall (25 % and 33 %: its long-channel stage 2
and slow internal edges follow the mobility), 1101/1340 ps at 150 C.

In CI the temperature sweep is run again rather than kept: the whole step, sweeps and PDFs
of all nine cells, takes about 13 s on 2 jobs (one short transient a temperature, at one
table point), against about 8 min for the session, so the test session builds every
datasheet from the committed `lib/`, its own GDS and its own extracted netlists, and checks
that each PDF is one page with the layout image in it, that every cell of `lib/` (typ
Liberty and `tl_cells.lef`) has a datasheet and no other cell has one, that every Liberty
figure in the committed Markdown is within 1 % of the Liberty's, that the sweep's 27 C row
is within 5 % or 2 ps of the typ Liberty at the same table point (the Liberty is at 27 C;
the two come from the same bench, so they agree to the digit), that the spread rows follow
from the temperature table, and that the rebuilt Markdown equals the committed one (figures
within 1 % or 0.5 ps, the text between them exact). That the temperature really changes in
the sweep is checked too: `tl_dly4_1`'s 150 C row equals a deck whose header is at 150 C.

## Sign-off, as CI runs it

- Layout rebuilt from the Ruby sources (`klayout -b`, kit PCells `SG13_dev` nmos/pmos).
- Template Ruby checks (`ruby/template_checks.drc`, KLayout DRC DSL, via `trimlag/tplcheck.py`) on every cell, misses by rule: `TPL.boundary`, `TPL.rail`, `TPL.nwell`, `TPL.psd`, `TPL.pin_access`, `TPL.metal2` (only with `metal2 = "why"` in the `.toml`), `TPL.edge`.
- Kit DRC (`run_drc.py --no_density`) on each row cell between two tap cells and on an
  abutment array (three rows, every cell beside every cell and its mirror, rows flipped).
- Kit LVS on each logic cell (LEF class CORE, CORE TIEHIGH, CORE TIELOW) between two
  taps against the cells' own CDL. A tapless cell alone has floating bulks, so it is
  checked as it sits in a row.
- Magic extraction with parasitic C; ngspice at typical (mos_tt, 1.20 V, 27 C) and slow
  (mos_ss, 1.08 V, 125 C), one session per corner and one thread; the simulated logic
  must match the Verilog model; the tap cell gets a connectivity (DC) check of its ties.
- Tie DC test (`trimlag/tiedc.py`) on the extracted tie cells: with 1 uA drawn (pulled
  from H to VSS, pushed into L from VDD) the output stays within 10 mV of its rail at
  typical and slow. Tie cells have no timing arcs: Liberty function "1"/"0" and
  cell_leakage_power only; Verilog `assign H = 1'b1;` with an empty specify.
- Liberty regenerated and compared figure by figure with `lib/` (1 % or 0.5 ps); Verilog
  specify delays equal the Liberty; committed LEF equals the regenerated one and every
  LEF pin lies on its Metal1 shape.
- Every Liberty entry type re-measured on an independent bench (`trimlag/verify.py`,
  `tests/test_verify.py`): its own decks (the cell alone, one arc a deck, one DC deck a
  cell), ngspice writes the waveforms (`wrdata`) and every figure is computed in Python.
  At typical and slow, on the CI's extracted netlists, against the committed `lib/` (the
  file a user reads; the 1 % check above ties it to the regenerated one):
  cell_rise, cell_fall, rise_transition, fall_transition at 0.04 ns/5 fF (light),
  0.5 ns/50 fF (heavy) and the two mixed points, within 5 % or 2 ps; timing_sense from
  the direction the simulated output takes; capacitance, rise/fall_capacitance and both
  ends of their ranges (all 49 points), internal rise/fall_power at the same four points,
  the leakage of each `when` state (which must name exactly one simulated state) and
  cell_leakage_power, within 10 %; the tie cells' leakage too. Damaged copies of the
  Liberty must fail: a value doubled for each entry type, rise and fall swapped on
  `tl_dly4_1` (its edges differ by more than the limit, checked) and on `tl_buf_2` where
  they do, the sense flipped, a range's min and max exchanged, index_1 and index_2
  transposed, a table's rows and columns exchanged (the mixed points catch it: the
  light and heavy points lie on the diagonal), two leakage states exchanged; each gate
  (delay at 5 %, transition on the 2 ps floor, power, capacitance, range min and max,
  state and cell leakage) passes at 0.98 of its limit and fails at 1.02, above and below.
  The fast Liberty's `tl_inv_1` leakage is re-simulated at DC (within 10 %; a copy with
  the supply-only figure fails). rise and fall_capacitance differ by 1-3 % on every cell,
  so a swap of those two is within the gate and not a fault.
- The Verilog in a real simulator (`trimlag/vsim.py`): a testbench written from the
  Liberty (function, and cell_rise/cell_fall at the specify table point rounded to 1 ps),
  compiled with `lib/tl_cells.v` by `iverilog -gspecify` and run by `vvp`, toggles every
  input up and down in every state of the others and checks each output's value, that it
  moves once or not at all as the function says, and that it moves exactly the rise or
  fall delay after the input; the tie cells' constants.
- KLayout XOR of Activ, GatPoly and Metal1 against every sg13g2_stdcell cell, in the four
  placer orientations (`trimlag/xor.py`). Tolerance: a cell is a copy when every layer's
  XOR, shrunk by 2 grid steps (10 nm) from every side, is empty, i.e. the two differ by
  no piece wider than 4 grid steps (20 nm). So a near copy (shapes moved or resized by a
  few grid steps) is caught like a renamed one, while any whole shape differs: the kit's
  narrowest shape on these layers is 130 nm (GatPoly). None of our cells is a copy even
  at ten times the tolerance.
- Each cell beside its kit peer, both Magic-extracted, on our own bench at typ/slow/fast:
  `reports/kit_compare.md` regenerated and compared figure by figure (1 % or 0.5 ps).
  One deck a corner, every pair on one time axis with one settle window (the longest,
  `tl_hold2_1`'s 12 ns); its input edges come from a behavioural source through a 0 V
  ammeter, not a PWL source, whose corners are breakpoints at which ngspice 45 stopped with
  "timestep too small" once the window grew (`compare.edge_source`; against the PWL bench
  the delays and edges moved by under 0.5 % and the input charge by 0.5 to 0.9 %).
  Each delay gate keeps its peer's output edge and input capacitance: at point A (50 ps,
  5 fF) its rise, fall and Cin are no larger than the peer's at every corner.
- The delay gates in order of their stages (`trimlag/order.py`, in the flow and in
  `tests/test_order.py`): `tl_dly2_1` < `tl_dly4_1` < `tl_dly6_1`, strictly, on both edges
  at typ, slow and fast, in each Liberty at every table point of cell_rise and cell_fall
  and in the kit report at both points. A copy with two gates swapped fails.
- A block placed and routed by OpenROAD (`trimlag/tcl/block.tcl`: `tapcell` with
  `tl_tap` in every row, `filler_placement` with every filler of the library (LEF CLASS
  CORE SPACER: `tl_fill_1`, `_2`, `_4`; the routed DEF holds each), a Metal2/Metal3 ring
  with Metal2 straps in VDD/VSS pairs every 15.36 um, so that a cell up to 28 sites wide
  fits between two pairs: the detailed placer keeps cells from under a Metal2 strap)
  through every logic cell (one of each at the head of a chain from `a` to `y`, the rest
  `tl_inv_1`: 24 stages, or more so that 20 of them are `tl_inv_1`), plus one `tl_tiehi`
  and one `tl_tielo` driving output ports `hi` and `lo`
  (no buffer repair runs, so OpenROAD keeps them); KLayout merges the routed DEF with
  the cell GDS using the kit's `sg13g2.map`.
  Kit DRC on the merged GDS; kit LVS in deep mode against a CDL built from the routed DEF
  and the cells' own CDL. For LVS the logic cells are flattened into the top of a copy
  (tapless cells have no well or substrate pins of their own, so they cannot pair as
  subcircuits); taps and fillers stay hierarchical. OpenROAD runs one thread, so every
  machine routes the same block.
- The block's constraints come from `template/block.tsv` (`trimlag/blockspec.py`): the SDC
  (virtual clock period, input and output delay, input transition, output load), derates
  (early/late, `set_timing_derate`), limits (max transition, capacitance, fanout) and three
  corner pairs, each a scene that times one Liberty with one RC set: typ with `rc_typ`
  (layer, via and wire R and C of the kit platform's `setRC.tcl`), slow with `rc_max`, fast
  with `rc_min` (`setRC.tcl` scaled by the kit's OpenRCX max/nom and min/nom ratios: R
  1.17/0.83, C 1.12/0.88; via R kept, the rules give no via spread). The table check refuses
  early > 1 > late and a faster Liberty with a larger RC set; a test checks the typical
  values against `setRC.tcl` and the scales against the OpenRCX rules (0.005). OpenROAD sets
  each scene's RC (`set_layer_rc`/`set_wire_rc -corner`) and writes one SPEF a scene from the
  global routes; OpenSTA (`define_corners`, `read_liberty`/`read_spef -corner`) reports the
  worst path of each scene, which runs through `tl_dly4_1`. A test reads back what the tools
  applied, from their own outputs: `write_sdc` of OpenROAD and of OpenSTA (period, delays,
  transition, load, derates, limits), OpenROAD's layer, via and wire RC of each scene (the
  values `report_layer_rc` reads, printed at full precision), and per OpenSTA scene the
  operating point of the Liberty it times a cell with (`report_dcalc`) and the wire
  capacitance of a net against typ's (`report_net`, the RC set's C ratio). Each must equal
  the table within 1e-4 (the tools hold 32-bit floats, the SPEF 6 digits); each has a case
  at 0.9 and 1.1 times that, above and below, and a table with the period 1 % off, early and
  late swapped or the slow and fast pairs swapped fails.
- Magic extracts the merged block GDS flat (parasitic C); every MOS bulk must come out as
  VDD/VSS (the wells tied through `tl_tap`). ngspice (mos_tt, 1.20 V, 27 C, one thread)
  drives `a` as the SDC does (input transition, input delay after a vclk edge; rising at one
  edge, falling at the next), with the output load on every output, and OpenSTA's arrival at
  `y` (typ Liberty, SPEF at `rc_typ`, no derate) must lie within 10 % of it on both edges
  (9.9 % passes, 10.1 % fails; a Liberty with its delays scaled by 1.15 or 0.85 fails).
  `reports/block.md` holds the figures; CI regenerates it and compares (1 % or 0.5 ps).
- The 150 C Liberty and the datasheets, as the two sections above describe.
- The hold-fix report and the hold block, as the section "The hold block" below describes:
  `reports/hold.md` regenerated from the committed fast Liberty (our cells, the kit's delay
  gates from its own) and compared (1 % or 0.5 ps), every figure of our cells re-simulated
  at fast on the independent bench (5 % or 2 ps; a Liberty with rise and fall swapped, its
  delays halved, or a minimum that is really a maximum fails), UNMET.md holding a row for
  the 36 ps/um2 goal exactly when a hold-fix cell misses it; the hold block placed,
  repaired, routed, extracted (OpenRCX) and timed, with its report sections regenerated
  and compared.
- Planted faults that must be caught: a Metal1 space one grid step below the rule (DRC), the only
  contact of a gate removed (LVS), a LEF pin moved off its shape, a Liberty delay halved,
  the tie DC limit set 1 % below the measured drop, a tie output device with a 10x
  longer gate (tie DC test), and the mission's cut of the node between the second and
  third stages of `tl_dly4_1` (LVS fails, and the extracted copy no longer matches the
  Verilog model at DC while the good cell, on the same bench, does).

## Each gate at its limit

Every numeric gate has a case just inside its limit and one just past it, on each side
the gate has (tests named for what they prove). Inside, the check passes and past, it
fails, except for the XOR, whose limit is a tolerance: inside it a cell is a copy (the
check fails), past it not.

| gate | limit | just inside the limit | just past it | tests |
|---|---|---|---|---|
| Liberty regenerated vs `lib/`, delay and transition (`liberty.compare`) | 0.5 ps or 1 %, the larger | passes: cell_rise, cell_fall, rise_transition, fall_transition: the table's smallest figure (1 % < 0.5 ps) moved up and down by 0.99 x 0.5 ps; its largest (1 % > 0.5 ps) by 0.99 % | fails: the same moves at 1.01 x the limit: that figure is the one difference | `test_liberty.py::test_time_figure_just_inside_passes_just_past_fails` |
| Liberty, power, capacitance, leakage | 1 % | passes: rise_power and fall_power (lightest and heaviest point), capacitance, rise/fall_capacitance, the min and max of both capacitance ranges, cell_leakage_power, a `when` state's leakage, each moved up and down by 0.99 % | fails: each moved 1.01 % | `test_liberty.py::test_other_figure_just_inside_1pct_passes_just_past_fails` |
| Kit comparison report regenerated (`compare.compare`) | 0.5 ps or 1 % for delays, 1 % otherwise | passes: a delay whose 1 % is under 0.5 ps, one whose 1 % is over, an energy and a leakage, each moved up and down by 0.9 x its limit (the report holds 4 digits) | fails: the same moves at 1.1 x: that figure is the one difference | `test_compare.py::test_figure_moved_past_tolerance_is_caught_and_inside_passes` |
| Verilog specify vs Liberty (`verilog.check`) | Liberty figure rounded to 1 ps | passes: the Liberty cell_rise or cell_fall at the table point 0.49 ps above or below the specify delay | fails: 0.51 ps above or below (the rounding gives the next 1 ps step); the specify delay itself one 1 ps step up or down | `test_verilog.py` |
| Verilog in Icarus Verilog (`vsim.run`) | function exact; delay exact to 1 ps | passes: the committed and the regenerated `tl_cells.v` | fails: one cell's function inverted (each cell with an output); a rise or fall delay halved (each arc); the tl_inv_1 rise or fall delay 1 ps late or early | `test_vsim.py` |
| Tie DC (`tiedc.check`) | output within 10 mV of its rail, 1 uA drawn | passes: each tie at typical and slow with the limit set 1 % above its measured drop | fails: limit 1 % below it; a 10x longer output gate against 10 mV. One-sided: only a drop too large fails; 0 mV is a perfect tie | `test_faults.py::test_tie_dc_limit_just_inside_passes_just_past_fails` |
| Kit DRC zero count (`drc.run`) | Metal1 space M1.b = 0.18 um | passes: a Metal1 shape widened until its space to the next is exactly 0.18 um: no error of any rule | fails: the same at 0.175 um (one grid step below): M1.b errors and no other. One-sided (a minimum) | `test_faults.py::test_metal1_space_at_the_rule_passes_drc_one_grid_step_below_fails` |
| Template Ruby checks (`tplcheck.run`) | each TPL rule | passes: width one site wider, boundary redrawn, rails, NWell and pSD edges redrawn at the table's values, a pin one landing exactly, Metal2 with a reason, shapes at exactly half their space from each side, another layer one grid step in | fails: width one grid step over; boundary 5 nm taller or shorter; rail 5 nm narrower or wider; NWell and pSD edges 5 nm up or down; pin 5 nm short of a landing or off every crossing; Metal2 without a reason; shapes 5 nm too close to either side; another layer touching a side | `test_tplcheck.py` |
| LEF pins on their shapes (`lef.check`) | each pin RECT inside its labelled Metal1 | passes: the RECTs of A and of Y, redrawn in place (edge on edge with the shape) | fails: moved one grid step (5 nm) left, right, down or up | `test_faults.py::test_lef_pin_exactly_on_its_shape_passes_one_grid_step_off_fails` |
| Datasheet Liberty figures (`datasheet.liberty_diffs`) | 1 % of the Liberty's (and the LEF's, the kit LEF's for the area) | passes: a timing figure (typ, fast, hot), a pin capacitance, two leakages, an area, a kit peer's width and an area ratio of `tl_inv_1`'s datasheet moved up and down by 0.98 % | fails: the same at 1.02 %: that figure is the one difference; a row renamed (missing and extra) | `test_datasheet.py::test_liberty_figure_just_inside_passes_just_past_fails` |
| Datasheet sweep at 27 C vs the typ Liberty (`datasheet.sweep_diffs`) | 5 % or 2 ps, the larger | passes: `tl_dly4_1` cell_fall (5 %) and `tl_inv_1` fall_transition (2 ps) set 0.98 of the limit above and below the Liberty | fails: 1.02 of the limit: the one difference | `test_datasheet.py::test_sweep_gate_just_inside_passes_just_past_fails` |
| Datasheet rebuilt vs committed (`datasheet.regenerated_diffs`) | 0.5 ps or 1 %, text exact | passes: `tl_dly4_1`'s 85 C cell_rise moved up and down by 0.98 % | fails: 1.02 %; the function text changed; a spread that no longer follows its table (`derived_diffs`) | `test_datasheet.py::test_sweep_figure_moved_past_1pct_is_caught` |
| 150 C delays within 25 C of 125 C (`liberty.hotter_diffs`) | every cell_rise/cell_fall figure 0.8 to 1.1 x the slow Liberty's | passes: the first and last figure of each table of `tl_dly4_1` set to 1.0999 x and 0.8001 x the slow figure | fails: 1.1001 x and 0.7999 x: the one difference; a cell removed | `test_hot.py::test_hot_figure_just_inside_the_band_passes_just_past_fails` |
| Delay gates in order (`order.liberty`, `order.report`) | each gate strictly below the next in stages, per corner, edge and point | passes: a `tl_dly4_1` table point 1e-6 ns short of its `tl_dly6_1` neighbour's (up) or past its `tl_dly2_1` neighbour's (down), cell_rise and cell_fall | fails: the same point moved onto the neighbour's figure: that point is the one miss; two gates swapped (each pair, each corner) fail at every point; in the report too | `test_order.py` |
| Delay gate keeps the kit edge and Cin (`test_compare.not_kept`) | our A rise, A fall, A Cin no larger than the peer's | passes: `tl_dly2_1`'s figure set to its peer's (each corner and figure) | fails: 0.1 % past it, the one miss | `test_compare.py` |
| Hold report regenerated vs committed (`hold.compare`) | times 1 % or 0.5 ps (ps or ns, the unit in the label), others 1 %, text exact | passes: a delay over and one on the 0.5 ps floor, a kit figure, an area, a slack in ns and one in ps, a count and an area of the hold block, each moved up and down by 0.99 x its limit | fails: 1.01 x: the one difference; a count moved by one, text changed, a row missing or extra | `test_hold.py::test_figure_moved_just_inside_its_limit_passes_just_past_fails` |
| Hold report vs the independent bench at fast (`hold.bench_diffs`) | 5 % or 2 ps, the larger; no minimum above a delay the bench finds | passes: each cell's minimum set 0.99 x the limit above and below the bench; a made-up cell on the 2 ps floor | fails: 1.01 x; rise and fall swapped, delays halved, the maximum given as the minimum | `test_hold.py::test_bench_gate_just_inside_passes_just_past_fails` |
| Hold-fix goal (`hold.unmet`) | 36 ps/um2 at fast, one-sided | met: 36.00 and 36.01 | not met: 35.99, and then UNMET.md must hold the row | `test_hold.py::test_goal_at_36_is_met_just_below_is_not` |
| Hold block (`holdblock.check`) | hold slack at fast >= 0, setup slack at slow >= 0 (after routing, OpenRCX), a hold-fix cell inserted, DRC 0, LVS match, a tap in every row, constraints as stated, each path's STA within 10 % of SPICE at fast, buffer-only closes hold with more area | passes: each slack exactly 0, one hold-fix cell among the inserted, STA 9.99 % above or below SPICE, buffer-only area 0.001 um2 more | fails: each slack -0.001 ns, only `tl_buf_1` inserted or nothing, one DRC error, a mismatch, a row without a tap, one constraint off, STA 10.01 % off, buffer-only area equal; a figure missing; the copy without repair (hold); the routed DEF with the hold cells renamed; a fast Liberty scaled by 1.15 or 0.85 (STA against SPICE) | `test_holdblock.py::test_each_gate_just_inside_passes_just_past_fails` |
| Hold block constraints read back (`blockspec.hold_diff`) | 1e-4 of the table; each scene's SPEF from its RC set's kit rules | passes: every value at 0.9 x the limit up and down | fails: 1.1 x; a min delay 1 % off, min and max swapped, two scenes' RC swapped | `test_holdblock.py::test_each_hold_readback_just_inside_and_just_past` |
| XOR against the kit (`xor.copies`) | XOR pieces up to 20 nm wide ignored | a copy, caught: every kit cell with its largest Activ, GatPoly or Metal1 shape moved 1 or 4 grid steps left or right; a renamed kit cell; a near copy mirrored and renamed in a GDS | not a copy: the same shape moved 5 grid steps; a kit cell with one transistor's Activ and gate removed (each kit cell with a transistor); none of our cells | `test_xor.py` |
