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
from .errors import FlowError, fail

_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# A bound on one Magic run, not a measurement: a cell's extraction or tap check takes
# about a second, the routed blocks' flat extraction under a few minutes.
TIMEOUT = 3600
MOS = re.compile(r"sg13_(?:lv|hv)_([np])mos", re.I)
# the keywords of a Magic .ext file (Magic's ext format), the only first words read
EXT_KEYWORDS = {"abstract", "adjust", "attr", "cap", "device", "distance", "equiv", "fet",
                "killnode", "merge", "node", "parameters", "port", "resist", "resistclasses",
                "rnode", "scale", "style", "subcap", "substrate", "tech", "timestamp", "use",
                "version"}


def _magic(script: str, run_dir: Path, name: str, timeout=TIMEOUT) -> str:
    rc = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    tcl = run_dir / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    cmd = [kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)]
    try:
        proc = jobs.run(cmd, cwd=run_dir, capture_output=True, text=True,
                              env=kit.env(), timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise FlowError(f"magic timed out after {timeout} s on {tcl}") from None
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


def read_netlist(path, cell: str | None = None) -> tuple:
    """(ports, [(line number, words)]) of subckt `cell` (None: the file's one subckt) of an
    extracted SPICE netlist, each element line read: an X or M line names a model (a MOS
    one d g s b and its model), a C line is 'C n1 n2 value', every parameter is k=v. A
    netlist missing, cut short (no .ends), with the subckt twice, or with a line this
    reader cannot read is one FlowError line naming the file (and the line)."""
    path = Path(path)
    try:
        raw = path.read_text()
    except OSError as exc:
        raise FlowError(f"netlist {path} unreadable: {exc.strerror}") from None
    lines = []
    for n, line in enumerate(raw.splitlines(), 1):
        line = re.sub(r"\s\$.*$", "", line)          # an inline comment ('$ **FLOATING')
        if line.startswith("+"):
            if not lines:
                raise FlowError(f"{path} line {n}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((n, line))
    if cell is None:
        names = [w[1] for _, l in lines if len(w := l.split()) > 1 and w[0].lower() == ".subckt"]
        if len(names) != 1:
            raise FlowError(f"netlist {path} holds {len(names)} subckts; name the cell")
        cell = names[0]
    ports, elements, inside, other = None, [], False, False

    def bad(n, what):
        return FlowError(f"{path} line {n}: {what}")
    for n, line in lines:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].lower()
        if key == ".subckt":
            if inside or other:
                raise bad(n, f".subckt inside .subckt {cell if inside else ''} (no .ends)")
            if len(w) < 2:
                raise bad(n, ".subckt without a name")
            if w[1] == cell:
                if ports is not None:
                    raise bad(n, f".subckt {cell} given twice")
                ports, inside = w[2:], True
            else:
                other = True
        elif key == ".ends":
            if not (inside or other):
                raise bad(n, ".ends without .subckt")
            inside = other = False
        elif key == ".end":
            continue
        elif inside:
            _element(w, lambda what, n=n: bad(n, what))
            elements.append((n, w))
        elif not other and not key.startswith("."):
            raise bad(n, f"element {w[0]} outside any .subckt")
    if ports is None:
        raise FlowError(f"no .subckt {cell} in {path}")
    if inside:
        raise FlowError(f"{path}: .subckt {cell} has no .ends (cut short?)")
    if not ports:
        raise FlowError(f"{path}: .subckt {cell} has no ports")
    return ports, elements


def _element(w: list, bad):
    """Check one element line's words (see read_netlist); bad(what) is its error."""
    key = w[0][0].lower()
    if key in "xm":
        first = next((i for i, v in enumerate(w) if "=" in v), len(w))
        words, params = w[1:first], w[first:]
        if len(words) < 3 or any(v.count("=") != 1 or v.startswith("=") or v.endswith("=")
                                 for v in params):
            raise bad(f"cannot read {' '.join(w[:8])!r} (nodes, a model, then k=v)")
        if MOS.fullmatch(words[-1]) and len(words) != 5:
            raise bad(f"MOS {w[0]} has {len(words) - 1} nodes, not 4 (d g s b)")
    elif key == "c":
        if len(w) != 4:
            raise bad(f"cannot read {' '.join(w)!r} (C n1 n2 value)")
        _value(w[3], bad)
    elif key in "rdlq" and len(w) >= 4:
        pass
    else:
        raise bad(f"cannot read {' '.join(w[:6])!r}")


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
    for old in [raw, out, *run_dir.glob("*.ext")]:   # never read a stale extraction
        old.unlink(missing_ok=True)
    log = _magic(f"gds read {{{gds}}}\nload {cell}\nextract all\n"
                 f"ext2spice lvs\next2spice hierarchy off\next2spice subcircuit top on\next2spice cthresh 0\next2spice -o {{{raw}}}", run_dir, "extract")
    check_log(log, cell, gds, run_dir)
    if not raw.is_file():
        raise FlowError(f"ext2spice wrote nothing, see {run_dir / 'extract.log'}")
    found, _ = read_netlist(raw, cell)
    text = raw.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*)$", text, re.M | re.I)
    if ports:
        if sorted(p.upper() for p in ports) != sorted(p.upper() for p in found):
            raise FlowError(f"{cell}: extracted ports {found} are not the wanted {list(ports)} "
                            "(missing/extra Metal1 label?)")
        text = text[:m.start()] + f".subckt {cell} {' '.join(ports)}" + text[m.end():]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def check_log(log: str, cell: str, gds: Path, run_dir: Path):
    """Magic's extraction log: the cell read, extracted and written by ext2spice."""
    where = run_dir / "extract.log"
    if "Unknown cell" in log or f"Cell {cell} couldn't be read" in log \
            or not (run_dir / f"{cell}.ext").is_file():
        raise FlowError(f"magic could not extract cell {cell} from {Path(gds).name}, see {where}")
    if f"Extracting {cell} into {cell}.ext" not in log or "exttospice finished." not in log:
        raise FlowError(f"magic did not finish extracting {cell}, see {where}")


def _value(tok: str, bad=None) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)", tok.strip().lower())
    if not m:
        raise (bad or FlowError)(f"cannot read capacitance {tok!r}")
    return float(m.group(1)) * _SI[m.group(2)]


def net_caps(spice, cell=None) -> dict:
    """{net: total parasitic C in fF}: each C element counts on both of its nets. A
    netlist with no C element is a FlowError (extraction keeps every coupling)."""
    _, elements = read_netlist(spice, cell)
    caps: dict = {}
    for _, w in elements:
        if w[0][0].lower() == "c":
            c_ff = _value(w[3]) * 1e15
            for net in w[1:3]:
                caps[net] = caps.get(net, 0.0) + c_ff
    if not caps:
        raise FlowError(f"{spice}: no C element in .subckt {cell or ''} (no parasitics extracted)")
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
    (run_dir / f"{flat}.ext").unlink(missing_ok=True)   # never read a stale extraction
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
    got = read_nodes(log, [t for t, _, _ in tags], run_dir / "tapcheck.log")
    want = {k: rail for k, _, rail in probes}
    nodes = {}
    for tag, key, (x, y) in tags:
        names = got[tag].split()
        nodes[tag] = names
        if names != [want[key]]:
            problems.append(f"{key} at ({x:.3f}, {y:.3f}) um is node {' '.join(names) or '?'}, not {want[key]}")
    ext = read_ext(run_dir / f"{flat}.ext")
    nodes["substrate"] = ext["substrate"]
    if ext["substrate"] != vss:
        problems.append(f"substrate node is {ext['substrate']}, not {vss}")
    # an NWell node not merged into any labelled net keeps Magic's generated name "w_...#"
    floating = [n for n, kind in ext["nodes"] if kind == "nw" and n.endswith("#")]
    if floating:
        problems.append(f"untied NWell node(s): {', '.join(floating)}")
    named = [n for n, _ in ext["nodes"]] + [ext["substrate"]]
    for rail in (vdd, vss):
        if named.count(rail) != 1:
            problems.append(f"{rail} is {named.count(rail)} node(s) in the .ext, not 1")
    return {"ok": not problems, "problems": problems, "nodes": nodes}


def read_nodes(log: str, tags: list, where) -> dict:
    """{tag: node names} from the 'TRIMLAG_NODE tag <names>' lines the tap check's Magic
    script prints, one for every tag (a probe with no line is a FlowError)."""
    got = {}
    for tag, names in re.findall(r"^TRIMLAG_NODE (\S+) <(.*)>\s*$", log, re.M):
        if tag in got:
            raise FlowError(f"magic printed node {tag} twice, see {where}")
        got[tag] = names
    missing = [t for t in tags if t not in got]
    if missing:
        raise FlowError(f"magic printed no node for {', '.join(missing)}, see {where}")
    return got


def read_ext(path) -> dict:
    """{"substrate": name, "nodes": [(name, layer type)], "ports": [names]} of a Magic
    .ext file. Missing, cut short (a port with no node; no substrate line), or a line
    with an unknown keyword or the wrong number of fields is a FlowError naming the file
    and the line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise FlowError(f"magic .ext {path} unreadable: {exc.strerror}") from None
    classes, substrate, nodes, ports, tech = None, None, [], [], None
    for n, line in enumerate(text.splitlines(), 1):
        w = line.split()
        if not w:
            continue
        if w[0] not in EXT_KEYWORDS:
            raise FlowError(f"{path} line {n}: unknown .ext keyword {w[0]!r}")
        if w[0] == "tech":
            tech = w[1] if len(w) == 2 else None
        elif w[0] == "resistclasses":
            classes = len(w) - 1
        elif w[0] in ("node", "substrate"):
            if classes is None or len(w) != 7 + 2 * classes or not re.fullmatch(r'"[^"]+"', w[1]):
                raise FlowError(f"{path} line {n}: cannot read {w[0]} line ({len(w)} fields)")
            if w[0] == "substrate":
                if substrate is not None:
                    raise FlowError(f"{path} line {n}: a second substrate line")
                substrate = w[1].strip('"')
            else:
                nodes.append((w[1].strip('"'), w[6]))
        elif w[0] == "port":
            if len(w) != 8 or not re.fullmatch(r'"[^"]+"', w[1]):
                raise FlowError(f"{path} line {n}: cannot read port line")
            ports.append(w[1].strip('"'))
        elif w[0] == "cap":
            if len(w) != 4:
                raise FlowError(f"{path} line {n}: cannot read cap line")
            try:
                float(w[3])
            except ValueError:
                raise FlowError(f"{path} line {n}: cannot read cap value {w[3]!r}") from None
    if tech != kit.KIT:
        raise FlowError(f"{path}: not an {kit.KIT} .ext file (tech {tech})")
    if substrate is None:
        raise FlowError(f"{path}: no substrate line (cut short?)")
    names = {n for n, _ in nodes} | {substrate}
    lost = [p for p in ports if p not in names]
    if lost:
        raise FlowError(f"{path}: port {', '.join(lost)} has no node line (cut short?)")
    return {"substrate": substrate, "nodes": nodes, "ports": ports}


def tie_wells(spice_path: Path) -> Path:
    """A tapless cell's wells are tied by the row's tap cells: name the NMOS bulk
    (substrate) node VSS and the PMOS bulk (NWell) node VDD in its extracted netlist.
    A bulk that is a signal port, a node that is both an NMOS and a PMOS bulk, or a
    netlist with no MOS is a FlowError; the result must pass check_bulks."""
    spice_path = Path(spice_path)
    ports, elements = read_netlist(spice_path)
    cell = next(w[1] for w in (l.split() for l in spice_path.read_text().splitlines())
                if len(w) > 1 and w[0].lower() == ".subckt")
    rename = {}
    for n, w in elements:
        m = MOS.fullmatch(w[5]) if w[0][0].lower() in "xm" and len(w) > 5 else None
        if not m:
            continue
        rail = "VSS" if m.group(1).lower() == "n" else "VDD"
        node = w[4]
        if rename.setdefault(node, rail) != rail:
            raise FlowError(f"{spice_path} line {n}: node {node} is the bulk of both NMOS and PMOS")
    if not rename:
        raise FlowError(f"{spice_path}: no MOS line in .subckt {cell}")
    signals = {p.upper() for p in ports} - {"VDD", "VSS"}
    for node, rail in rename.items():
        if node.upper() in signals:
            raise FlowError(f"{spice_path}: MOS bulk is the signal port {node}, not a well")
    lines = []
    for line in spice_path.read_text().splitlines(keepends=True):
        if not line.lstrip().startswith("*"):
            for node, rail in rename.items():
                if node.upper() not in ("VDD", "VSS"):
                    line = re.sub(rf"(?<!\S){re.escape(node)}(?!\S)", rail, line)
        lines.append(line)
    spice_path.write_text("".join(lines))
    check_bulks(spice_path, cell)
    return spice_path


def check_bulks(netlist, cell: str) -> None:
    """Every NMOS bulk is VSS and every PMOS bulk VDD (the cell ties its own wells); a
    netlist with no MOS line is a FlowError."""
    _, elements = read_netlist(netlist, cell)
    mos = 0
    for _, w in elements:
        m = MOS.fullmatch(w[5]) if w[0][0].lower() in "xm" and len(w) > 5 else None
        if not m:
            continue
        mos += 1
        rail = "VSS" if m.group(1).lower() == "n" else "VDD"
        if w[4].upper() != rail:
            raise FlowError(f"{cell}: bulk of {w[0]} extracts as {w[4]}, not {rail} "
                            "(no well tie in the cell?)")
    if not mos:
        raise FlowError(f"{netlist}: no MOS line in .subckt {cell}")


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
