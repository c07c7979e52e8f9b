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
- The goal (SPEC.md section 8) is twice the kit's best gate on the kit comparison's
  bench (sg13g2_dlygate4sd3_1 18.0 ps/um2 at fast: extracted cells, 50 ps, 5 fF, mean of both
  edges, reports/kit_compare.md); the kit Liberty's minimum, below, is lower.

## points: the lightest and heaviest table points of each group

| group | Liberty | light tr ps | light load fF | heavy tr ps | heavy load fF |
|---|---|---|---|---|---|
| hold-fix | tl_fast_1p32V_m40C | 10.00 | 0.5000 | 1500 | 100.0 |
| delay gates | tl_fast_1p32V_m40C | 10.00 | 0.5000 | 1500 | 100.0 |
| kit gates | sg13g2_stdcell_fast_1p32V_m40C | 18.60 | 1.000 | 2507 | 300.0 |

## hold-fix: trim-lag hold-fix cells, tl_fast_1p32V_m40C

| cell | area um2 | min ps | edge | min tr ps | min load fF | light rise ps | light fall ps | heavy rise ps | heavy fall ps | min ps/um2 | x goal |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tl_hold1_1 | 19.35 | 857.2 | cell_fall | 10.00 | 0.5000 | 933.1 | 857.2 | 1307 | 1422 | 44.29 | 1.230 |
| tl_hold2_1 | 24.19 | 1588 | cell_fall | 10.00 | 0.5000 | 1963 | 1588 | 2476 | 2282 | 65.64 | 1.823 |

## delay gates: trim-lag delay gates, tl_fast_1p32V_m40C

| cell | area um2 | min ps | edge | min tr ps | min load fF | light rise ps | light fall ps | heavy rise ps | heavy fall ps | min ps/um2 | x goal |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tl_dly2_1 | 8.064 | 68.03 | cell_rise | 10.00 | 0.5000 | 68.03 | 79.28 | 357.1 | 655.3 | 8.436 | 0.2343 |
| tl_dly4_1 | 17.74 | 631.7 | cell_rise | 10.00 | 0.5000 | 631.7 | 719.7 | 1213 | 1428 | 35.61 | 0.9891 |
| tl_dly6_1 | 25.80 | 1184 | cell_rise | 10.00 | 0.5000 | 1184 | 1289 | 1552 | 1822 | 45.87 | 1.274 |

## kit gates: the kit's delay gates, sg13g2_stdcell_fast_1p32V_m40C

| cell | area um2 | min ps | edge | min tr ps | min load fF | light rise ps | light fall ps | heavy rise ps | heavy fall ps | min ps/um2 | x goal |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlygate4sd1_1 | 14.52 | 78.55 | cell_rise | 18.60 | 1.000 | 78.55 | 90.71 | 737.3 | 807.6 | 5.412 | 0.1503 |
| sg13g2_dlygate4sd2_1 | 14.52 | 116.1 | cell_rise | 18.60 | 1.000 | 116.1 | 129.3 | 821.1 | 893.9 | 7.996 | 0.2221 |
| sg13g2_dlygate4sd3_1 | 16.33 | 240.4 | cell_rise | 18.60 | 1.000 | 240.4 | 243.9 | 1044 | 1113 | 14.72 | 0.4089 |

## hold block: short paths repaired by OpenROAD with every trim-lag cell available

Inputs a0..a7, each through one to three library cells to y0..y7
(trimlag/holdblock.py), constrained by the hold_ rows of template/block.tsv (a virtual
clock; input and output delays with min and max values, the output min delay negative),
its derates, limits and scenes. OpenROAD, one thread: `repair_timing -hold` after detailed
placement on the placement estimate, every trim-lag cell available (no dont_use), then
detailed placement, fillers, global routing, the antenna repair and detailed routing;
OpenRCX once a scene with the
kit rules of its RC set (libs.tech/librelane/openrcx: typ nom, slow max, fast min);
OpenSTA with the three Liberty files and those SPEF files, derated: hold at fast,
setup at slow. Inserted: the routed DEF's instances that were not in the netlist
before the repair, taps and fillers left out; their area from the LEF SIZE. DRC: the kit
deck (no density, with its antenna rules) on the merged GDS; LVS: the kit deck, deep mode.
Paths: each a<i> -> y<i>
at fast after the repair, OpenSTA's min path (that scene's Liberty and SPEF, no
derate) against ngspice on Magic's flat extraction of the merged GDS (parasitic C), the
inputs driven as the SDC's min input delay says; delay = arrival - input delay, within
10 % each edge. The buffer-only run repairs the same block with every
buffer but tl_buf_1 dont_use.

| figure | value |
|---|---|
| hold-fix buffer chosen | tl_hold2_1 |
| inserted tl_hold2_1 | 8 |
| inserted cell area um2 | 193.5 |
| hold slack at fast after routing ns | 1.300 |
| setup slack at slow after routing ns | 4.077 |
| hold slack at fast before repair (placement estimate) ns | -0.2619 |
| hold slack at fast after repair (placement estimate) ns | 1.300 |
| instances | 248 |
| rows | 11 |
| rows with a tap | 11 |
| DRC violations | 0 |
| LVS mismatch | 0 |

## hold block, buffer-only: tl_buf_1 the one buffer allowed

| figure | value |
|---|---|
| hold-fix buffer chosen | tl_buf_1 |
| inserted tl_buf_1 | 51 |
| inserted cell area um2 | 329.0 |
| hold slack at fast after routing ns | 0.01190 |
| setup slack at slow after routing ns | 7.926 |

## hold block paths: min delay at fast, OpenSTA against ngspice after extraction

| path | STA rise ps | SPICE rise ps | STA fall ps | SPICE fall ps |
|---|---|---|---|---|
| a0 -> y0 | 2061 | 2074 | 1684 | 1697 |
| a1 -> y1 | 2075 | 2081 | 1697 | 1706 |
| a2 -> y2 | 2063 | 2074 | 1686 | 1700 |
| a3 -> y3 | 2067 | 2081 | 1689 | 1705 |
| a4 -> y4 | 2110 | 2124 | 1734 | 1749 |
| a5 -> y5 | 2104 | 2117 | 1725 | 1741 |
| a6 -> y6 | 2077 | 2096 | 1701 | 1722 |
| a7 -> y7 | 2130 | 2149 | 1743 | 1762 |

## hold block endpoints: hold slack at fast, ns

| endpoint | before repair | after routing | buffer-only after routing |
|---|---|---|---|
| y0 | -0.2445 | 1.300 | 0.05290 |
| y1 | -0.2376 | 1.312 | 0.04770 |
| y2 | -0.2461 | 1.302 | 0.05980 |
| y3 | -0.2519 | 1.304 | 0.06290 |
| y4 | -0.2060 | 1.347 | 0.04630 |
| y5 | -0.2211 | 1.339 | 0.04710 |
| y6 | -0.2619 | 1.316 | 0.01190 |
| y7 | -0.1957 | 1.356 | 0.02030 |
