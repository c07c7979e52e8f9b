"""Run the kit's KLayout LVS on a GDS against a CDL netlist.

    python3 -m trimlag.lvs X.gds X.cdl [--top CELL] [--run-dir D] [--deep]

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from
its results, twice, and both must agree:
  1. <run_dir>/<top>.lvsdb, loaded with klayout.db.LayoutVsSchematic: the
     cross-reference must pair the top circuit, and every circuit pair must
     have status Match (or MatchWithWarnings);
  2. <run_dir>/<top>.log (the deck's log): "Congratulations! Netlists match."
     versus "ERROR : Netlists don't match".
Exit 0 = match, 1 = mismatch, 2 = bad input / failed run.
"""
import argparse
import re
import sys
import time
from pathlib import Path

from . import BUILD, kit
from .errors import FlowError, fail

OK_STATUS = {"Match", "MatchWithWarning", "MatchWithWarnings"}


def read_lvsdb(lvsdb) -> list:
    """Circuit pairs of a .lvsdb: [{layout, schematic, status, bad: [unpaired/mismatched items]}]."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as exc:
        raise FlowError(f"cannot read {lvsdb}: {str(exc).splitlines()[0]}") from None
    xref = lvs.xref()
    out = []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        bad = []
        for kind, it in (("pin", xref.each_pin_pair(cp)), ("net", xref.each_net_pair(cp)),
                         ("device", xref.each_device_pair(cp))):
            for p in it:
                fa, fb = p.first(), p.second()
                if fa is None or fb is None or str(p.status()) not in OK_STATUS:
                    na, nb = (None if f is None else f.expanded_name() for f in (fa, fb))
                    bad.append(f"{kind} {na} vs {nb}: {p.status()}")
        out.append({"layout": a.name if a else None, "schematic": b.name if b else None,
                    "status": str(cp.status()), "bad": bad})
    return out


def diagnose(run_dir, top) -> list:
    """Reasons for a mismatch (empty list = match), from the .lvsdb and the deck's log."""
    run_dir = Path(run_dir)
    lvsdb = run_dir / f"{top}.lvsdb"
    if not lvsdb.is_file():
        raise FlowError(f"LVS wrote no {lvsdb.name} in {run_dir}")
    pairs = read_lvsdb(lvsdb)
    if not any(p["layout"] == top for p in pairs):
        raise FlowError(f"LVS cross-reference has no layout circuit {top} (see {lvsdb})")
    reasons = []
    for p in pairs:
        if p["layout"] is None or p["schematic"] is None or p["status"] not in OK_STATUS:
            reasons.append(f"circuit {p['layout']} vs {p['schematic']}: {p['status']}")
        reasons += [f"{p['layout']}: {b}" for b in p["bad"]]
    # comparer errors (e.g. top port mismatch) are only in the lvsdb log section
    reasons += [f"lvsdb error: {m}" for m in
                re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)", lvsdb.read_text(errors="replace"))]
    log = run_dir / f"{top}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if "Netlists don't match" in text:
        reasons.append(f"{log.name}: Netlists don't match")
    elif "Netlists match" not in text:
        raise FlowError(f"LVS log {log} has no verdict line")
    return reasons


def verdict(run_dir, top) -> bool:
    """True if the LVS results in run_dir say layout and schematic of `top` match."""
    return not diagnose(run_dir, top)


def run(gds, cdl, top=None, run_dir=None, deep=False, extra=()) -> bool:
    """Run LVS; True = match.  top defaults to the GDS file stem."""
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    for path in (gds, cdl):
        if not path.is_file():
            raise FlowError(f"no such file: {path}")
    top = top or gds.stem
    deck = kit.klayout_path() / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise FlowError(f"nokit: missing {deck}")
    run_dir = Path(run_dir or BUILD / f"lvs_{top}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob(f"{top}.log")):
        old.unlink()  # never read a stale verdict
    cmd = [kit.python_exe(), str(deck), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}",
           f"--run_mode={'deep' if deep else 'flat'}", *extra]
    log = run_dir / "trimlag_lvs.log"
    proc = kit.run_logged(cmd, log)
    if not (run_dir / f"{top}.lvsdb").is_file():
        raise FlowError(f"LVS failed (exit {proc.returncode}), no {top}.lvsdb; see {log}")
    return verdict(run_dir, top)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.lvs", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cdl")
    ap.add_argument("--top", help="top cell / subckt name (default: GDS file stem)")
    ap.add_argument("--run-dir", help="run folder (default build/lvs_<top>)")
    ap.add_argument("--deep", action="store_true", help="hierarchical (deep) mode for routed blocks")
    args = ap.parse_args(argv)
    t0 = time.time()
    try:
        ok = run(args.gds, args.cdl, args.top, args.run_dir, args.deep)
        top = args.top or Path(args.gds).stem
        run_dir = Path(args.run_dir or BUILD / f"lvs_{top}")
        for reason in ([] if ok else diagnose(run_dir, top)):
            print(f"  {reason}")
    except FlowError as exc:
        fail(str(exc))
    print(f"LVS {'MATCH' if ok else 'MISMATCH'}: {top} ({time.time() - t0:.1f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
