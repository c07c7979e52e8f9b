# The hold block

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
