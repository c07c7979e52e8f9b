# Sign-off, as CI runs it

The rules and their tolerances are `SPEC.md` section 7's; this is how each is run.

- Layout rebuilt from the Ruby sources (`klayout -b`, kit PCells `SG13_dev` nmos/pmos).
- Template Ruby checks (`ruby/template_checks.drc`, KLayout DRC DSL, via `trimlag/tplcheck.py`) on every cell, misses by rule: `TPL.boundary`, `TPL.rail`, `TPL.nwell`, `TPL.psd`, `TPL.pin_access`, `TPL.metal2` (only with `metal2 = "why"` in the `.toml`), `TPL.edge`.
- Kit DRC (`run_drc.py --no_density`) on each row cell between two tap cells and on an
  abutment array (`layout.abutment_rows`): every cell and its mirror beside every other and
  itself, in each order, once, in an Euler sequence (1597 cells where every pair apart took
  2716); a tap wherever tapcell would put one, the cell before it repeated after it so its
  pair still stands side by side; the second row the first reversed and flipped to share
  VDD, the third shifted by one cell to share VSS. A test proves every ordered pair is in
  it and the taps within reach, and finds a pair left out.
  The deck costs about the same whatever the layout's size, so the rows are checked in one
  batch (`signoff.drc_all`, `drc.run_batch`): every `<cell>_in_row` placed once in one GDS
  (`layout.place_apart`, `build/ci/rows/rows_drc.gds`), side by side, 200 um
  (`drc.FRAME_GAP`) between two rows' bounding boxes, farther than any rule of the deck
  reaches (the farthest spacing and enclosure rules of the kit's table reach 150 um, LBE.d;
  on the layers the cells draw, LU.a and LU.b, 20 um; the larger figures are areas, counts,
  widths and the 800 um density windows, whose rules are off), and the batch under the
  1 mm2 above which the deck tiles its filler tables. One run; each row's counts are the
  report's markers in its frame, its bounding box grown by half the gap: every marker is
  placed through the report's cell references into the top, counts once for each frame one
  of its places lies in, and a marker outside every frame, a row asked for and not in the
  batch (or in it and not asked for), parts closer than the gap and a report of another top
  cell each fail the run with one line (`tests/test_drc_batch.py`, on copies of the
  session's run). The abutment array is a run of its own, beside the batch. With two rows
  of a batch damaged, tl_inv_1's with a Metal1 space one grid step below M1.b and
  tl_dly4_1's with a GatPoly space one grid step below Gat.b, each fails with its rule
  alone and every other row passes (`tests/test_faults.py`); each damaged row alone gives
  the counts it gives in the batch (`python3 -m benchmarks.batches`: M1.b 3, Gat.b 3).
- Kit LVS on each logic cell (LEF class CORE, CORE TIEHIGH, CORE TIELOW) between two
  taps against the cells' own CDL. A tapless cell alone has floating bulks, so it is
  checked as it sits in a row. The rows are checked in one deep run (`signoff.lvs_rows`,
  `signoff.lvs_batch`, `lvs.run_rows`, in `build/ci/lvs/rows`): the layout's top
  (`rows_lvs`) holds each `<cell>_in_row` once, 10 um apart, each flattened into one cell, so
  that its wells and substrate reach VDD and VSS through its own taps inside its own
  circuit (the cell alone would be a circuit whose floating NWell and substrate deep mode
  makes two extra pins, as `block.lvs_copy` says); the schematic's top instances each row's
  subcircuit (the row CDL `signoff.row_cdl` writes: its taps and the cell, in the `.toml`
  port order), and the deck's `align` flattens the cell's and the taps' subcircuits into the
  row, as flat mode flattens everything, so each row circuit is compared as the row alone
  was (devices named `C0.N0` as before, the deck's simplify on the row's devices). Deep mode
  makes a circuit's pins from its connections upward: a text in the top on each of the
  row's pins, `R<i>_<pin>`, names a top net and makes the pin, and the schematic top gives
  the row the same nets and has them all as its ports, so the deck's top port check
  (`flag_missing_ports`) compares every row's pin names as it compared the row's own at its
  top (a mismatch between two nets of row i is that row's `Port mismatch 'A' vs. 'Y'`). The
  substrate is one net under the whole batch, so every row's VSS is the top's one VSS, on
  both sides. A row's verdict is its own circuit pair (status, pairs, its error entries) and
  the top's entries that name it (`lvs.read_rows`); the run is refused with one line when a
  row asked for is not in it or one is that was not asked for, when the schematic top
  instances another row at an index, when a top entry names no one row (a port mismatch
  across two rows' nets, any entry that is not a port mismatch, or that subcircuits failed
  while every row matched), when the top fails while every row matches, and when the
  deck's log says match and a row does not, or the other way round. A row without its taps
  in such a batch fails (its floating wells and substrate are pins and nets of its own), as
  it does alone. The row's CDL instances the cell in the port order of its
  `.toml` `pins` list, not its CDL header, which `cells.header_problems` checks on its own
  (the flow's first step). The `.toml` rather than another view: the LEF is written from
  the layout's labels and the Liberty's pins from the characterisation, which reads the
  cell's ports, so neither is a source of its own beside the build it would check, and a
  LEF gives no port order; the `.toml` is declared once, beside the schematic. KLayout compares MOS W and L with its default tolerance: a
  relative 1e-6 of the two values' mean, no absolute part (KLayout source
  `src/db/db/dbDeviceClass.cc`: `default_relative_tolerance = 1e-6`, which
  `EqualDeviceParameters` applies to every primary parameter when a device class sets no
  comparer; W and L are the primary parameters of `DeviceClassMOS4Transistor`, per
  `src/db/db/dbNetlistDeviceClasses.cc`; the absolute/relative pair is described in the API
  reference, *Class EqualDeviceParameters*), plus a floating-point guard of 1e-10 of the
  value. The kit deck (`tech/lvs/sg13g2.lvs` and its `rule_decks/`) sets no tolerance for
  MOS devices (only 5 % for inductors and 1 % for diodes, `custom_devices.lvs`), reads the
  CDL's MOS lines into KLayout's own `DeviceClassMOS4Transistor` (`custom_reader.lvs`: W =
  w x m, `ng` ignored) and simplifies both netlists before comparing (`simplify`:
  KLayout's `Netlist::simplify`, which combines parallel devices with the same gate, bulk
  and source/drain pair and L within 1e-6 um, W summed; `--combine_devices` is left off),
  so a device of `ng` fingers is compared as one of its total W. Run on `tl_inv_1`'s MN0
  (KLayout 0.30.8): W 0.5 um matches at w = 0.50000050004u and not at 0.50000050006u
  (the bound 1e-6 x 0.50000025 + 5e-11 um = 5.00050e-7 um), also below (0.4999995u matches,
  0.4999994996u not); L 0.13 um matches moved by 0.98 x 1e-6 and not by 1.02 x 1e-6.
- `run_lvs.py` exits 0 on a match and on a mismatch alike (run: a good row, a row with two
  ports exchanged) and 1 when the run fails (run: a CDL line its reader refuses, a missing
  CDL, a top cell not in the GDS). `trimlag/lvs.py` makes a non-zero exit a failure, never
  a verdict, and reads the verdict twice: from the `.lvsdb` (every circuit, pin, net and
  subcircuit pair Match or an ambiguous net's MatchWithWarning, every device pair Match, a
  device's MatchWithWarning being a pair whose parameters or classes differ; a pair that
  claims a match accounting for every net, device, pin and subcircuit of both circuits; no
  error entry, where the deck's top port check `flag_missing_ports` reports) and from the
  deck's log (exactly one of its two verdict lines). An unreadable, cut or garbled `.lvsdb`
  or log, and a `.lvsdb` and log that disagree, are failures with one line. KLayout's LVS
  has no count bound on a whole run (the comparer's `max_depth` and
  `max_branch_complexity` bound only its net matching), so each run has a time-out:
  600 s for a cell (which takes about 7 s, 3 s of it starting KLayout), 1800 s for a
  block's deep run (about 8 s today).
- Damaged CDL copies, run by CI every time for every logic cell (`tests/lvs_damage.py`,
  the session step `lvs_damage`, `tests/test_lvs_damage.py`), each run as sign-off runs
  LVS, in a batch (`tests/conftest.py` `damaged_lvs_batches`): each copy is the cell's row
  under a name of its own, `<cell>__<case>` (the layout's `<cell>_in_row` copied under that
  name, the damaged CDL's subcircuit renamed `<cell>__<case>__<cell>`), in a deep batch of
  its damage kind beside every good row: the eight W and L moves of every cell in one run,
  the exchanged ports in another; each copy's verdict and reasons are its own circuit's
  (given under the row's name, `<cell>_in_row`, as a run of the row alone names them), and
  a good row beside them that does not match fails the batch. The one exchange of VSS
  (`tl_tielo`'s L and VSS) runs alone, a row between taps as before (`signoff.row_cdl`,
  `lvs.run`): in a batch VSS is the one net every row shares at the top, so the exchange
  would change the top's graph through another row's pins instead of staying in its own
  circuit. The exchanged ports have a run of their own so that their only finding, the
  deck's port check, is the whole run's: a `.lvsdb` without its port entries then pairs
  every row against the log's mismatch line, and disagrees. `python3 -m
  benchmarks.batches` runs every case of `tl_inv_1`, `tl_buf_4` (parallel fingers combined)
  and `tl_tielo` (whose W and L moves leave its device unpaired) both ways, each alone in
  flat mode as before and in its batch: every verdict, the row circuit's device counts on
  each side and every reason that names a device or a port are the same. The first
  MOS line of the cell's `.SUBCKT` with its W moved up, and then down, by 1.02 x the
  tolerance fails, and
  `lvs.diagnose` reports that device alone on the schematic side, with its moved W (named
  `C0.N0` for `MN0`: KLayout drops the element letter and the row's instance `XC0` puts
  `C0.` in front; paired with its layout device, W is the one parameter that differs;
  `tl_tielo`'s is left unpaired instead and its own line gives its parameters); moved by
  0.98 x it matches, up and down; the same for L. The move is relative to what the comparer compares:
  W moves the device's w by the fraction of 1e-6 of the W of its parallel group (w x m
  summed over the CDL devices that combine with it), L moves the L of the whole group.
  And two ports exchanged in the `.SUBCKT` line, the body untouched: the cell's first
  input and its output, the pair most likely written in the wrong order (a tie cell, which
  has no input: its output and the rail it ties to, VDD for `tl_tiehi`, VSS for
  `tl_tielo`, the two ends of its output device). Any such exchange leaves the flattened
  row the same graph with two top-level net names exchanged, so only the comparison of
  port names can find it: it fails for all 15 cells, caught by the deck's top port check
  ("Port mismatch 'A' vs. 'Y'"). Nine cases a cell (W and L each inside and past, up and
  down; the ports), 135 for the 15 logic cells, in three runs of the kit's deck (the
  moves, the ports, `tl_tielo`'s ports alone) where they took 135.
- Magic extraction with parasitic C; ngspice at typical (mos_tt, 1.20 V, 27 C) and slow
  (mos_ss, 1.08 V, 125 C), one session per corner holding every cell, one thread
  (`characterise.characterise_many`: per cell a DC deck of its input states and a deck of
  its arcs, run in turn in the cell's folder); the simulated logic must match the Verilog
  model; the tap cell gets a connectivity (DC) check of its ties.
- Tie DC test (`trimlag/tiedc.py`) on the extracted tie cells: with 1 uA drawn (pulled
  from H to VSS, pushed into L from VDD) the output stays within 10 mV of its rail at
  typical and slow. Tie cells have no timing arcs: Liberty function "1"/"0" and
  cell_leakage_power only; Verilog `assign H = 1'b1;` with an empty specify.
- Liberty regenerated and compared figure by figure with `lib/` (1 % or 0.5 ps); Verilog
  specify delays equal the Liberty; committed LEF equals the regenerated one and every
  LEF pin lies on its Metal1 shape.
- The delay cells after a held input (`trimlag/history.py`, `SPEC.md` section 7, S30): every
  delay gate, hold-fix cell and code of a programmable delay (found from the `.toml` files)
  on the extracted netlist at typical, slow and fast, at the report point (40 ps, 5 fF), one
  ngspice run a cell, code and corner, one thread: from rest and after its input was held
  1.5, 2, 3 and 10 times its own delay (the larger of its two Liberty figures there); after
  each hold of 2x or more, each edge within 2 % or 2 ps of its Liberty figure, the larger. A
  case, an edge or a hold without a result is a miss. CI runs the bench from its own
  netlists (the session step `history`), compares `reports/history.md` with its own and
  holds the bench to the committed Liberty; a miss of a cell `UNMET.md` lists with its
  figures (the goals G16, G17, G19, G20) is shown, any other fails, and the flow stops on
  it.
- Antenna figures in the LEF (`trimlag/antenna.py`, `SPEC.md` section 7, S29). Written from
  each cell's GDS by KLayout connectivity on the kit's layers (Activ 1/0, GatPoly 5/0, Cont
  6/0, Metal1 8/0 and its labels 8/25, Via1 19/0, Metal2 10/0 and its labels 10/25): a gate
  is GatPoly over Activ, a source/drain Activ less GatPoly, both reaching Metal1 through
  Cont; a pin's gate area is the area of every gate whose GatPoly is on its net, its
  diffusion area that of every source/drain on it. On a signal pin, as the kit's LEF has
  them: `ANTENNADIFFAREA a LAYER Metal1 ;` when it has diffusion (the outputs),
  `ANTENNAMODEL OXIDE1 ;` and `ANTENNAGATEAREA a LAYER Metal1 ;` when it has gates (the
  inputs), four decimals (half up, trailing zeros dropped); none on the rails. The method is
  the kit's: run on the kit's GDS it gives every figure of the kit's `sg13g2_stdcell.lef`
  over all 84 cells as the LEF writes it, 284 on Metal1 (199 input gate areas, one inout's
  gate and diffusion areas, 83 output diffusion areas, the antenna diode's input diffusion
  area) and the one on Metal2 (`sg13g2_sdfbbp_1`'s D, a Metal2 pin: 0.1378, its Metal1
  figure too); every kit signal pin carries exactly the statements its computed figures call
  for (no kit figure needs rounding past four decimals, so its rounding is not seen; ours is
  half up). The kit's LEF also gives, on 9 pins of its flip-flops (RESET_B of eight, D of
  `sg13g2_sdfbbp_1`), the metal figures `ANTENNAPARTIALMETALAREA`, `ANTENNAPARTIALCUTAREA`,
  `ANTENNAMAXAREACAR` and `ANTENNAMAXCUTCAR`; ours gives none of these. `lef.check` holds
  the LEF's statements to those of the GDS. The check against the extracted netlist (run by
  the flow after the views and by `tests/test_antenna.py`): each signal pin's gate area
  against W x L summed over the Magic-extracted MOS devices whose gate is on the pin's net,
  its diffusion area against AD summed over the drains and AS over the sources on it (Magic
  gives a diffusion shared by several devices to one of them and 0 to the rest, so each
  counts once), within 1e-4 um2: the LEF's rounding is at most 5e-5 um2, Magic prints 6
  significant digits, and the smallest gate a cell can hold (0.15 x 0.13 um) is 195 times
  the limit. Today every figure agrees exactly. A copy with `tl_pdly2_1`'s S0 given `tl_inv_1`'s A
  gate area, or `tl_tiehi`'s H given `tl_tielo`'s L diffusion area, fails; a figure 0.98 x
  the limit up or down passes, 1.02 x fails.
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
  One session a corner: a DC deck (leakage states, the tie cells' outputs) and one
  transient deck a settle window, each cell and each kit peer simulated once (a peer shared
  by several cells, `sg13g2_dlygate4sd3_1`, too), a cell and its peer with one window: 3 ns,
  or the longest `settle_ns` of the cells that share the peer (`tl_hold2_1`'s 12 ns for the
  delay gates and hold-fix cells); its input edges come from a behavioural source through a 0 V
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
  with Metal2 straps in VDD/VSS pairs at a pitch that leaves the library's widest cell
  room between two pairs (`block.strap_pitch`: its width and a pair's, rounded up to whole
  sites, and a site on each side): the detailed placer keeps cells from under a Metal2
  strap)
  through every logic cell (one of each at the head of a chain from `a` to `y`, the rest
  `tl_inv_1`: 24 stages, or more so that 20 of them are `tl_inv_1`), plus one `tl_tiehi`
  and one `tl_tielo` driving output ports `hi` and `lo`, whose nets also tie a
  programmable delay's select pins (its most significant high, the others low: one code,
  which OpenSTA's constants from the tie cells select among its `when` groups)
  (no buffer repair runs, so OpenROAD keeps them); KLayout merges the routed DEF with
  the cell GDS using the kit's `sg13g2.map`.
  After global routing OpenROAD's `repair_antennas` (`-iterations 5`, ORFS's default, its
  count bound; the pins' antenna figures from the LEF, the ratios from the kit's tech LEF;
  the library has no antenna diode cell, so it can only reroute) and `check_antennas`
  (`grt_antennas.rpt`), then detailed routing; the hold block the same (one `block.tcl`).
  Kit DRC on the merged GDS with the antenna rules (`run_drc.py --no_density --antenna`,
  `drc.run(antenna=True)`: the kit's `antenna.drc` deck beside the main and maximal ones;
  it logs no completion line of its own, so its log must reach its last rule, Ant.i, and
  the merged report must declare it); kit LVS in deep mode against a CDL built from the routed DEF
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
- The 150 C Liberty and the datasheets, as *What the Liberty figures mean* (its 150 C part) and *Datasheets* in `docs/` describe.
- The hold-fix report and the hold block, as *The hold block* in `docs/` describes:
  `reports/hold.md` regenerated from the committed fast Liberty (our cells, the kit's delay
  gates from its own) and compared (1 % or 0.5 ps), every figure of our cells re-simulated
  at fast on the independent bench (5 % or 2 ps; a Liberty with rise and fall swapped, its
  delays halved, or a minimum that is really a maximum fails), UNMET.md holding a row for
  the 36 ps/um2 goal exactly when a hold-fix cell misses it; the hold block placed,
  repaired, routed, extracted (OpenRCX) and timed, with its report sections regenerated
  and compared.
- The real block, as *The real block* in `docs/` describes: gcd on the kit's cells beside
  trim-lag rows on the hybrid site, hold repaired with every cell available and with the
  kit's cells only, routed, OpenRCX and OpenSTA a scene; hold at fast >= 0 in both, the
  reference's setup at slow >= 0, a tap in every trim-lag row, every constraint read back
  as `template/block.tsv`'s real_ rows state it, the kit DRC with its antenna rules 0 and
  deep LVS matched; `reports/realblock.md` regenerated and compared (1 % or 0.5 ps).
- Planted faults that must be caught: a Metal1 space one grid step below the rule (DRC), the only
  contact of a gate removed (LVS), a LEF pin moved off its shape, a Liberty delay halved,
  the tie DC limit set 1 % below the measured drop, a tie output device with a 10x
  longer gate (tie DC test), and the cut of the node between the second and
  third stages of `tl_dly4_1` (LVS fails, and the extracted copy no longer matches the
  Verilog model at DC while the good cell, on the same bench, does).
