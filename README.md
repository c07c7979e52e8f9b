# trim-lag

A cell library for the IHP SG13G2 130 nm open kit (`ihp-sg13g2`): inverters, buffers,
delay gates, hold-fix cells, tie cells and a 2-bit programmable delay, and to come a
3-bit programmable delay, a capacitor-loaded delay and slew-limited output buffers, on a
dense row of 8 tracks
(3.36 um, below the kit's 3.78 um), characterised at typical 27 C, slow 125 C and fast
-40 C from the project's own ngspice runs on extracted layouts, with a 150 C corner and
a one-page datasheet per cell. What the library must be is `SPEC.md`; what it does not
yet hold or meet is `UNMET.md`.

## Two commands

On a fresh machine with the kit (`$PDK_ROOT/ihp-sg13g2`) and the tools on PATH
(klayout, magic, ngspice, openroad, sta, yosys, iverilog with vvp), with Python 3.11:

    make          # build every cell from source and sign the library off; views -> lib/
    make test     # the tests CI runs (.ci/run calls this, then prints UNMET.md)

Both create `.venv` and install what the project imports (`requirements.txt`:
jinja2, liberty-parser, pytest, matplotlib, and the `klayout` module from PyPI).
`make CELL=tl_inv_1` narrows a build (its views go to `build/views/`; `lib/` keeps every cell). Two more, run after `make` when cells change:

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

## Cells

Area from the cell boundary (as the LEF's SIZE); delay at typical (mos_tt, 1.20 V, 27 C),
50 ps input (10-90 %), 5 fF, after Magic extraction, to the output rising / falling (tplh /
tphl), beside the kit peer on the same bench (`reports/kit_compare.md`, which also has slow
and fast, the edges, input capacitance, energy and leakage; `tests/test_readme.py` holds
this table to it). Design notes: *Cell design notes*.

| cell | function | area um2 | delay ps | kit peer | area um2 | delay ps |
|---|---|---|---|---|---|---|
| `tl_inv_1` | inverter | 4.838 | 45.27 / 45.90 | sg13g2_inv_1 | 5.443 | 40.64 / 37.10 |
| `tl_inv_2` | inverter | 6.451 | 31.03 / 32.42 | sg13g2_inv_2 | 7.258 | 32.37 / 30.28 |
| `tl_inv_4` | inverter | 9.677 | 26.69 / 28.36 | sg13g2_inv_4 | 10.89 | 28.44 / 26.75 |
| `tl_buf_1` | buffer | 6.451 | 73.31 / 76.17 | sg13g2_buf_1 | 7.258 | 75.16 / 79.17 |
| `tl_buf_2` | buffer | 8.064 | 73.59 / 76.84 | sg13g2_buf_2 | 9.072 | 78.19 / 85.58 |
| `tl_buf_4` | buffer | 12.90 | 91.02 / 81.37 | sg13g2_buf_4 | 14.52 | 88.19 / 79.41 |
| `tl_dly2_1` | 2-stage delay gate | 8.064 | 133.3 / 153.7 | sg13g2_dlygate4sd3_1 | 16.33 | 420.5 / 443.5 |
| `tl_dly4_1` | 4-stage delay gate | 17.74 | 919.7 / 1055 | sg13g2_dlygate4sd3_1 | 16.33 | 420.5 / 443.5 |
| `tl_dly6_1` | 6-stage delay gate | 25.80 | 1734 / 1932 | sg13g2_dlygate4sd3_1 | 16.33 | 420.5 / 443.5 |
| `tl_hold1_1` | hold-fix cell, 0.86 ns minimum at fast | 19.35 | 1398 / 1312 | sg13g2_dlygate4sd3_1 | 16.33 | 420.5 / 443.5 |
| `tl_hold2_1` | hold-fix cell, 1.65 ns minimum at fast | 24.19 | 2801 / 2392 | sg13g2_dlygate4sd3_1 | 16.33 | 420.5 / 443.5 |
| `tl_pdly2_1` code 0 | programmable delay, X = A, select S1 S0: the fastest code | 51.61 | 722.9 / 703.3 | sg13g2_dlygate4sd3_1 | 16.33 | 420.5 / 443.5 |
| `tl_pdly2_1` code 3 | the slowest code, three steps more (`reports/pdly.md`) | 51.61 | 1170 / 1157 | sg13g2_dlygate4sd3_1 | 16.33 | 420.5 / 443.5 |
| `tl_pdly3_1` code 0 | programmable delay, X = A, select S2 S1 S0: the fastest code | 64.51 | 875.9 / 862.0 | sg13g2_dlygate4sd3_1 | 16.33 | 420.5 / 443.5 |
| `tl_pdly3_1` code 7 | the slowest code, seven steps more (`reports/pdly.md`) | 64.51 | 1943 / 1922 | sg13g2_dlygate4sd3_1 | 16.33 | 420.5 / 443.5 |
| `tl_tiehi` | tie-high, H = 1 | 4.838 | — / — | sg13g2_tiehi | 7.258 | — / — |
| `tl_tielo` | tie-low, L = 0 | 4.838 | — / — | sg13g2_tielo | 7.258 | — / — |
| `tl_tap` | NWell and substrate tap, two sites, one every 19.68 um of a row | 3.226 | | | | |
| `tl_fill_1`, `tl_fill_2`, `tl_fill_4` | fillers of one, two, four sites | 1.613, 3.226, 6.451 | | | | |

## Using the views

The views are in `lib/`: `tl_site.lef` (the SITE `tl_site`, 0.48 x 3.36 um), `tl_cells.lef`
(one MACRO a cell; read after the kit's `sg13g2_tech.lef`; each signal pin with its antenna
figures as the kit's LEF gives them, `ANTENNAGATEAREA` on inputs and `ANTENNADIFFAREA` on
outputs, from the cell's layout, checked against its extracted netlist), `tl_tracks.tcl` (the routing
tracks), `tl_cells.v` (Verilog with specify blocks) and one Liberty a corner:
`tl_typ_1p20V_27C.lib`, `tl_slow_1p08V_125C.lib`, `tl_fast_1p32V_m40C.lib` and
`tl_hot_1p08V_150C.lib` (150 C). In OpenROAD:

    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef lib/tl_site.lef
    read_lef lib/tl_cells.lef
    define_corners slow fast
    read_liberty -corner slow lib/tl_slow_1p08V_125C.lib
    read_liberty -corner fast lib/tl_fast_1p32V_m40C.lib
    read_verilog my_block.v
    link_design my_block
    initialize_floorplan -site tl_site -utilization 40 -core_space 4.8
    source lib/tl_tracks.tcl
    tapcell -distance 19.68 -tapcell_master tl_tap
    ...
    filler_placement {tl_fill_1 tl_fill_2 tl_fill_4}

and in OpenSTA `read_liberty` the same files (`read_verilog`, `link_design`, `read_sdc`).
A programmable delay (`tl_pdly2_1`: X = A, S1 S0 a binary code, each code one step slower;
`tl_pdly3_1` the same with S2 S1 S0) has one A->X timing group a code with `when` and `sdf_cond`, and one without a condition
equal to the slowest code: tie its select pins (to `tl_tiehi`/`tl_tielo`, or drive them
from logic) and OpenSTA times the code that holds (`set_case_analysis 1 S1` does the same
on a pin); left free, the max path is the slowest code and the min path the fastest.
Its select pins have no timing arc: with A steady a change of code does not move X.
The cells are tapless: `tapcell` must place `tl_tap` at the template's distance (the kit's
latch-up rule LU.a). `trimlag/tcl/block.tcl` is a whole script that places, routes and
checks a block (`repair_antennas` between global and detailed routing; the test blocks
then pass the kit DRC with its antenna rules).

## Beside the kit's cells

The kit's rows (3.78 um) and ours (3.36 um) are not multiples of one another, so OpenROAD
floors them together only on a hybrid site: `lib/tl_hybrid.lef` holds `tl_hybrid`, whose
`ROWPATTERN` is a trim-lag row, a 0.21 um VDD spacer, a kit row (flipped) and a 0.42 um
VSS spacer (7.77 um; `template/hybrid.tsv` says why each spacer is as high as it is), and
`lib/tl_hybrid.tcl` the procs that complete the floorplan. The lines a user adds:

    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    read_lef lib/tl_site.lef
    read_lef lib/tl_hybrid.lef
    read_lef lib/tl_cells.lef
    read_liberty -corner fast .../sg13g2_stdcell_fast_1p32V_m40C.lib
    read_liberty -corner fast lib/tl_fast_1p32V_m40C.lib      ;# and so on a corner
    source lib/tl_hybrid.tcl
    initialize_floorplan -site tl_hybrid -utilization 30 -core_space 4.8
    tl_hybrid::rows          ;# the spacer rows and the pattern's own rows out
    tl_hybrid::tracks        ;# Metal2/Metal4 tracks on the site boundaries (the kit's pins)
    tl_hybrid::taps          ;# a tl_tap in every trim-lag row, within LU.a
    ...                      ;# define_pdn_grid core, its ring and straps
    tl_hybrid::followpins core
    pdngen
    tl_hybrid::bridges       ;# Metal1 on VSS across each VSS spacer
    ...
    global_connect           ;# again after repair_timing: the inserted cells' supplies

`tapcell` does not serve here (it staggers no taps on these rows). The hold-fix cells'
Liberty gives `cell_footprint : "dlygate_tl"`: once any loaded cell's footprint names a
delay cell (the kit's `dlygate` cells do), OpenROAD's hold repair weighs only such cells,
and without it would never weigh ours. `trimlag/tcl/realblock.tcl` is the whole script of
the real block (`reports/realblock.md`: gcd, its hold repaired with every cell available
and with the kit's delay gates alone). For deep LVS, flatten our tapless cells into the top
(as `trimlag/block.py`'s `lvs_copy` does) and include the kit's CDL beside the cells' own.

## CI

`.ci/run` checks the machine, installs what a new one lacks, runs `make test` and prints
`UNMET.md`; nothing is written under HOME, the job count comes from the CPU affinity, and
the long steps run side by side (*CI on a new machine*).

On fresh clones with an empty, read-only HOME (`CI=true bash .ci/run`, no standard input),
`.ci/run` passed 1876 tests at commit 78528ea in 15.9 minutes on six cores (`taskset -c 2-7`)
and in 35.9 minutes on two (`taskset -c 0,1`, beside the six-core run and other work on the
other cores), within the 60 minutes of `SPEC.md` section 7 (S23). In the two-core run the
tools took 4100 s: characterisation 809 s (one ngspice session a corner), the damaged-CDL
LVS runs 734 s, the rows' kit DRC and LVS 619 s, the kit comparison 535 s, the independent
bench 392 s, the rest under 250 s each (the figures `make test` prints at its end). *CI on a new machine* gives the method.
The kit's DRC and LVS decks now run on batches (the rows between taps and the abutment array
in one DRC run, the rows in one LVS run, the damaged CDL copies in three): those three steps
took 223 tool seconds where they took 919 at b22d029, side by side on the same two cores
(*CI on a new machine*, *The kit's decks in batches*).

## Layout of the repository

| path | what |
|---|---|
| `template/template.tsv` | the row template: height, site, rails, pin tracks, NWell and pSD edges (the tap's too), tap distance |
| `template/block.tsv` | the test blocks' stated spec: SDC, derates, limits, corner pairs (Liberty corner with RC set), RC sets; the hold block's clock and min/max delays (`hold_` rows); the real block's (`real_` rows) |
| `template/hybrid.tsv` | the hybrid site beside the kit's rows: the spacers, the taps' first distance and pitch |
| `cells/<name>/` | `<name>.cdl` (the cell's own schematic, not derived from its layout), `<name>.rb` (KLayout Ruby layout), `<name>.toml` (class, pins in port order, function) |
| `ruby/tl.rb`, `ruby/place.rb` | shared layout code (template, kit rules and layers, drawing helpers), row placement |
| `trimlag/` | Python drivers: jobs (workers and tool slots), figures (reading and comparing the reports), signoff (the per-cell steps), layout, drc, lvs, extract, characterise, verify, liberty, lef, antenna, verilog, vsim, xor, compare, order, pdly, history, block, blockspec, hold, holdblock, hybrid, realblock, datasheet; flow on top, imported by nothing (`tests/test_imports.py`: no import circle) |
| `lib/` | committed views: `tl_cells.lef`, `tl_site.lef`, `tl_tracks.tcl`, Liberty per corner (typ, slow, fast from `make`; hot from `make hot`), `tl_cells.v` |
| `lib/datasheets/<cell>.md` | each cell's datasheet as tables (`make datasheets`); the one-page PDF is `build/datasheets/<cell>.pdf`, not committed |
| `reports/kit_compare.md` | each cell beside its kit peer (`kit_peer` in its `.toml`) after extraction, typ/slow/fast |
| `reports/block.md` | the routed block: size, cell counts, DRC/LVS, STA against SPICE after extraction, worst path a scene |
| `reports/pdly.md` | the programmable delays: each code's delay at typ, slow and fast, the step (LSB), DNL and INL; the largest output excursion while a select input moves with the data input steady |
| `reports/history.md` | the delay cells after a held input: each edge from rest and after the input was held 1.5, 2, 3 and 10 times the cell's own delay, typ, slow and fast, against the Liberty (`SPEC.md` section 7, S30); the programmable delays' codes at one period |
| `reports/realblock.md` | the real block: gcd on the kit's cells beside trim-lag rows, both hold repairs, slacks after routing, DRC (antenna rules on) and LVS, the goals' figures |
| `reports/hold.md` | minimum delay at fast -40 C of the hold-fix cells and delay gates beside the kit's delay gates; the hold block: what `repair_timing -hold` inserted, slacks, against the buffer-only repair |
| `tests/` | pytest; `tests/cases/` inputs the project writes, `tests/fixtures/` files taken from elsewhere |
| `SPEC.md` | the library's specification: template, cells, views and corners, acceptance, planted faults, sign-off rules, goals |
| `UNMET.md` | what the specification holds that is not built or met yet; CI prints it |
| `docs/` | method notes (below) |
| `benchmarks/` | figures of the flow's own speed (`char_sessions.py`) |

## Method notes

| document | what |
|---|---|
| *The row template and its taps* (`docs/template.md`) | row, site, rails, wells, tap distance and LU.a |
| *Cell design notes* (`docs/cells.md`) | each cell's devices and why, the delay gates, the hold-fix cells |
| *What the Liberty figures mean* (`docs/liberty.md`) | delay, transition, leakage, pin capacitance and internal energy as measured; the 150 C corner |
| *Datasheets* (`docs/datasheets.md`) | what a datasheet holds and how it is checked |
| *The hold block* (`docs/hold-block.md`) | the block that shows the hold-fix cells closing hold |
| *The real block* (`docs/realblock.md`) | the hybrid site beside the kit's rows, gcd's flow, its gates and damaged copies |
| *The characterisation session* (`docs/sessions.md`) | a corner's session, a deck an arc against one deck a cell, side by side |
| *Sign-off, as CI runs it* (`docs/signoff.md`) | each rule of `SPEC.md` section 7 as it is run |
| *Each gate at its limit* (`docs/gates.md`) | every numeric gate's case just inside and just past its limit |
| *Readers that fail closed* (`docs/readers.md`) | each reader's missing, cut and garbled inputs, each least and greatest value in every order, the tools' bounds |
| *CI on a new machine* (`docs/ci.md`) | what `.ci/run` checks and installs, workers and tool slots, the steps side by side, one ngspice session a corner, where the time goes |
