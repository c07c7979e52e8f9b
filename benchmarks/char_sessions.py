"""Characterisation at typ and slow of every logic cell, timed two ways on the cores this
process may use: one ngspice session a corner holding every cell (the corners side by
side, what the flow and CI do), and one ngspice process a cell and corner (on as many
workers as cores). Both write the same tables; the figures go to the README's CI section.

    taskset -c 0,1 .venv/bin/python -m benchmarks.char_sessions [EXT_DIR] [OUT_DIR]

EXT_DIR holds the extracted netlists (<cell>.spice, as `make` leaves them in build/ext);
OUT_DIR (default build/bench/char_sessions) the two runs."""
import json
import sys
import time
from pathlib import Path

from trimlag import BUILD, cells, jobs
from trimlag import characterise as ch
from trimlag.errors import FlowError, fail

CORNERS = ("typ", "slow")


def main(argv):
    ext = Path(argv[0]) if argv else BUILD / "ext"
    out = Path(argv[1]) if len(argv) > 1 else BUILD / "bench" / "char_sessions"
    specs = []
    for c in cells.all_cells():
        if c.is_logic:
            pins = {p: {"I": "input", "O": "output"}[d] for p, d in c.directions.items() if d in "IO"}
            specs.append(ch.make_spec(c.name, ext / f"{c.name}.spice", 1.0,
                                      {c.meta["output"]: c.meta["function"]}, pins=pins,
                                      settle_ns=c.meta.get("settle_ns", ch.SETTLE_NS)))
    n = jobs.default()
    t = time.monotonic()
    jobs.pmap(lambda k: ch.characterise_many(specs, k, out / "session" / k), CORNERS, n)
    session = time.monotonic() - t
    t = time.monotonic()
    jobs.pmap(lambda ks: ch.characterise(ks[1], ks[0], out / "percell" / ks[0] / ks[1].name),
              [(k, s) for k in CORNERS for s in specs], n)
    per_cell = time.monotonic() - t
    same = all(json.loads((out / "session" / k / f"{s.name}.json").read_text())["arcs"] ==
               json.loads((out / "percell" / k / s.name / f"{s.name}.json").read_text())["arcs"]
               for k in CORNERS for s in specs)
    print(f"{len(specs)} cells, {'/'.join(CORNERS)}, {n} workers: one session a corner "
          f"{session:.0f} s, one process a cell and corner {per_cell:.0f} s, "
          f"tables {'the same' if same else 'DIFFERENT'}")
    return 0 if same else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FlowError as exc:
        fail(str(exc))
