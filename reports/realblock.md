# trim-lag real block: gcd on the kit's cells with trim-lag rows beside them

Written by `make` (trimlag/realblock.py); CI regenerates it and compares it with this file
(trimlag/realblock.compare: a time within 1 % or 0.5 ps, any other figure within 1 %, a
count and the text exactly; the run times, which no two machines share, are not compared).

- Design: gcd ($FLOW_HOME/designs/src/gcd), Yosys onto the kit's cells (typical Liberty).
- Floorplan: the hybrid site of `lib/tl_hybrid.lef` (a trim-lag row, a 0.21 um spacer, a
  kit row, a 0.42 um spacer), `lib/tl_hybrid.tcl`: spacer rows out, a `tl_tap` in every
  trim-lag row, Metal1 VSS bridges; OpenROAD on one thread.
- Clock tree: the kit's buffers; then `repair_timing -hold` at the placement estimate, with
  the Liberty of both libraries loaded at each scene: "every cell available" marks nothing
  dont_use; "kit cells only" marks every trim-lag logic cell dont_use (the reference).
- After routing: OpenRCX once a scene (the kit rules of its RC set), OpenSTA with both
  libraries' Liberty: hold at fast, setup at slow (`template/block.tsv`, real_ rows).
- Sign-off of the run with every cell available: the kit DRC (no density, antenna rules on)
  on the merged GDS, deep LVS against the kit's CDL and the cells' own schematics.

## repairs: both repairs on one floorplan

| figure | every cell available | kit cells only |
|---|---|---|
| cell chosen by the hold repair | tl_hold2_1 | sg13g2_dlygate4sd3_1 |
| inserted | 41 | 42 |
| inserted area um2 | 991.9 | 685.8 |
| hold slack at fast before repair ns | -0.2706 | -0.2706 |
| hold slack at fast after routing ns | 0.04430 | 0.02980 |
| setup slack at slow after routing ns | -1.489 | 1.710 |
| trim-lag rows | 14 | 14 |
| trim-lag rows with a tap | 14 | 14 |

## goals: every cell available against the kit cells only

| figure | value |
|---|---|
| inserted area ratio | 1.446 |
| setup slack gain ns | -3.199 |

## block: the signed-off run, every cell available

| figure | value |
|---|---|
| width um | 123.0 |
| height um | 123.0 |
| instances | 1363 |
| sg13g2_a21oi_1 | 4 |
| sg13g2_a221oi_1 | 2 |
| sg13g2_a22oi_1 | 31 |
| sg13g2_and2_1 | 2 |
| sg13g2_and4_1 | 1 |
| sg13g2_buf_1 | 19 |
| sg13g2_buf_4 | 9 |
| sg13g2_decap_4 | 61 |
| sg13g2_decap_8 | 84 |
| sg13g2_dfrbpq_1 | 35 |
| sg13g2_fill_1 | 84 |
| sg13g2_fill_2 | 49 |
| sg13g2_inv_1 | 23 |
| sg13g2_mux2_1 | 17 |
| sg13g2_nand2_1 | 21 |
| sg13g2_nand2b_1 | 4 |
| sg13g2_nand3_1 | 1 |
| sg13g2_nor2_1 | 26 |
| sg13g2_nor2b_1 | 13 |
| sg13g2_nor3_1 | 11 |
| sg13g2_nor4_1 | 4 |
| sg13g2_o21ai_1 | 41 |
| sg13g2_tiehi | 1 |
| sg13g2_xnor2_1 | 10 |
| sg13g2_xor2_1 | 9 |
| tl_fill_1 | 43 |
| tl_fill_2 | 55 |
| tl_fill_4 | 606 |
| tl_hold2_1 | 41 |
| tl_tap | 56 |
| DRC violations | 0 |
| LVS mismatch | 0 |

## inserted: hold cells by master

| master | every cell available | kit cells only |
|---|---|---|
| sg13g2_dlygate4sd3_1 | 0 | 42 |
| tl_hold2_1 | 41 | 0 |

## times: run times, s (not compared)

| step | every cell available | kit cells only |
|---|---|---|
| synthesis | 0.4 | 0.4 |
| openroad | 36.7 | 38.1 |
| sta | 0.3 | 0.3 |
| merge | 0.1 | 0.0 |
| drc | 43.8 | 0.0 |
| lvs | 6.9 | 0.0 |
| total | 87.8 | 38.4 |
