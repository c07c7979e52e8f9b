"""DC test of the tie cells, on their extracted netlists.

    python3 -m trimlag.tiedc NETLIST CELL --pin H --level 1 [--corner typ --corner slow]
                             [--limit-mv 10] [--load-ua 1]

With LOAD_UA drawn from the output (tie-high: pulled from H to VSS; tie-low:
pushed into L from VDD), the output must stay within LIMIT_MV of its rail, at
typical and slow. One ngspice 'op' per corner; the drop is read back in mV.
The gate is one-sided: only a drop above the limit fails (0 mV is a perfect tie).
"""
import argparse
import math
import re
import sys
from pathlib import Path

from . import BUILD, spice
from .errors import FlowError, fail

LIMIT_MV = 10.0         # SPEC.md section 7, S6
LOAD_UA = 1.0
CORNERS = ("typ", "slow")


def drop(netlist, cell, pin, level, corner="typ", run_dir=None, load_ua=LOAD_UA) -> float:
    """Distance (mV) of `pin` from its rail with load_ua drawn towards the other rail."""
    c = spice.corner(corner)
    ports, subckt = spice.read_subckt(Path(netlist), cell)
    if pin not in ports:
        raise FlowError(f"{cell}: no port {pin} in {netlist}")
    nets = {p: p.lower() for p in ports} | {"VDD": "vdd", "VSS": "0"}
    load = f"IL {nets[pin]} 0 {load_ua}u" if level else f"IL vdd {nets[pin]} {load_ua}u"
    rail = f"{c.vdd} - v({nets[pin]})" if level else f"v({nets[pin]})"
    lines = [f"* tie DC test: {cell}.{pin} at {c.label}, {load_ua} uA drawn",
             spice.header(c).rstrip(), subckt.rstrip(), f"VDD vdd 0 {c.vdd}",
             f"X1 {' '.join(nets[p] for p in ports)} {cell}", load,
             ".control", "set num_threads=1", "op", f"let d = ({rail}) * 1000",
             'echo "DROP $&d" > drop.txt', ".endc", ".end", ""]
    run_dir = Path(run_dir or BUILD / "tiedc" / f"{cell}_{corner}")
    (run_dir / "drop.txt").unlink(missing_ok=True)
    spice.run("\n".join(lines), run_dir, "tiedc")
    return read_drop(run_dir / "drop.txt")


def read_drop(path) -> float:
    """The drop (mV) the DC deck echoes to drop.txt: one line 'DROP <number>'. A file
    missing, empty, with another line or a value that is not a finite number is one
    FlowError line naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise FlowError(f"tie DC result {path} unreadable: {exc.strerror}") from None
    lines = [l for l in text.splitlines() if l.strip()]
    m = re.fullmatch(r"DROP\s+(\S+)\s*", lines[0]) if len(lines) == 1 else None
    if not m:
        raise FlowError(f"tie DC result {path} is not one line 'DROP <mV>' ({len(lines)} line(s))")
    try:
        value = float(m.group(1))
    except ValueError:
        raise FlowError(f"tie DC result {path}: cannot read {m.group(1)!r} as mV") from None
    if not math.isfinite(value):
        raise FlowError(f"tie DC result {path}: {m.group(1)} is not a finite drop")
    return value


def check(netlist, cell, pin, level, run_dir, corners=CORNERS, limit_mv=LIMIT_MV,
          load_ua=LOAD_UA) -> dict:
    """{"drops": {corner: mV}, "problems": [...]}: a problem per corner past the limit."""
    drops, problems = {}, []
    if not corners:
        raise FlowError(f"tie DC test of {cell}: no corner to run")
    for k in corners:
        d = drop(netlist, cell, pin, level, k, Path(run_dir) / k, load_ua)
        drops[k] = round(d, 4)
        if not abs(d) <= limit_mv:
            problems.append(f"{cell}.{pin} at {k}: {d:.3f} mV from its rail with {load_ua} uA "
                            f"drawn (limit {limit_mv} mV)")
    return {"drops": drops, "problems": problems}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.tiedc", description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("--pin", required=True)
    ap.add_argument("--level", type=int, choices=(0, 1), required=True)
    ap.add_argument("--corner", action="append", default=[])
    ap.add_argument("--limit-mv", type=float, default=LIMIT_MV)
    ap.add_argument("--load-ua", type=float, default=LOAD_UA)
    ap.add_argument("--run-dir", default=None)
    args = ap.parse_args(argv)
    try:
        res = check(args.netlist, args.cell, args.pin, args.level,
                    args.run_dir or BUILD / "tiedc" / args.cell, args.corner or CORNERS,
                    args.limit_mv, args.load_ua)
    except FlowError as exc:
        fail(str(exc))
    for k, d in res["drops"].items():
        print(f"{args.cell}.{args.pin} {k}: {d:.3f} mV")
    for p in res["problems"]:
        print(p)
    return 1 if res["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
