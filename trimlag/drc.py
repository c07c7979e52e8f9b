"""Run the kit's KLayout DRC on one GDS and count violations per rule.

    python3 -m trimlag.drc X.gds [--run-dir D] [--top CELL] [--mp N] [--density]

The verdict is read from the report databases (*.lyrdb) the kit deck writes
in the run folder: every <item> is one violation, counted by its <category>.
The exit code of run_drc.py is not trusted alone.  Exit 0 = clean,
1 = violations, 2 = bad input / failed run.
"""
import argparse
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import BUILD, kit
from .errors import FlowError, fail


def read_lyrdb(paths) -> dict:
    """{rule: number of items} over all given .lyrdb files (only rules with items)."""
    counts: dict = {}
    for path in paths:
        try:
            tree = ET.parse(path)
        except ET.ParseError as exc:
            raise FlowError(f"DRC report {path} is not readable: {exc}") from exc
        items = tree.getroot().find("items")
        for item in (items if items is not None else []):
            rule = (item.findtext("category") or "?").strip().strip("'\"")
            counts[rule] = counts.get(rule, 0) + 1
    return counts


def run(gds, run_dir=None, top=None, mp=1, density=False, threads=1) -> dict:
    """Run the kit DRC on one GDS; return {rule: count} (empty = clean)."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FlowError(f"no such GDS: {gds}")
    deck = kit.klayout_path() / "tech" / "drc" / "run_drc.py"
    if not deck.is_file():
        raise FlowError(f"nokit: missing {deck}")
    run_dir = Path(run_dir or BUILD / f"drc_{top or gds.stem}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):  # never read a stale verdict
        old.unlink()
    cmd = [kit.python_exe(), str(deck), f"--path={gds}", f"--run_dir={run_dir}",
           f"--mp={int(mp)}", f"--density_thr={int(threads)}"]
    if not density:
        cmd.append("--no_density")
    if top:
        cmd.append(f"--topcell={top}")
    log = run_dir / "trimlag_drc.log"
    proc = kit.run_logged(cmd, log)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise FlowError(f"DRC wrote no .lyrdb (exit {proc.returncode}), see {log}")
    text = log.read_text(errors="replace")
    if proc.returncode != 0 and "DRC Check" not in text:
        raise FlowError(f"DRC run failed (exit {proc.returncode}), see {log}")
    return read_lyrdb(reports)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.drc", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--run-dir", help="run folder (default build/drc_<cell>)")
    ap.add_argument("--top", help="top cell (default: the GDS's only top cell)")
    ap.add_argument("--mp", type=int, default=1, help="split the deck into N parallel parts")
    ap.add_argument("--density", action="store_true", help="also run density rules")
    args = ap.parse_args(argv)
    t0 = time.time()
    try:
        counts = run(args.gds, args.run_dir, args.top, args.mp, args.density)
    except FlowError as exc:
        fail(str(exc))
    total = sum(counts.values())
    for rule, n in sorted(counts.items()):
        print(f"  {rule}: {n}")
    print(f"DRC {'CLEAN' if not total else 'FAIL'}: {Path(args.gds).name}: "
          f"{total} violation(s) in {len(counts)} rule(s) ({time.time() - t0:.1f} s)")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
