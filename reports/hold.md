# trim-lag hold-fix cells and delay gates: minimum delay at fast, -40 C

Written by `python3 -m trimlag.hold` (trimlag/hold.py) from the committed fast Liberty,
`lib/tl_fast_1p32V_m40C.lib`, and the kit's own, sg13g2_stdcell_fast_1p32V_m40C.lib
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib). CI writes it again from the same
files and compares it with this one: a time figure (unit ps or ns) within 1 % or
0.5 ps, the larger, any other within 1 %, text and row names exactly (a row
missing or extra is a difference); `min ps/um2` and `x goal` are held to the figures beside
them instead. CI also re-simulates every figure of our cells on the independent bench
(trimlag/verify.py: the extracted netlist, mos_ff, 1.32 V, -40 C, one ngspice thread) at
the minimum's point and at the lightest and heaviest points: each within
5 % or 2 ps, and no minimum above a delay the bench finds.

- Corner: mos_ff, 1.32 V, -40 C, where a cell is fastest, so where a hold fix is weakest.
- min: the smallest value of cell_rise and cell_fall (50 % in to 50 % out) over every
  point of the table; edge: the table it is in; min tr, min load: its point (input
  transition 20-80 %, output load).
- light rise, light fall: cell_rise and cell_fall at the first index_1 and first index_2
  (the lightest point); heavy: at the last of each. Each group's points are in `points`:
  the kit's tables start at a heavier point than ours, which favours the kit's minimum.
- area: the Liberty's (ours: the GDS boundary, as in lib/tl_cells.lef; the kit's: its
  LEF SIZE).
- min ps/um2: min / area, the hold delay an um2 buys at the least; x goal: that over the
  goal, 36 ps/um2.
- Groups: hold-fix (`hold_fix = true` in the cell's .toml), delay gates (names starting
  `tl_dly`), kit gates (sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1).
- The issue's kit figures (sg13g2_dlygate4sd1_1 8.0, sg13g2_dlygate4sd3_1 18.0 ps/um2) are
  on the kit comparison's bench: extracted cells, 50 ps, 5 fF, mean of both edges (sd3's
  is the fast figure of reports/kit_compare.md); the kit Liberty's minimum, below, is lower.

## points: the lightest and heaviest table points of each group

| group | Liberty | light tr ps | light load fF | heavy tr ps | heavy load fF |
|---|---|---|---|---|---|
| delay gates | tl_fast_1p32V_m40C | 10.00 | 0.5000 | 1500 | 100.0 |
| kit gates | sg13g2_stdcell_fast_1p32V_m40C | 18.60 | 1.000 | 2507 | 300.0 |

## hold-fix: trim-lag hold-fix cells, no cell yet

| cell | area um2 | min ps | edge | min tr ps | min load fF | light rise ps | light fall ps | heavy rise ps | heavy fall ps | min ps/um2 | x goal |
|---|---|---|---|---|---|---|---|---|---|---|---|

No cell of cells/ has `hold_fix = true` yet.

## delay gates: trim-lag delay gates, tl_fast_1p32V_m40C

| cell | area um2 | min ps | edge | min tr ps | min load fF | light rise ps | light fall ps | heavy rise ps | heavy fall ps | min ps/um2 | x goal |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tl_dly2_1 | 8.064 | 68.11 | cell_rise | 10.00 | 0.5000 | 68.11 | 79.48 | 357.1 | 655.3 | 8.446 | 0.2346 |
| tl_dly4_1 | 17.74 | 631.9 | cell_rise | 10.00 | 0.5000 | 631.9 | 719.9 | 1213 | 1428 | 35.62 | 0.9894 |
| tl_dly6_1 | 25.80 | 1184 | cell_rise | 10.00 | 0.5000 | 1184 | 1289 | 1552 | 1822 | 45.87 | 1.274 |

## kit gates: the kit's delay gates, sg13g2_stdcell_fast_1p32V_m40C

| cell | area um2 | min ps | edge | min tr ps | min load fF | light rise ps | light fall ps | heavy rise ps | heavy fall ps | min ps/um2 | x goal |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | 14.52 | 78.55 | cell_rise | 18.60 | 1.000 | 78.55 | 90.71 | 737.3 | 807.6 | 5.412 | 0.1503 |
| sg13g2_dlygate4sd2_1 | 14.52 | 116.1 | cell_rise | 18.60 | 1.000 | 116.1 | 129.3 | 821.1 | 893.9 | 7.996 | 0.2221 |
| sg13g2_dlygate4sd3_1 | 16.33 | 240.4 | cell_rise | 18.60 | 1.000 | 240.4 | 243.9 | 1044 | 1113 | 14.72 | 0.4089 |
