"""The main job: build every cell from source and sign the library off.

    python3 -m trimlag.flow [--cell NAME[,NAME]] [--corners typ,slow,fast] [--out build]
                            [--views lib] [--report reports/kit_compare.md] [--jobs N] [--no-block]
                            [--liberty-only]

Steps: layout (klayout -b on each cell's Ruby) -> the template's Ruby checks
(ruby/template_checks.drc) on each cell -> each row cell between two
tap cells and an abutment array -> kit DRC (one GDS per batch) -> kit LVS of
each cell between taps against its hand-written CDL -> Magic extraction ->
tap DC check -> tie DC test (trimlag/tiedc.py) -> comparison with the kit peers ->
ngspice characterisation on the extracted netlists (one session per corner) ->
Liberty, Verilog, LEF -> the delay gates in order of their stages (trimlag/order.py, in
the comparison and in each Liberty) -> the Verilog in Icarus Verilog -> XOR against the kit cells ->
the placed and routed block -> the hold block (trimlag/holdblock.py: repair_timing -hold,
routed, extracted, timed, DRC and LVS) and reports/hold.md (trimlag/hold.py).
Views are written to --views (lib/ by default), the kit comparison to
reports/kit_compare.md, the block report to reports/block.md and the hold report to
reports/hold.md (a --cell run writes <out>/kit_compare.md, <out>/block.md and <out>/hold.md
unless --report is given); everything else
stays under --out. --liberty-only (make hot: --corners hot) signs the cells off as
above but writes nothing but the Liberty of each corner it simulates: no kit comparison,
no Verilog or LEF, no block, so lib/ typ/slow/fast and reports/ are left as they are.
"""
import argparse
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD, LIB, cells, kit, spice, template
from .errors import FlowError, fail
from .files import write_atomic

CI_CORNERS = ("typ", "slow")
MAIN_CORNERS = ("typ", "slow", "fast")


def jobs_default() -> int:
    """Parallel workers: TL_JOBS if set (a share of the machine), else half the cores."""
    env = os.environ.get("TL_JOBS", "")
    if env:
        if not env.isdigit() or int(env) < 1:
            raise FlowError(f"TL_JOBS must be a whole number >= 1, not {env!r}")
        return int(env)
    return max(1, (os.cpu_count() or 2) // 2)


def pmap(fn, items, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(fn, items))


# ---- layouts --------------------------------------------------------------

def build_layouts(cell_list, out: Path, jobs: int) -> dict:
    from . import layout
    gds_dir = out / "cells"
    for c in cell_list:  # one at a time: parallel runs of the kit PCell library collide
        layout.build_cell(c, gds_dir)
    return {c.name: gds_dir / f"{c.name}.gds" for c in cell_list}


def between_taps(cell: cells.Cell, out: Path) -> Path:
    """The cell between two tap cells, as it sits in a row (for DRC, LVS, extraction)."""
    from . import layout
    return layout.place(f"{cell.name}_in_row", [["tl_tap", cell.name, "tl_tap"]],
                        out / "rows" / f"{cell.name}_in_row.gds", out / "cells")


def row_cdl(cell: cells.Cell, out: Path) -> Path:
    """CDL of the between-taps layout: the cells' own hand-written CDL, instanced."""
    tap = cells.load("tl_tap")
    ports = " ".join(cell.ports)
    text = (f'.INCLUDE "{tap.cdl}"\n' + (f'.INCLUDE "{cell.cdl}"\n' if cell.name != tap.name else "")
            + f".SUBCKT {cell.name}_in_row {ports}\n"
            f"XT0 {' '.join(tap.ports)} {tap.name}\n"
            f"XC0 {ports} {cell.name}\n"
            f"XT1 {' '.join(tap.ports)} {tap.name}\n.ENDS\n")
    path = out / "rows" / f"{cell.name}_in_row.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def abutment_array(cell_list, out: Path) -> Path:
    from . import layout
    names = [c.name for c in cell_list]
    widths = {n: cell_width(out / "cells" / f"{n}.gds", n) for n in names}
    rows = layout.abutment_rows(names, widths, "tl_tap", template.load().tap_distance)
    return layout.place("abutment", rows, out / "rows" / "abutment.gds", out / "cells")


# ---- checks ----------------------------------------------------------------

def drc_all(gds_files: list, out: Path, jobs: int) -> dict:
    from . import drc
    def one(g):
        return g.stem, drc.run(g, out / "drc" / g.stem)
    return dict(pmap(one, gds_files, jobs))


def lvs_rows(cell_list, out: Path, jobs: int) -> dict:
    from . import lvs
    def one(c):
        gds = out / "rows" / f"{c.name}_in_row.gds"
        return c.name, lvs.run(gds, row_cdl(c, out), top=f"{c.name}_in_row",
                               run_dir=out / "lvs" / c.name)
    return dict(pmap(one, cell_list, jobs))


def extract_all(cell_list, gds: dict, out: Path, jobs: int) -> dict:
    from . import extract
    def one(c):
        path = extract.extract(gds[c.name], c.name, out / "ext" / f"{c.name}.spice",
                               out / "ext" / c.name, ports=list(c.ports))
        return c.name, extract.tie_wells(path)
    return dict(pmap(one, cell_list, jobs))


def tie_dc_all(cell_list, netlists: dict, out: Path, jobs: int) -> dict:
    """The tie cells' DC test on their extracted netlists: {cell: {"drops", "problems"}}."""
    from . import tiedc
    def one(c):
        return c.name, tiedc.check(netlists[c.name], c.name, c.meta["output"], c.tie_level,
                                   out / "tiedc" / c.name)
    return dict(pmap(one, [c for c in cell_list if c.tie_level is not None], jobs))


def _boundary(gds: Path, name: str):
    from . import lef
    ly, c = lef.read_cell(gds, name)
    b = c.bbox_per_layer(ly.layer(*lef.BOUNDARY))
    return b.width() * ly.dbu, b.height() * ly.dbu


def cell_width(gds: Path, name: str) -> float:
    return round(_boundary(gds, name)[0], 6)


def cell_area(gds: Path, name: str) -> float:
    w, h = _boundary(gds, name)
    return round(w * h, 6)


def characterise_all(cell_list, gds: dict, netlists: dict, corners, out: Path, jobs: int) -> dict:
    """{corner: [result dict, ...]}; logic cells from their extracted netlists,
    tap and fill cells as area-only entries."""
    from . import characterise
    def one(args):
        corner, c = args
        kind = "logic" if c.is_logic else ("tap" if c.meta["class"] == "welltap" else "fill")
        functions = {c.meta["output"]: c.meta["function"]} if c.is_logic else None
        netlist = netlists.get(c.name) or c.cdl
        pins = {p: {"I": "input", "O": "output"}[d] for p, d in c.directions.items() if d in "IO"}
        spec = characterise.make_spec(c.name, netlist, cell_area(gds[c.name], c.name),
                                      functions, pins=pins, kind=kind,
                                      settle_ns=c.meta.get("settle_ns", characterise.SETTLE_NS))
        path = characterise.characterise(spec, corner, out / "char" / corner)
        return corner, characterise.load_result(path)
    results = pmap(one, [(k, c) for k in corners for c in cell_list], jobs)
    by_corner = {k: [] for k in corners}
    for k, r in results:
        by_corner[k].append(r)
    return by_corner


def write_views(by_corner: dict, gds_dir: Path, views: Path, liberty_only: bool = False) -> list:
    """The Liberty of each corner simulated; then (unless liberty_only) the Verilog from the
    typ Liberty and the LEF from the GDS."""
    from . import lef, liberty, spice, verilog
    views.mkdir(parents=True, exist_ok=True)
    written = [liberty.write(res, views / f"{spice.corner(k).library}.lib") for k, res in by_corner.items()]
    if liberty_only:
        return written
    typ = views / f"{spice.corner('typ').library}.lib"
    if typ.exists():
        written.append(verilog.write(typ, views / "tl_cells.v"))
    written += lef.write(views, gds_dir)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", help="narrow the run to these cells (comma-separated)")
    ap.add_argument("--corners", default=",".join(MAIN_CORNERS))
    ap.add_argument("--out", default=str(BUILD))
    ap.add_argument("--views", default=str(LIB))
    ap.add_argument("--report", help="kit comparison report (default reports/kit_compare.md)")
    ap.add_argument("--jobs", type=int, default=jobs_default())
    ap.add_argument("--no-block", action="store_true")
    ap.add_argument("--liberty-only", action="store_true",
                    help="write only the Liberty of each corner (make hot): no kit comparison, "
                         "Verilog, LEF, Verilog simulation or block")
    args = ap.parse_args(argv)
    t0 = time.time()
    out, views = Path(args.out).resolve(), Path(args.views).resolve()

    def step(msg):
        print(f"[{time.time() - t0:6.1f}s] {msg}", flush=True)

    try:
        kit.root()
        template.load()
        for tool in ("klayout", "magic", "ngspice"):
            kit.tool(tool)
        cell_list = cells.all_cells(args.cell)
        every = cells.all_cells()
        needed = {c.name: c for c in every if c.name in ("tl_tap", "tl_fill_1")}
        build = {c.name: c for c in cell_list} | needed
        step(f"layout of {len(build)} cells")
        gds = build_layouts(list(build.values()), out, args.jobs)
        step("template checks")
        from . import tplcheck
        misses = {k: v for k, v in tplcheck.check_cells(list(build.values()), out / "cells",
                                                        out / "tplcheck", args.jobs).items() if v}
        if misses:
            raise FlowError(f"template checks fail: {tplcheck.summary(misses)}")
        row_cells = [c for c in cell_list if c.meta["class"] != "welltap"]
        batches = [between_taps(c, out) for c in row_cells]
        batches.append(abutment_array(list(build.values()), out))
        step(f"DRC of {len(batches)} GDS")
        bad = {k: v for k, v in drc_all(batches, out, args.jobs).items() if v}
        if bad:
            raise FlowError(f"DRC errors: {bad}")
        step("LVS between taps")
        lvs = lvs_rows([c for c in row_cells if c.is_logic], out, args.jobs)
        if not all(lvs.values()):
            raise FlowError(f"LVS mismatch: {[k for k, v in lvs.items() if not v]}")
        from . import extract
        tap = extract.tap_check(gds["tl_tap"], "tl_tap", out / "ext" / "tl_tap")
        if not tap["ok"]:
            raise FlowError(f"tap DC check failed: {tap['problems']}")
        logic = [c for c in cell_list if c.is_logic]
        step("extraction")
        netlists = extract_all(logic, gds, out, args.jobs)
        ties = tie_dc_all(logic, netlists, out, args.jobs)
        for name, res in ties.items():
            print(f"  {name}: " + ", ".join(f"{k} {d:.2f} mV" for k, d in res["drops"].items()))
        problems = [p for res in ties.values() for p in res["problems"]]
        if problems:
            raise FlowError(f"tie DC test failed: {problems[0]}")
        from . import compare, order
        if compare.peer_cells(cell_list) and not args.liberty_only:
            step("comparison with the kit peers")
            report = Path(args.report) if args.report else \
                out / "kit_compare.md" if args.cell else compare.REPORT
            print(f"  {compare.run(cell_list, gds, netlists, out, report, args.jobs)}")
            bad = order.report(report)
            if bad:
                raise FlowError(f"delay gates out of order in {report}: {bad[0]}")
        step(f"characterisation at {args.corners}")
        corners = args.corners.split(",")
        by_corner = characterise_all(list(build.values()), gds, netlists, corners, out, args.jobs)
        step("views")
        for p in write_views(by_corner, out / "cells", views, args.liberty_only):
            print(f"  {p}")
            bad = order.liberty(p) if p.suffix == ".lib" else []
            if bad:
                raise FlowError(f"delay gates out of order in {p}: {bad[0]}")
        if (views / "tl_cells.v").exists() and not args.liberty_only:
            from . import vsim
            step("Verilog in Icarus Verilog")
            typ = views / f"{spice.corner('typ').library}.lib"
            problems = vsim.run(views / "tl_cells.v", typ, out / "vsim")
            if problems:
                raise FlowError(f"Verilog simulation: {problems[0]}")
        from . import xor
        hits = xor.copies(gds)
        if hits:
            raise FlowError(f"cells that are copies of kit cells: {hits}")
        if not (args.no_block or args.liberty_only):
            from . import block
            step("block")
            res = block.run(run_dir=out / "block", gds_dir=out / "cells")
            print(block.report(res), end="")
            path = Path(args.report).with_name("block.md") if args.report else \
                out / "block.md" if args.cell else block.REPORT
            print(f"  {write_atomic(path, block.render(res))}")
            if not block.ok(res):
                raise FlowError("the routed block fails DRC, LVS, its constraint table or "
                                "the STA-against-SPICE check")
            from . import hold, holdblock
            step("hold block")
            res = holdblock.run_all(run_dir=out / "hold", gds_dir=out / "cells")
            print(holdblock.summary(res), end="")
            path = Path(args.report).with_name("hold.md") if args.report else \
                out / "hold.md" if args.cell else hold.REPORT
            fast = views / f"{spice.corner(hold.CORNER).library}.lib"
            print(f"  {hold.write(path, fast, block_section=holdblock.render(res))}")
            bad = holdblock.check(res)
            if bad:
                raise FlowError(f"the hold block fails: {bad[0]}")
        step("done")
    except FlowError as exc:
        fail(str(exc))


if __name__ == "__main__":
    main()
