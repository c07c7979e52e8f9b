# Each gate at its limit

Every numeric gate has a case just inside its limit and one just past it, on each side
the gate has (tests named for what they prove). Inside, the check passes and past, it
fails, except for the XOR, whose limit is a tolerance: inside it a cell is a copy (the
check fails), past it not.

What each gate does with an input it cannot read (removed, cut short, a line garbled), the
least and greatest values in every order and the tools' bounds are in *Readers that fail
closed*.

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
| LEF antenna figures against the extracted netlist (`antenna.check`, `SPEC.md` section 7, S29) | 1e-4 um2 | passes: `tl_inv_1`'s A gate area and Y diffusion area each set to the netlist's figure moved up and down by 0.98 x the limit | fails: 1.02 x: the one problem; `tl_pdly2_1`'s S0 given `tl_inv_1`'s A gate area, `tl_tiehi`'s H given `tl_tielo`'s L diffusion area, a statement left out, on Metal2, another model, a figure on a rail | `test_antenna.py::test_figure_just_inside_the_limit_passes_just_past_fails` |
| LEF pins on their shapes (`lef.check`) | each pin RECT inside its labelled Metal1 | passes: the RECTs of A and of Y, redrawn in place (edge on edge with the shape) | fails: moved one grid step (5 nm) left, right, down or up | `test_faults.py::test_lef_pin_exactly_on_its_shape_passes_one_grid_step_off_fails` |
| Datasheet Liberty figures (`datasheet.liberty_diffs`) | 1 % of the Liberty's (and the LEF's, the kit LEF's for the area) | passes: a timing figure (typ, fast, hot), a pin capacitance, two leakages, an area, a kit peer's width and an area ratio of `tl_inv_1`'s datasheet moved up and down by 0.98 % | fails: the same at 1.02 %: that figure is the one difference; a row renamed (missing and extra) | `test_datasheet.py::test_liberty_figure_just_inside_passes_just_past_fails` |
| Datasheet sweep at 27 C vs the typ Liberty (`datasheet.sweep_diffs`) | 5 % or 2 ps, the larger | passes: `tl_dly4_1` cell_fall (5 %) and `tl_inv_1` fall_transition (2 ps) set 0.98 of the limit above and below the Liberty | fails: 1.02 of the limit: the one difference | `test_datasheet.py::test_sweep_gate_just_inside_passes_just_past_fails` |
| Datasheet rebuilt vs committed (`datasheet.regenerated_diffs`) | 0.5 ps or 1 %, text exact | passes: `tl_dly4_1`'s 85 C cell_rise moved up and down by 0.98 % | fails: 1.02 %; the function text changed; a spread that no longer follows its table (`derived_diffs`) | `test_datasheet.py::test_sweep_figure_moved_past_1pct_is_caught` |
| 150 C delays within 25 C of 125 C (`liberty.hotter_diffs`) | every cell_rise/cell_fall figure 0.8 to 1.1 x the slow Liberty's | passes: the first and last figure of each table of `tl_dly4_1` set to 1.0999 x and 0.8001 x the slow figure | fails: 1.1001 x and 0.7999 x: the one difference; a cell removed | `test_hot.py::test_hot_figure_just_inside_the_band_passes_just_past_fails` |
| Delay gates in order (`order.liberty`, `order.report`) | each gate strictly below the next in stages, per corner, edge and point | passes: a `tl_dly4_1` table point 1e-6 ns short of its `tl_dly6_1` neighbour's (up) or past its `tl_dly2_1` neighbour's (down), cell_rise and cell_fall | fails: the same point moved onto the neighbour's figure: that point is the one miss; two gates swapped (each pair, each corner) fail at every point; in the report too | `test_order.py` |
| Delay gate keeps the kit edge and Cin (`test_compare.not_kept`) | our A rise, A fall, A Cin no larger than the peer's | passes: `tl_dly2_1`'s figure set to its peer's (each corner and figure) | fails: 0.1 % past it, the one miss | `test_compare.py` |
| Hold report regenerated vs committed (`hold.compare`) | times 1 % or 0.5 ps (ps or ns, the unit in the label), others 1 %, text exact | passes: a delay over and one on the 0.5 ps floor, a kit figure, an area, a slack in ns and one in ps, a count and an area of the hold block, each moved up and down by 0.99 x its limit | fails: 1.01 x: the one difference; a count moved by one, text changed, a row missing or extra | `test_hold.py::test_figure_moved_just_inside_its_limit_passes_just_past_fails` |
| Hold report vs the independent bench at fast (`hold.bench_diffs`) | 5 % or 2 ps, the larger; no minimum above a delay the bench finds | passes: each cell's minimum set 0.99 x the limit above and below the bench; a made-up cell on the 2 ps floor | fails: 1.01 x; rise and fall swapped, delays halved, the maximum given as the minimum | `test_hold.py::test_bench_gate_just_inside_passes_just_past_fails` |
| History gate (`history.gate`, S30) | after a hold of 2x the own delay or more, each edge within 2 % or 2 ps of its Liberty figure, the larger | passes: a Liberty copy's figure at the report point moved so that the bench (at the old figure) is 0.98 x the limit from it, up and down: `tl_dly4_1`'s rise at typ (2 %), `tl_dly2_1`'s at fast (the 2 ps floor), `tl_hold1_1`'s fall at slow, `tl_pdly3_1` code 5's fall at typ | fails: 1.02 x: that case and edge after 2x, 3x and 10x, nothing else (the other codes pass); one hold of 2x, 3x or 10x past it wherever it stands (1.5x is not held to it); a cell, a code, an edge, a hold missing, or a delay that is not a number | `test_history.py::test_gate_just_inside_passes_just_past_fails` |
| History goals (`spec.status`, G16-G20) | `<=` and the strict `<` of a figure of `reports/history.md` | met: `tl_pdly3_1`'s periodic DNL 0.4999 (< 0.5) | missed: 0.5000, and then `UNMET.md` must hold a row (it holds none) | `test_spec.py::test_a_strict_limit_at_its_figure_is_missed_just_inside_is_met` |
| Hold-fix goal (`hold.unmet`) | 36 ps/um2 at fast, one-sided | met: 36.00 and 36.01 | not met: 35.99, and then UNMET.md must hold the row | `test_hold.py::test_goal_at_36_is_met_just_below_is_not` |
| Hold block (`holdblock.check`) | hold slack at fast >= 0, setup slack at slow >= 0 (after routing, OpenRCX), a hold-fix cell inserted, DRC 0, LVS match, a tap in every row, constraints as stated, each path's STA within 10 % of SPICE at fast (every path and edge present), buffer-only closes hold with more area | passes: each slack exactly 0, one hold-fix cell among the inserted, STA 9.99 % above or below SPICE, buffer-only area 0.001 um2 more | fails: each slack -0.001 ns, only `tl_buf_1` inserted or nothing, one DRC error, a mismatch, a row without a tap, one constraint off, STA 10.01 % off, buffer-only area equal; a figure missing; the copy without repair (hold); the routed DEF with the hold cells renamed; a fast Liberty scaled by 1.15 or 0.85 (STA against SPICE) | `test_holdblock.py::test_each_gate_just_inside_passes_just_past_fails` |
| Hold block constraints read back (`blockspec.hold_diff`) | 1e-4 of the table; each scene's SPEF from its RC set's kit rules | passes: every value at 0.9 x the limit up and down | fails: 1.1 x; a min delay 1 % off, min and max swapped, two scenes' RC swapped | `test_holdblock.py::test_each_hold_readback_just_inside_and_just_past` |
| Programmable delay codes in order (`pdly.monotonic_diffs`) | at every table point and corner, each edge of code k+1 strictly slower than code k; the slower edge of code k faster than the faster edge of code k+1; the unconditioned group equal to the slowest code | passes: one point of one code, each corner, edge and pair of neighbouring codes, set one step of the file's digits slower than its neighbour below (and the overlap case likewise) | fails: the same point equal to its neighbour or one step faster: that point is the one miss (the overlap check names it too); two codes' tables swapped; the unconditioned group one step off; `tl_pdly3_1`'s layout with S0 and S1 wired to each other's bits (F1), extracted and simulated at typical on the report's bench: codes 1/2 and 5/6 the only misses, the good cell none | `test_pdly_checks.py`, `test_pdly.py::test_select_inputs_swapped_caught_by_lvs_and_order` |
| Select glitch (`pdly.glitch_diffs`) | X within 10 % of VDD of its rail while a select input moves with A steady (`SPEC.md` section 7, S24) | passes: an excursion of exactly 10 % | fails: 10.01 %; a (corner, data level, select pin) without a result; the schematic with one PMOS switch moved across the whole pull-up stack | `test_pdly_checks.py`, `test_pdly.py::test_select_change_with_a_steady_does_not_move_x` |
| Characterisation window (`characterise.check_settled`) | each edge's output within 1 % of VDD of its rail at the end of its window (`SPEC.md` section 7, S28) | passes: one point's output 0.99 % off its rail, after a rise and after a fall | fails: 1.01 %, that point alone | `test_characterise_readers.py` |
| Programmable delay report vs the bench (`pdly.bench_diffs`) | 5 % or 2 ps, the larger | passes: the report as written | fails: one code's rise doubled, the one miss; a code not simulated | `test_pdly.py`, `test_pdly_checks.py` |
| DNL goal (`pdly.unmet`) | \|DNL\| < 0.5 LSB | met: 0.499 | not met: 0.5 and 0.501 | `test_pdly_checks.py` |
| OpenSTA per code (`sta.path_reports` with case analysis) | each code's A->X arrival within 0.5 ps of its Liberty figure | passes: the figure moved 0.49 ps up or down | fails: 0.51 ps; two codes' tables swapped (those codes miss); without case analysis, a code's group left out moves the min path | `test_sta.py` |
| XOR against the kit (`xor.copies`) | XOR pieces up to 20 nm wide ignored | a copy, caught: every kit cell with its largest Activ, GatPoly or Metal1 shape moved 1 or 4 grid steps left or right; a renamed kit cell; a near copy mirrored and renamed in a GDS | not a copy: the same shape moved 5 grid steps; a kit cell with one transistor's Activ and gate removed (each kit cell with a transistor); none of our cells | `test_xor.py` |
| Reports regenerated: counts and text (`figures.compare`) | a count (a whole number whose row, column and section labels carry no unit: instances, cells of a master, DRC and LVS figures, inserted cells, rows) and the text between the figures, exactly | passes: each committed report against itself | fails: every count of `reports/block.md` and `reports/hold.md` moved by one, up and down, each the one difference (and 1000 moved to 1001 or 999, which 1 % would let through); a word of each report's prose; a heading; a row name; a text figure | `test_figures.py` |
| Kit LVS, MOS W and L (`lvs.run` on each row, `SPEC.md` section 6, F9) | KLayout's default relative tolerance, 1e-6 of the two values' mean (the kit's deck sets none) | matches: each logic cell's first MOS device's W, then its L, moved 0.98 x the tolerance up and down (W relative to its parallel group's sum) | fails: 1.02 x, up and down, with that device alone named in the diagnosis and the moved figure the one that differs; two ports of the `.SUBCKT` line exchanged (F10) | `test_lvs_damage.py` |
| CDL header against the `.toml` pins (`cells.header_problems`, S26) | the same ports in the same order, each with a `*.PININFO` direction | passes: every cell | fails: two ports exchanged (each logic cell), a port's `*.PININFO` entry removed; the flow stops at its first step | `test_lvs_damage.py` |
| Route report against OpenROAD's count (`block.droute_violations`) | the report's violations equal the count the log gives for the last routing iteration; 0 for a clean route | passes: a clean route's empty report with its count 0; a report of 4 violations with its count 4 | fails: the report emptied or cut inside a violation, a line garbled, the count missing or another | `test_block_readers.py` |
| Liberty limits (`liberty.write`, `python3 -m trimlag.liberty check`) | `max_capacitance`, `max_transition`, `default_max_transition` equal to the greatest index figure; each capacitance range around its mean | passes: the limits at the greatest figure with the index in four orders | fails: a limit at the last figure where it is not the greatest, a limit off the greatest figure, a range that does not hold its mean | `test_liberty_readers.py` |
| Kit comparison result files (`compare._read`) | one leakage line an input state, each line of its kind and length, nothing after DONE | passes: the files as written | fails: a leakage line fewer or more, a line of another kind or length, a key twice, a line after DONE | `test_compare_readers.py` |
| `UNMET.md` against `SPEC.md` (`spec.check`) | a row for every requirement whose evidence fails, none for one whose evidence holds | passes: the tree; a goal figure exactly at its limit (53.00 ps/um2, 36.00 ps/um2) | fails, each alone: a cell removed from the typ Liberty or from the LEF, a fault test renamed, a goal 0.01 below its limit with no row, a met goal still listed, a row removed, an id the specification lacks, a template value changed | `test_spec.py` |
| README cell table (`test_readme.table_diffs`) | the kit report's figures as written | passes: the committed README | fails: a delay or a kit area moved by one in its last digit | `test_readme.py` |
