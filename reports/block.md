# trim-lag test block: routed, checked, extracted, timed

Written by `make` (trimlag/block.py) from `template/block.tsv`; CI regenerates it and
compares it with this file (trimlag/figures.py): a time within 1 % or 0.5 ps, any other
figure within 1 %, a count (instances, cells of a master, DRC and LVS figures) and the
text exactly.

- Block: a -> one of each logic cell -> `tl_inv_1` ... -> y, each tie cell on a port of
  its own; OpenROAD (one thread, so every machine routes the same block) on `tl_site`
  rows with `tl_tap` in every row and fillers of every width; `repair_antennas` after
  global routing.
- DRC: the kit deck (no density, with its antenna rules) on the merged GDS; LVS: the kit
  deck, deep mode.
- STA: OpenSTA, scene typ (the typ Liberty, SPEF from the global routes with RC set
  rc_typ), the block's SDC without its derates (SPICE has none).
- SPICE: ngspice (mos_tt, 1.20 V, 27 C, one thread, steps of at most 5 ps) on
  Magic's flat extraction of the merged GDS (parasitic C; every MOS bulk extracts as
  VDD/VSS through the tap cells); a ramps as the SDC drives it (input_transition 20-80 %,
  50 % point input_delay after a vclk edge; rising at one edge, falling at the next),
  output_load on every output.
- arrival: at y, from the vclk edge (input delay included); delay: arrival minus input
  delay; the gate: STA delay within 10 % of SPICE's, each edge.
- Worst path per scene: OpenSTA with the SDC as written (derates included), each scene
  with its own Liberty and RC set (template/block.tsv).

## block: the routed block

| figure | value |
|---|---|
| width um | 50.4 |
| height um | 50.4 |
| instances | 251 |
| tl_buf_1 | 1 |
| tl_buf_2 | 1 |
| tl_buf_4 | 1 |
| tl_dly2_1 | 1 |
| tl_dly4_1 | 1 |
| tl_dly6_1 | 1 |
| tl_fill_1 | 29 |
| tl_fill_2 | 22 |
| tl_fill_4 | 153 |
| tl_hold1_1 | 1 |
| tl_hold2_1 | 1 |
| tl_inv_1 | 20 |
| tl_inv_2 | 1 |
| tl_inv_4 | 1 |
| tl_pdly2_1 | 1 |
| tl_pdly3_1 | 1 |
| tl_tap | 13 |
| tl_tiehi | 1 |
| tl_tielo | 1 |
| DRC violations | 0 |
| LVS mismatch | 0 |

## typ: a -> y, mos_tt, 1.20 V, 27 C, RC set rc_typ

| edge at a | STA arrival ps | SPICE arrival ps | STA delay ps | SPICE delay ps |
|---|---|---|---|---|
| rise | 1.114e+04 | 1.120e+04 | 1.064e+04 | 1.070e+04 |
| fall | 1.101e+04 | 1.099e+04 | 1.051e+04 | 1.049e+04 |

STA - SPICE, of the delay: rise -0.60 %, fall +0.15 % (limit 10 %; follows from the figures above, so not compared).

## scenes: worst path, derated

| scene | arrival ps | slack ps |
|---|---|---|
| typ | 1.167e+04 | 7832 |
| slow | 1.928e+04 | 220.8 |
| fast | 8034 | 1.147e+04 |
