"""Magic parasitic extraction of one cell, and checks on the extracted netlist.

    python3 -m trimlag.extract X.gds [--cell C] [-o C.spice] [--run-dir D]
                               [--ports A,Y,VDD,VSS] [--tap-check]

Extraction (Magic, kit tech ihp-sg13g2, extract style ngspice()):
    gds read X.gds; load C; extract all;
    ext2spice lvs; ext2spice cthresh 0; ext2spice -o C.spice
The .subckt is named C; its ports are the Metal1 labels (8/25 text) of the
cell; MOS lines are `X.. d g s b sg13_lv_nmos|sg13_lv_pmos ad= pd= as= ps= w= l=`,
i.e. calls of the kit's ngspice subcircuits; every coupling capacitance
Magic finds is kept as a C line (cthresh 0).  The substrate node is named
by its tie (VSS in a tied cell), so caps to substrate appear as caps to VSS.

net_caps() sums, for each net, every C element that touches it (to any other
net, rails included) -> total parasitic C in fF.

tap_check() -- what the tap "DC test" asserts (structural, on Magic's own
connectivity; a DC sim cannot see wells because Magic's ngspice style emits
no well diodes):
  Magic's IHP tech turns n+ Activ (no pSD) inside NWell into `nsd`, which is
  connected to `nwell`; p+ Activ (pSD) outside NWell into `psd`, which is
  part of the substrate node.  So a tied cell has NWell == VDD and
  substrate == VSS as single nodes.  The check asserts:
   1. the layout has >=1 NWell, >=1 n+ Activ in NWell and >=1 p+ Activ
      outside NWell (from the GDS, via klayout.db);
   2. Magic `getnode` inside every NWell region returns the VDD net, and on
      every n+ tie returns VDD;
   3. Magic `getnode` on every p+ tie returns the VSS net, and the .ext's
      `substrate` node is named VSS;
   4. no unlabelled NWell node (`w_...#`, type nw) is left in the .ext
      (hierarchical GDS are flattened first), and VDD
      and VSS are distinct nodes (no short).
"""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD, jobs, kit
from .spice import read_subckt
from .errors import FlowError, fail

_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _magic(script: str, run_dir: Path, name: str, timeout=None) -> str:
    rc = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    tcl = run_dir / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    cmd = [kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)]
    try:
        proc = jobs.run(cmd, cwd=run_dir, capture_output=True, text=True,
                              env=kit.env(), timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise FlowError(f"magic timed out on {tcl}") from exc
    out = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(out)
    if proc.returncode != 0:
        raise FlowError(f"magic failed (exit {proc.returncode}), see {run_dir / (name + '.log')}")
    return out


def _check_gds(gds) -> Path:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FlowError(f"no such GDS: {gds}")
    return gds


def _subckt_line(text: str, cell: str):
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*)$", text, re.M | re.I)
    return m


def extract(gds, cell=None, out=None, run_dir=None, ports=None) -> Path:
    """Extract `cell` from `gds` into a SPICE subckt with parasitic C; return its path.

    ports: optional port order (e.g. ["A", "Y", "VDD", "VSS"]); it must be
    exactly the set of labelled ports Magic found.
    """
    gds = _check_gds(gds)
    cell = cell or gds.stem
    run_dir = Path(run_dir or BUILD / f"ext_{cell}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = Path(out or run_dir / f"{cell}.spice").resolve()
    raw = run_dir / f"{cell}.magic.spice"
    for old in [raw, *run_dir.glob("*.ext")]:
        old.unlink(missing_ok=True)
    log = _magic(f"gds read {{{gds}}}\nload {cell}\nextract all\n"
                 f"ext2spice lvs\next2spice hierarchy off\next2spice subcircuit top on\next2spice cthresh 0\next2spice -o {{{raw}}}", run_dir, "extract")
    if "Unknown cell" in log or f"Cell {cell} couldn't be read" in log or not (run_dir / f"{cell}.ext").is_file():
        raise FlowError(f"magic could not extract cell {cell} from {gds.name}, see {run_dir / 'extract.log'}")
    if not raw.is_file():
        raise FlowError(f"ext2spice wrote nothing, see {run_dir / 'extract.log'}")
    text = raw.read_text()
    m = _subckt_line(text, cell)
    if not m:
        raise FlowError(f"no .subckt {cell} in {raw}")
    found = m.group(1).split()
    if ports:
        if sorted(p.upper() for p in ports) != sorted(p.upper() for p in found):
            raise FlowError(f"{cell}: extracted ports {found} are not the wanted {list(ports)} "
                            "(missing/extra Metal1 label?)")
        text = text[:m.start()] + f".subckt {cell} {' '.join(ports)}" + text[m.end():]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def _value(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", tok.strip().lower())
    if not m:
        raise FlowError(f"cannot read capacitance {tok!r}")
    return float(m.group(1)) * _SI[m.group(2)]


def net_caps(spice, cell=None) -> dict:
    """{net: total parasitic C in fF}: each C element counts on both of its nets."""
    caps: dict = {}
    inside = cell is None
    for line in Path(spice).read_text().splitlines():
        low = line.strip().lower()
        if cell and low.startswith(".subckt"):
            inside = low.split()[1] == cell.lower()
        elif low.startswith(".ends"):
            inside = inside and cell is None
        elif inside and low.startswith("c"):
            parts = line.split()
            if len(parts) < 4:
                continue
            c_ff = _value(parts[3]) * 1e15
            for net in parts[1:3]:
                caps[net] = caps.get(net, 0.0) + c_ff
    return {k: round(v, 5) for k, v in caps.items()}


# ---------------------------------------------------------------- tap check
def _tie_points(gds: Path, cell: str) -> dict:
    """Centres (um) of each NWell, each N+ tie in NWell and each P+ tie outside it."""
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise FlowError(f"klayout could not read {gds.name}: {str(exc).splitlines()[0]}") from None
    top = ly.cell(cell)
    if top is None:
        raise FlowError(f"{gds.name}: no cell {cell}")

    def reg(l, d):
        li = ly.find_layer(l, d)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    def points(r):
        pts = []
        for poly in r.merged().each():
            best = max(poly.decompose_trapezoids(), key=lambda t: t.area())
            c = best.bbox().center()
            pts.append([c.x * ly.dbu, c.y * ly.dbu])
        return pts

    nw, act, psd, poly = reg(31, 0), reg(1, 0), reg(14, 0), reg(5, 0)
    return {"nwell": points(nw), "ntie": points((act - psd - poly) & nw),
            "ptie": points((act & psd) - nw - poly)}


def tap_check(gds, cell=None, run_dir=None, vdd="VDD", vss="VSS") -> dict:
    """Assert the NWell tie conducts to VDD and the substrate tie to VSS (see module doc).

    Returns {"ok": bool, "problems": [...], "nodes": {...}}.
    """
    gds = _check_gds(gds)
    cell = cell or gds.stem
    run_dir = Path(run_dir or BUILD / f"ext_{cell}").resolve() / "tapcheck"
    run_dir.mkdir(parents=True, exist_ok=True)
    pts = _tie_points(gds, cell)
    problems = []
    for key, what in (("nwell", "NWell"), ("ntie", "n+ Activ tie in NWell"),
                      ("ptie", "p+ Activ (pSD) tie outside NWell")):
        if not pts[key]:
            problems.append(f"layout has no {what}")
    probes = [("nwell", "nwell", vdd), ("ntie", "nsd,nsc,ntap,ntapc", vdd),
              ("ptie", "psd,psc,ptap,ptapc", vss)]
    flat = f"{cell}_tapflat"  # flatten so getnode sees the paint of sub-cells too
    lines = [f"gds read {{{gds}}}", f"load {cell}", f"flatten {flat}", f"load {flat}", "extract all"]
    tags = []
    for key, mtype, _ in probes:
        for i, (x, y) in enumerate(pts[key]):
            tag = f"{key}{i}"
            tags.append((tag, key, (x, y)))
            lines += ["select clear",
                      f"box {x - 0.005:.4f}um {y - 0.005:.4f}um {x + 0.005:.4f}um {y + 0.005:.4f}um",
                      f"select area {mtype}",
                      f"if {{[catch {{set n [getnode]}}]}} {{set n ERR}}",
                      f'puts "TRIMLAG_NODE {tag} <$n>"']
    log = _magic("\n".join(lines), run_dir, "tapcheck")
    got = dict(re.findall(r"TRIMLAG_NODE (\S+) <(.*?)>", log))
    want = {k: rail for k, _, rail in probes}
    nodes = {}
    for tag, key, (x, y) in tags:
        names = got.get(tag, "").split()
        nodes[tag] = names
        if names != [want[key]]:
            problems.append(f"{key} at ({x:.3f}, {y:.3f}) um is node {' '.join(names) or '?'}, not {want[key]}")
    ext = run_dir / f"{flat}.ext"
    if not ext.is_file():
        raise FlowError(f"magic wrote no {ext}")
    text = ext.read_text()
    sub = re.search(r'^substrate "([^"]+)"', text, re.M)
    nodes["substrate"] = sub.group(1) if sub else None
    if not sub or sub.group(1) != vss:
        problems.append(f"substrate node is {nodes['substrate']}, not {vss}")
    # an NWell node not merged into any labelled net keeps Magic's generated name "w_...#"
    floating = [n for n in re.findall(r'^node "([^"]+)" \S+ \S+ \S+ \S+ nw\b', text, re.M)
                if n.endswith("#")]
    if floating:
        problems.append(f"untied NWell node(s): {', '.join(floating)}")
    named = re.findall(r'^(?:node|substrate) "([^"]+)"', text, re.M)
    for rail in (vdd, vss):
        if named.count(rail) != 1:
            problems.append(f"{rail} is {named.count(rail)} node(s) in the .ext, not 1")
    return {"ok": not problems, "problems": problems, "nodes": nodes}


def tie_wells(spice_path: Path) -> Path:
    """A tapless cell's wells are tied by the row's tap cells: name the NMOS bulk
    (substrate) node VSS and the PMOS bulk (NWell) node VDD in its extracted netlist."""
    spice_path = Path(spice_path)
    text = spice_path.read_text()
    rename = {}
    for m in re.finditer(r"^X\S*\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\b",
                         text, re.M | re.I):
        rename[m.group(1)] = "VSS" if m.group(2).lower().endswith("nmos") else "VDD"
    for node, rail in rename.items():
        if node.upper() not in ("VDD", "VSS"):
            text = re.sub(rf"(?<=\s){re.escape(node)}(?=\s)", rail, text)
    spice_path.write_text(text)
    return spice_path


def check_bulks(netlist, cell: str) -> None:
    """Every NMOS bulk is VSS and every PMOS bulk VDD (the cell ties its own wells)."""
    _, text = read_subckt(netlist, cell)
    for m in re.finditer(r"^(X\S*)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+sg13_lv_([np])mos\b", text,
                         re.M | re.I):
        rail = "VSS" if m.group(3).lower() == "n" else "VDD"
        if m.group(2).upper() != rail:
            raise FlowError(f"{cell}: bulk of {m.group(1)} extracts as {m.group(2)}, not {rail} "
                            "(no well tie in the cell?)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.extract", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell", help="cell to extract (default: GDS file stem)")
    ap.add_argument("-o", "--out", help="output SPICE (default <run-dir>/<cell>.spice)")
    ap.add_argument("--run-dir", help="run folder (default build/ext_<cell>)")
    ap.add_argument("--ports", help="port order, e.g. A,Y,VDD,VSS")
    ap.add_argument("--tap-check", action="store_true", help="assert NWell==VDD, substrate==VSS")
    args = ap.parse_args(argv)
    cell = args.cell or Path(args.gds).stem
    status = 0
    try:
        t0 = time.time()
        out = extract(args.gds, cell, args.out, args.run_dir,
                      args.ports.split(",") if args.ports else None)
        print(f"extracted {cell} -> {out} ({time.time() - t0:.1f} s)")
        for net, c in sorted(net_caps(out, cell).items()):
            print(f"  C({net}) = {c:.4f} fF")
        if args.tap_check:
            t0 = time.time()
            res = tap_check(args.gds, cell, args.run_dir)
            for p in res["problems"]:
                print(f"  tap: {p}")
            print(f"TAP {'OK' if res['ok'] else 'FAIL'}: {cell} nodes {res['nodes']} ({time.time() - t0:.1f} s)")
            status |= not res["ok"]
    except FlowError as exc:
        fail(str(exc))
    return int(bool(status))


if __name__ == "__main__":
    sys.exit(main())
