"""The delay cells after a held input: the history bench and reports/history.md.

    python3 -m trimlag.history [--libs lib] [--ext build/ext] [--out reports/history.md]
                               [--run build/history] [--jobs N]

The Liberty, and every other bench of the project, simulates each edge from rest: the
input has stood at its level since the DC state. In use an input does not rest for ever
before it switches, and a cell whose internal nodes remember the previous edge (a charge
left in a stack) is faster or slower when its input was held for a short time. This
bench measures how long the input must be held before the Liberty figures hold.

Written apart from trimlag/characterise.py (its own decks and measurements, as
trimlag/verify.py is; it shares trimlag/spice.py's kit header and run, and verify.py's
wrdata reader and crossing helper):

- delay_cells(): every delay cell of cells/, found from the .toml files: the delay gates
  (names starting `tl_dly`), the hold-fix cells (`hold_fix = true`) and the programmable
  delays (`select`); each code of a programmable delay is one case, its select inputs
  held at the code's levels.
- liberty_figures(): each case's cell_rise and cell_fall at the report point (the table
  point nearest 40 ps and 5 fF: trimlag/pdly.report_point) of the typ, slow and fast
  Liberty files. A case's own delay (the hold unit) is the larger of the two.
- deck(), simulate(): one ngspice run a cell, code and corner, one thread, on the
  extracted netlist, the input a linear ramp of tr/0.6 (20-80 % = tr) at the report
  point, the load at the report point. Three transients of one deck: `h` starts from the
  DC state with the input low: it rises (from rest), is held HOLDS[0] x the own delay,
  falls, is held as long, rises, then the same with each longer hold of HOLDS; `r` starts
  from the DC state with the input high and falls (from rest); `p` (a programmable delay
  alone) is a square wave whose every level lasts PERIOD_HOLD x the slowest code's own
  delay (one period for every code), PERIODS periods, its last rise and fall measured.
  Each delay: the input's 50 % to the output's 50 %; the output must have passed its
  50 % before the next edge starts and stand within 2 % of VDD of its rail at the end of
  each transient, else one FlowError line.
- gate(): for each hold of at least GATE_FROM x the own delay, each edge within
  GATE_REL or GATE_ABS_PS (the larger) of its Liberty figure (SPEC.md section 7, S30); a
  delay cell, a code, a corner, an edge or a hold missing from the results is a miss.
- render(), write(), parse(), compare(): the report (figures.compare: times 1 % or
  0.5 ps, counts and text exactly; the deviations, the periodic LSB and DNL, the order
  and the goals' figures held to the figures beside them).
"""
import argparse
import math
import re
import sys
from pathlib import Path

from . import BUILD, LIB, ROOT, cells, figures, hold, liberty, pdly, spice, verify
from .cells import DELAY_PREFIX
from .errors import FlowError, fail
from .figures import DERIVED_TOL, fmt, parse
from .files import write_atomic
from .jobs import pmap

REPORT = ROOT / "reports" / "history.md"
CORNERS = ("typ", "slow", "fast")
EDGES = ("cell_rise", "cell_fall")
WORD = {"cell_rise": "rise", "cell_fall": "fall"}
HOLDS = (1.5, 2.0, 3.0, 10.0)    # the input held this many times the own delay
GATE_FROM = 2.0                  # the gate holds from this hold on (SPEC.md section 7, S30)
GATE_REL, GATE_ABS_PS = 0.02, 2.0
GOAL_REST = 2.0                  # %: a programmable delay after 2x against rest (section 8)
DNL_GOAL = pdly.DNL_GOAL         # LSB, the periodic DNL (section 8)
PERIOD_HOLD = 2.0                # periodic: each level held 2x the slowest code's delay
PERIODS = 3
T0 = 0.05                        # ns, the first edge's start
LOW, MID, HIGH = verify.LOW, verify.MID, verify.HIGH
SETTLED = 0.02                   # of VDD: the output near its rail at a transient's end
REST = "rest"
HEAD, POINTS, PERIODIC, GOALS = "", "points", "periodic", "goals"

LIB_COL, UNIT_COL, REST_COL = "Liberty ps", "unit ps", "rest ps"
HOLD_COLS = {f: f"{f:g}x ps" for f in HOLDS}
DEV_LIB, DEV_REST = "dev Liberty %", "dev rest %"
COLUMNS = (LIB_COL, UNIT_COL, REST_COL, *HOLD_COLS.values(), DEV_LIB, DEV_REST)
P_COLUMNS = ("rise ps", "fall ps", "DNL rise LSB", "DNL fall LSB")
P_CELL_COLUMNS = ("half period ps", "LSB rise ps", "LSB fall ps", "worst DNL rise",
                  "worst DNL fall", "order")
POINT_COLUMNS = ("Liberty", "tr ps", "load fF")
GOAL_COL = "value"
ROW = re.compile(r"^(\S+)(?: code (\d+))? (rise|fall)$")
P_ROW = re.compile(r"^(\S+) code (\d+)$")
IN_ORDER = "monotonic, no overlap"
OTHERS = "other delay cells worst / limit"


def rest_goal_row(cell: str) -> str:
    return f"{cell} 2x from rest %"


def dnl_goal_row(cell: str) -> str:
    return f"{cell} periodic DNL LSB"


# ---------------------------------------------------------------- the cells
def delay_cells(cell_list=None) -> dict:
    """{name: Cell} of every delay cell: delay gates (names starting DELAY_PREFIX),
    hold-fix cells (`hold_fix = true`), programmable delays (`select`)."""
    cell_list = cells.all_cells() if cell_list is None else cell_list
    return {c.name: c for c in sorted(cell_list, key=lambda c: c.name)
            if c.is_logic and (c.name.startswith(DELAY_PREFIX) or c.meta.get("hold_fix") is True
                               or c.select)}


def cases(cell_list=None) -> list:
    """[(cell, code)] of every delay cell, code None for a cell without select inputs."""
    return [(n, k) for n, c in delay_cells(cell_list).items()
            for k in (range(2 ** len(c.select)) if c.select else [None])]


def case_name(cell: str, code) -> str:
    return cell if code is None else f"{cell} code {code}"


def lib_paths(folder=LIB) -> dict:
    return {c: Path(folder) / f"{spice.corner(c).library}.lib" for c in CORNERS}


# ---------------------------------------------------------------- the Liberty side
def _at(grid: dict, point: tuple, where: str) -> float:
    found = [v for p, v in grid.items() if math.isclose(p[0], point[0]) and math.isclose(p[1], point[1])]
    if len(found) != 1:
        raise FlowError(f"{where}: no value at the report point ({fmt(point[0])} ps, "
                        f"{fmt(point[1])} fF)")
    return found[0]


def liberty_figures(libs=None, cell_list=None) -> dict:
    """{corner: {"library", "point": (tr ps, load fF), "figures": {(cell, code): {edge: ps}}}}
    of every delay cell in each corner's Liberty (lib_paths() by default). A Liberty
    missing, a delay cell not in it, or a figure not at the report point: one FlowError."""
    libs = lib_paths() if libs is None else libs
    chosen = delay_cells(cell_list)
    if not chosen:
        raise FlowError("no delay cell in cells/")
    out = {}
    for corner in CORNERS:
        path = libs.get(corner)
        if path is None or not Path(path).is_file():
            raise FlowError(f"no {corner} Liberty ({path})")
        path = Path(path)
        plain = [n for n, c in chosen.items() if not c.select]
        name, tables = hold.read_tables(path, plain)
        point = pdly.report_point(liberty.parse(path), path.name)
        figs = {}
        for n in plain:
            figs[(n, None)] = {e: _at(tables[n]["tables"][e], point, f"{path.name}: {n} {e}")
                               for e in EDGES}
        for n, c in chosen.items():
            if c.select:
                codes = pdly.read_codes(path, n, c.select)
                for k in range(codes.count):
                    figs[(n, k)] = {e: _at(codes.tables[k][e], point,
                                           f"{path.name}: {n} code {k} {e}") for e in EDGES}
        out[corner] = {"library": name, "point": point, "figures": figs}
    return out


def own_delay(figs: dict) -> float:
    """A case's own delay (ps): the larger of its Liberty cell_rise and cell_fall."""
    return max(figs[e] for e in EDGES)


# ---------------------------------------------------------------- the bench
def sequences(own_ps: float, half_ps) -> dict:
    """{run: (start level, [(edge start ns, input rises, label or None)])}: `h` from low,
    `r` from high, `p` (half_ps given) the square wave; label (hold, input edge) of an edge
    measured, hold REST for one from the DC state or PERIODIC."""
    own = own_ps / 1e3
    h, t = [(T0, True, (REST, "rise"))], T0
    for f in HOLDS:
        t += f * own
        h.append((t, False, (f, "fall")))
        t += f * own
        h.append((t, True, (f, "rise")))
    runs = {"h": (0, h), "r": (1, [(T0, False, (REST, "fall"))])}
    if half_ps is not None:
        half, p = half_ps / 1e3, []
        for n in range(2 * PERIODS):
            last = n >= 2 * PERIODS - 2
            p.append((T0 + n * half, n % 2 == 0,
                      (PERIODIC, "rise" if n % 2 == 0 else "fall") if last else None))
        runs["p"] = (0, p)
    return runs


def _pwl(start: int, edges: list, ramp: float) -> str:
    pts, level = [(0.0, start)], start
    for t, up, _ in edges:
        pts += [(t, level), (t + ramp, int(up))]
        level = int(up)
    return "pwl(" + " ".join(f"{t:.6g}n {v}" for t, v in pts) + ")"


def deck(cell, netlist, corner, levels: dict, point: tuple, own_ps: float, half_ps=None):
    """(deck text, {run: (stop ns, edges)}): the cell alone with its supplies, its select
    inputs at `levels`, the load at the report point, its data input a B source following
    one of the runs' normalised PWL sources (parameters kh, kr, kp pick it)."""
    ports, subckt = spice.read_subckt(netlist, cell.name)
    data = [p for p in cell.inputs if p not in cell.select]
    if len(data) != 1:
        raise FlowError(f"{cell.name}: {len(data)} data inputs, not one")
    data, out = data[0], cell.meta["output"]
    missing = [p for p in (*cells.POWER, data, out, *cell.select) if p not in ports]
    if missing:
        raise FlowError(f"{netlist}: .SUBCKT {cell.name} has no port {missing[0]}")
    nets = {p: p.lower() for p in ports}
    nets["VDD"], nets["VSS"] = "vdd", "vss"
    tr, cl = point[0] / 1e3, point[1] / 1e3          # ns, pF
    ramp = tr / (HIGH - LOW)
    settle = float(cell.meta.get("settle_ns", 1.0)) + verify.RUN_NS_PER_PF * cl
    runs = sequences(own_ps, half_ps)
    lines = [f"* trim-lag history bench: {cell.name} at {corner.label}",
             spice.header(corner).rstrip(), subckt.rstrip(),
             f"VDD vdd 0 {corner.vdd}", "VSS vss 0 0"]
    lines += [f"V_{p} {nets[p]} 0 {corner.vdd * levels[p]:g}" for p in cell.select]
    keys = " + ".join(f"{{k{r}}}*v(seq_{r})" for r in runs)
    for r, (start, edges) in runs.items():
        lines += [f"V_seq_{r} seq_{r} 0 {_pwl(start, edges, ramp)}", f"R_seq_{r} seq_{r} 0 1meg"]
    lines += [f"B_{data} {nets[data]} 0 V = {corner.vdd} * ({keys})",
              f"X1 {' '.join(nets[p] for p in ports)} {cell.name}",
              f"CL {nets[out]} 0 {cl:g}p",
              ".param " + " ".join(f"k{r}=0" for r in runs),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12"]
    tmax = max(min(ramp / 50, 0.005), 0.0002)
    stops = {}
    for r, (start, edges) in runs.items():
        stop = float(f"{edges[-1][0] + ramp + settle:.6g}")
        stops[r] = (stop, edges)
        lines += [f"alterparam k{x}={int(x == r)}" for x in runs]
        lines += ["reset", f"tran {tmax / 2:.6g}n {stop:.6g}n 0 {tmax:.6g}n",
                  f"wrdata {r}.txt v({nets[data]}) v({nets[out]})", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), stops, nets[data], nets[out]


def _value_at(t: list, v: list, when: float) -> float:
    for k in range(1, len(t)):
        if t[k] >= when:
            a = (when - t[k - 1]) / (t[k] - t[k - 1]) if t[k] > t[k - 1] else 1.0
            return v[k - 1] + a * (v[k] - v[k - 1])
    return v[-1]


def measure(w: dict, inp: str, out: str, edges: list, vdd: float, positive: bool,
            where: str) -> dict:
    """{label: delay ps} of one transient's waveforms: each edge's input 50 % to output 50 %;
    the output must stand on its old side of 50 % when each edge starts, cross before the
    next one starts, and end within SETTLED of VDD of its rail."""
    t, vi, vo = w["scale"], w[f"v({inp})"], w[f"v({out})"]
    got = {}
    for n, (start, up, label) in enumerate(edges):
        s = start * 1e-9
        end = edges[n + 1][0] * 1e-9 if n + 1 < len(edges) else t[-1]
        rises = up == positive
        if (_value_at(t, vo, s) > MID * vdd) == rises:
            raise FlowError(f"{where}: the output has not switched before the edge at "
                            f"{start:.4g} ns")
        try:
            tin = verify.crossing(t, vi, MID * vdd, s, 1 if up else -1)
            tout = verify.crossing(t, vo, MID * vdd, tin, 1 if rises else -1)
        except FlowError as exc:
            raise FlowError(f"{where}, edge at {start:.4g} ns: {exc}") from None
        if tout > end:
            raise FlowError(f"{where}: the output did not switch before the next edge at "
                            f"{end * 1e9:.4g} ns")
        if label is not None:
            got[label] = (tout - tin) * 1e12
    rail = vdd if (edges[-1][1] == positive) else 0.0
    if abs(vo[-1] - rail) > SETTLED * vdd:
        raise FlowError(f"{where}: the output ends at {vo[-1]:.4g} V, not within "
                        f"{SETTLED * 100:g} % of VDD of {rail:g} V")
    return got


def simulate(cell, netlist, corner_name: str, code, point: tuple, own_ps: float, run_dir,
             half_ps=None) -> dict:
    """One case on the bench: {"delays": {(hold, edge): ps}, "periodic": {edge: ps}}, the
    edge the output's (cell_rise, cell_fall); hold REST or a factor of HOLDS."""
    corner = spice.corner(corner_name)
    levels = pdly.code_levels(cell.select, code) if cell.select else {}
    text, stops, inp, out = deck(cell, netlist, corner, levels, point, own_ps, half_ps)
    run_dir = Path(run_dir)
    for old in run_dir.glob("*.txt"):
        old.unlink()
    spice.run(text, run_dir, "history")
    where = f"{case_name(cell.name, code)} at {corner.name}"
    waves = {r: verify.read_wrdata(run_dir / f"{r}.txt", [f"v({inp})", f"v({out})"],
                                   until=stop * 1e-9) for r, (stop, _) in stops.items()}
    vh = waves["h"][f"v({out})"]
    positive = vh[0] < MID * corner.vdd      # the output low with the input low at DC
    delays, periodic = {}, {}
    for r, (_, edges) in stops.items():
        got = measure(waves[r], inp, out, edges, corner.vdd, positive, f"{where} run {r}")
        for (holdf, in_edge), ps in got.items():
            edge = "cell_rise" if (in_edge == "rise") == positive else "cell_fall"
            if holdf == PERIODIC:
                periodic[edge] = ps
            else:
                delays[(holdf, edge)] = ps
    return {"delays": delays, "periodic": periodic}


def bench(libfigs: dict, netlists: dict, run_dir, corners=CORNERS, jobs: int = 1,
          cell_list=None) -> dict:
    """{(corner, cell, code): {"own", "half", "delays", "periodic"}}: every case of
    delay_cells() at each corner, from the netlists ({cell: path}); own and half from the
    Liberty figures (liberty_figures())."""
    chosen = delay_cells(cell_list)
    missing = sorted(set(chosen) - set(netlists))
    if missing:
        raise FlowError(f"no extracted netlist for {', '.join(missing)}")
    todo = [(corner, n, k) for corner in corners for n, k in cases(cell_list)]

    def one(item):
        corner, n, k = item
        figs = libfigs[corner]["figures"]
        own = own_delay(figs[(n, k)])
        half = None
        if k is not None:
            half = PERIOD_HOLD * max(own_delay(v) for (c, _), v in figs.items() if c == n)
        got = simulate(chosen[n], netlists[n], corner, k, libfigs[corner]["point"], own,
                       Path(run_dir) / corner / n / ("all" if k is None else f"code{k}"), half)
        return (corner, n, k), {"own": own, "half": half, **got}
    return dict(pmap(one, todo, jobs))


# ---------------------------------------------------------------- the gate
def limit_ps(liberty_ps: float) -> float:
    return max(GATE_REL * abs(liberty_ps), GATE_ABS_PS)


def gate(results: dict, libs=None, cell_list=None, corners=CORNERS) -> list:
    """The history gate (SPEC.md section 7, S30): after each hold of at least GATE_FROM x
    the own delay, each edge within GATE_REL or GATE_ABS_PS (the larger) of its Liberty
    figure (the Liberty files `libs`, lib_paths() by default). One line a miss; a delay
    cell, a code, a corner, an edge or a hold without a result is a miss too."""
    libfigs = liberty_figures(libs, cell_list)
    misses = []
    for corner in corners:
        for n, k in cases(cell_list):
            name = case_name(n, k)
            r = results.get((corner, n, k))
            if r is None:
                misses.append(f"{name} at {corner}: not on the history bench")
                continue
            for e in EDGES:
                lib = libfigs[corner]["figures"][(n, k)][e]
                for f in (x for x in HOLDS if x >= GATE_FROM):
                    got = r.get("delays", {}).get((f, e))
                    if not isinstance(got, float) or not math.isfinite(got):
                        misses.append(f"{name} at {corner}: {e} after {f:g}x not simulated")
                    elif not abs(got - lib) <= limit_ps(lib):
                        misses.append(f"{name} at {corner}: {e} after {f:g}x {fmt(got)} ps, "
                                      f"Liberty {fmt(lib)} ps ({fmt((got - lib) / lib * 100)} %, "
                                      f"limit {fmt(limit_ps(lib))} ps: {GATE_REL * 100:g} % or "
                                      f"{GATE_ABS_PS:g} ps, SPEC.md section 7, S30)")
    return misses


def listed_cells(unmet_path=None, spec_path=None) -> set:
    """The delay cells UNMET.md names in the rows of the goals whose evidence is this
    report (SPEC.md section 8): their gate misses are known and listed."""
    from . import spec
    ids = {r["id"] for r in spec.rows(spec_path or spec.SPEC)
           if "reports/history.md" in r.get("evidence", "")}
    rows = spec.unmet(unmet_path or spec.UNMET)
    names = delay_cells()
    return {n for i, text in rows.items() if i in ids for n in names
            if re.search(rf"(?<![\w]){re.escape(n)}(?![\w])", text)}


def unlisted(misses: list, listed: set) -> list:
    """The misses that are not a figure of a cell UNMET.md lists (a missing result is
    never listed)."""
    return [m for m in misses if m.split()[0] not in listed or "not " in m.split(":", 1)[1]]


# ---------------------------------------------------------------- the report
def _libs_line() -> str:
    return ", ".join(f"`lib/{spice.corner(c).library}.lib`" for c in CORNERS)


HEADER = f"""# trim-lag delay cells after a held input: the history bench

Written by `make` (trimlag/history.py, after the views) from the Liberty files,
{_libs_line()}, and the history bench on the extracted netlists; `python3 -m
trimlag.history --ext build/ext` writes it again. CI simulates it again from its own
extracted netlists and compares it with this one: a time figure (unit ps) within 1 % or
{figures.TIME_TOL_PS:g} ps, the larger, text and row names exactly (a row missing or extra is
a difference); the deviations, the periodic LSB, DNL and order and the goals are held to
the figures beside them instead.

The Liberty figures are measured from rest: the input has stood at its level since the DC
state before its edge. Here the input is held for a while before each edge instead.

- Cells: every delay cell of cells/ (names starting `{DELAY_PREFIX}`, `hold_fix = true`,
  `select` in the .toml); a programmable delay once a code, its select inputs held.
- Point: the table point nearest 40 ps input transition (20-80 %, a linear ramp of
  tr/0.6) and 5 fF load, as trimlag/pdly.py reports the codes; each Liberty's in `{POINTS}`.
- Liberty: cell_rise (the rise row) or cell_fall at that point; unit: the own delay, the
  larger of the two; each hold below is that many times the unit.
- The bench (trimlag/history.py, not the characterisation's): the extracted netlist, one
  ngspice run a cell, code and corner, one thread. rest: the input's edge from the DC
  state. {', '.join(HOLD_COLS[f].split()[0] for f in HOLDS)}: the input rises from rest,
  is held that long, falls, is held as long, rises, and the same with each longer hold;
  the edge after the hold. Delay: the input's 50 % to the output's 50 %.
- dev Liberty: of the holds of {GATE_FROM:g}x and more, the delay farthest from the
  Liberty figure, (delay - Liberty)/Liberty; dev rest: the same against rest.
- Gate (SPEC.md section 7, S30): after a hold of {GATE_FROM:g}x or more, each edge within
  {GATE_REL * 100:g} % or {GATE_ABS_PS:g} ps of its Liberty figure, the larger.
"""

PERIODIC_TEXT = f"""## {PERIODIC}: the programmable delays' codes at one period

Each code's input a square wave whose every level lasts {PERIOD_HOLD:g} x the slowest
code's unit (the half period, one for every code of the cell at the corner), {PERIODS}
periods from the DC state with the input low; rise and fall: the last rise and fall.
LSB, DNL and worst as in reports/pdly.md (trimlag/pdly.linearity): LSB each edge
(slowest - fastest)/(codes - 1), DNL of code k (d[k] - d[k-1])/LSB - 1 (— for code 0).
order: `{IN_ORDER}` when each edge is strictly slower a code and the slower edge of code k
faster than the faster edge of code k+1, else the first code where it is not. Goal
(SPEC.md section 8): |DNL| < {DNL_GOAL:g} LSB at every corner.
"""

GOALS_TEXT = f"""## {GOALS}: the figures of SPEC.md section 8

`<cell> 2x from rest %`: of every code, corner and edge of a programmable delay, the
largest |2x - rest|/rest (goal: at most {GOAL_REST:g} %). `<cell> periodic DNL LSB`: the
largest |DNL| of the periodic tables, every corner and edge (goal: below {DNL_GOAL:g}).
`{OTHERS}`: of every other delay cell, corner, edge and hold of {GATE_FROM:g}x or more, the
largest |delay - Liberty| over the gate's limit (goal: at most 1, the gate passed).
"""


def _line(words) -> str:
    return "| " + " | ".join(words) + " |"


def _table(head, body: list) -> list:
    return [_line(head), "|---" * len(head) + "|", *(_line(w) for w in body)]


def _heading(corner: str) -> str:
    c = spice.corner(corner)
    return f"## {c.name}: {c.section}, {c.vdd:.2f} V, {c.temp:g} C"


def worst_dev(values: list, ref: float):
    """The signed deviation (%) of largest magnitude of `values` from `ref` (the first of
    equal magnitudes); None for none."""
    devs = [(v - ref) / ref * 100 for v in values if isinstance(v, float)]
    return max(devs, key=abs) if devs else None


def order_text(d: dict) -> str:
    """IN_ORDER, or the first code where the codes' delays ({edge: [ps]}) are not."""
    n = len(d[EDGES[0]])
    for k in range(n - 1):
        for e in EDGES:
            if not d[e][k + 1] > d[e][k]:
                return f"code {k + 1} {WORD[e]} not slower"
        if not max(d[e][k] for e in EDGES) < min(d[e][k + 1] for e in EDGES):
            return f"code {k} overlaps code {k + 1}"
    return IN_ORDER


def _gated(holds: dict) -> list:
    return [holds.get(f) for f in HOLDS if f >= GATE_FROM]


def render(results: dict, libfigs: dict, cell_list=None) -> str:
    """The report's Markdown from bench() results and liberty_figures()."""
    chosen = delay_cells(cell_list)
    text = [HEADER, f"## {POINTS}: the report point of each Liberty", ""]
    text += _table(("corner",) + POINT_COLUMNS,
                   [[c, libfigs[c]["library"], *(fmt(x) for x in libfigs[c]["point"])]
                    for c in CORNERS if c in libfigs]) + [""]
    goal_rest, goal_dnl, others = {}, {}, []
    for corner in CORNERS:
        body = []
        for n, k in cases(cell_list):
            r = results.get((corner, n, k))
            if r is None:
                raise FlowError(f"{case_name(n, k)} at {corner}: not on the history bench")
            lib = libfigs[corner]["figures"][(n, k)]
            for e in EDGES:
                d = r["delays"]
                rest = d.get((REST, e))
                holds = {f: d.get((f, e)) for f in HOLDS}
                if not all(isinstance(x, float) for x in (rest, *holds.values())):
                    raise FlowError(f"{case_name(n, k)} at {corner} {e}: an edge not simulated")
                dl, dr = worst_dev(_gated(holds), lib[e]), worst_dev([holds[2.0]], rest)
                if chosen[n].select:
                    goal_rest[n] = max(goal_rest.get(n, 0.0), abs(dr))
                else:
                    others += [abs(h - lib[e]) / limit_ps(lib[e]) for h in _gated(holds)]
                body.append([f"{case_name(n, k)} {WORD[e]}", fmt(lib[e]), fmt(r["own"]),
                             fmt(rest), *(fmt(holds[f]) for f in HOLDS),
                             fmt(dl), fmt(worst_dev(_gated(holds), rest))])
        text += [_heading(corner), ""] + _table(("cell code edge",) + COLUMNS, body) + [""]
    selects = [n for n, c in chosen.items() if c.select]
    if selects:
        text += [PERIODIC_TEXT.strip(), ""]
        for corner in CORNERS:
            rows, cell_rows = [], []
            for n in selects:
                ks = [k for c, k in cases(cell_list) if c == n]
                d = {e: [results[(corner, n, k)]["periodic"].get(e) for k in ks] for e in EDGES}
                if not all(isinstance(x, float) for e in EDGES for x in d[e]):
                    raise FlowError(f"{n} at {corner}: a periodic edge not simulated")
                lines = {e: pdly.linearity(d[e]) for e in EDGES}
                goal_dnl[n] = max(goal_dnl.get(n, 0.0),
                                  *(abs(x) for e in EDGES for x in lines[e]["dnl"]))
                for i, k in enumerate(ks):
                    rows.append([f"{n} code {k}", *(fmt(d[e][i]) for e in EDGES),
                                 *(fmt(lines[e]["dnl"][i - 1]) if i else fmt(None) for e in EDGES)])
                cell_rows.append([n, fmt(results[(corner, n, ks[0])]["half"]),
                                  *(fmt(lines[e]["lsb"]) for e in EDGES),
                                  *(fmt(pdly.worst(lines[e]["dnl"])) for e in EDGES),
                                  order_text(d)])
            text += [f"## {PERIODIC} {corner}: {_heading(corner)[3:].split(': ', 1)[1]}", ""]
            text += _table(("cell code",) + P_COLUMNS, rows) + [""]
            text += _table(("cell",) + P_CELL_COLUMNS, cell_rows) + [""]
    body = [[rest_goal_row(n), fmt(goal_rest[n])] for n in selects]
    body += [[dnl_goal_row(n), fmt(goal_dnl[n])] for n in selects]
    body += [[OTHERS, fmt(max(others) if others else None)]]
    text += [GOALS_TEXT.strip(), ""] + _table(("goal", GOAL_COL), body) + [""]
    return "\n".join(text)


def write(path=REPORT, libs=None, netlists=None, run_dir=None, jobs: int = 1,
          cell_list=None) -> tuple:
    """Simulate every case and write the report (nothing written on error): (path, the
    bench's results)."""
    libfigs = liberty_figures(libs, cell_list)
    results = bench(libfigs, netlists, run_dir or BUILD / "history", CORNERS, jobs, cell_list)
    return write_atomic(path, render(results, libfigs, cell_list)), results


# ---------------------------------------------------------------- reading and comparing
def _half_unit(x) -> float:
    return pdly._half_unit(x) if isinstance(x, float) else 0.0


def _dev_follows(value, holds: list, ref) -> bool:
    """A written deviation (%) follows from the written delays within their rounding."""
    if not isinstance(ref, float) or not ref or not all(isinstance(h, float) for h in holds):
        return False
    cands = [((h - ref) / ref * 100, 100 * (_half_unit(h) + _half_unit(ref) * abs(h / ref)) / abs(ref))
             for h in holds]
    top = max(abs(c) for c, _ in cands)
    slack_top = max(s for c, s in cands if abs(c) == top)
    return isinstance(value, float) and any(
        abs(abs(c) - top) <= s + slack_top and abs(value - c) <= s + _half_unit(c) + DERIVED_TOL * abs(c)
        for c, s in cands)


def corner_rows(figs: dict, corner: str) -> dict:
    """{(cell, code, edge): {column: figure}} of one corner section."""
    out = {}
    for (s, row, col), v in figs.items():
        m = ROW.match(row) if s == corner else None
        if m:
            key = (m.group(1), None if m.group(2) is None else int(m.group(2)),
                   "cell_" + m.group(3))
            out.setdefault(key, {})[col] = v
    return out


def periodic_rows(figs: dict, corner: str) -> dict:
    """{cell: [(code, {column: figure})]} of one periodic section, code order."""
    found = {}
    for (s, row, col), v in figs.items():
        m = P_ROW.match(row) if s == f"{PERIODIC} {corner}" else None
        if m:
            found.setdefault(m.group(1), {}).setdefault(int(m.group(2)), {})[col] = v
    return {n: [(k, c[k]) for k in sorted(c)] for n, c in sorted(found.items())}


def derived_diffs(figs: dict, where) -> list:
    """The deviations, the periodic DNL, LSB, worst and order, and the goals of a parsed
    report that do not follow from the delays written beside them."""
    bad, rest_goal, dnl_goal, others = [], {}, {}, []
    for corner in CORNERS:
        for (n, k, e), r in sorted(corner_rows(figs, corner).items(), key=str):
            name = f"{corner} {case_name(n, k)} {WORD[e]}"
            holds = [r.get(HOLD_COLS[f]) for f in HOLDS if f >= GATE_FROM]
            for col, ref in ((DEV_LIB, r.get(LIB_COL)), (DEV_REST, r.get(REST_COL))):
                if not _dev_follows(r.get(col), holds, ref):
                    bad.append(f"{name} {col}: {r.get(col)} does not follow from its delays "
                               f"in {where}")
            two, rest, lib = r.get(HOLD_COLS[2.0]), r.get(REST_COL), r.get(LIB_COL)
            if k is not None and isinstance(two, float) and isinstance(rest, float) and rest:
                rest_goal.setdefault(n, []).append((abs(two - rest) / rest * 100,
                                                    100 * (_half_unit(two) + _half_unit(rest)) / rest))
            elif k is None and isinstance(lib, float) and all(isinstance(h, float) for h in holds):
                others += [(abs(h - lib) / limit_ps(lib),
                            (_half_unit(h) + _half_unit(lib)) / limit_ps(lib)) for h in holds]
        for n, rows in periodic_rows(figs, corner).items():
            cell = {c: figs.get((f"{PERIODIC} {corner}", n, c)) for c in P_CELL_COLUMNS}
            d = {e: [r.get(f"{WORD[e]} ps") for _, r in rows] for e in EDGES}
            if not all(isinstance(x, float) for e in EDGES for x in d[e]) or len(rows) < 2:
                bad.append(f"{PERIODIC} {corner} {n}: delays {d} give no LSB in {where}")
                continue
            if cell["order"] != order_text(d):
                bad.append(f"{PERIODIC} {corner} {n} order: {cell['order']}, the delays give "
                           f"{order_text(d)} in {where}")
            for e in EDGES:
                x = d[e]
                try:
                    got = pdly.linearity(x)
                except FlowError as exc:
                    bad.append(f"{PERIODIC} {corner} {n} {e}: {exc} in {where}")
                    continue
                lo, hi, m = x.index(min(x)), x.index(max(x)), len(x)
                checks = [(f"code {k} DNL {WORD[e]} LSB", r.get(f"DNL {WORD[e]} LSB"), got["dnl"][i - 1],
                           pdly._slack(x, i - 1, i, got["lsb"], lo, hi, m))
                          for i, (k, r) in enumerate(rows) if i]
                if rows[0][1].get(f"DNL {WORD[e]} LSB") is not None:
                    bad.append(f"{PERIODIC} {corner} {n} code {rows[0][0]} DNL: not — in {where}")
                top = max(checks, key=lambda c: abs(c[2]))
                # the worst DNL: the code of the largest |DNL|, or one that the rounding of the
                # delays leaves level with it (two codes' steps of like size and either sign)
                level = [c for c in checks if abs(top[2]) - abs(c[2]) <= top[3] + c[3] + 1e-12]
                worst = cell[f"worst DNL {WORD[e]}"]
                top = next((c for c in level if pdly._follows(worst, c[2], c[3])), top)
                checks += [(f"LSB {WORD[e]} ps", cell[f"LSB {WORD[e]} ps"], got["lsb"],
                            (_half_unit(x[lo]) + _half_unit(x[hi])) / (m - 1)),
                           (f"worst DNL {WORD[e]}", worst, top[2], top[3])]
                bad += [f"{PERIODIC} {corner} {n} {what}: {value} does not follow from its "
                        f"delays ({fmt(want)}) in {where}" for what, value, want, slack in checks
                        if not pdly._follows(value, want, slack)]
                dnl_goal.setdefault(n, []).extend((abs(c[2]), c[3]) for c in checks[:-2])
    wants = [(rest_goal_row(n), v) for n, v in rest_goal.items()]
    wants += [(dnl_goal_row(n), v) for n, v in dnl_goal.items()]
    wants += [(OTHERS, others)]
    have = {row for (s, row, _) in figs if s == GOALS}
    for row in sorted(have - {w for w, _ in wants}):
        bad.append(f"{GOALS} {row}: no figures it follows from in {where}")
    for row, cands in wants:
        value = figs.get((GOALS, row, GOAL_COL))
        if not cands:
            if value is not None:
                bad.append(f"{GOALS} {row}: {value}, no figures it follows from in {where}")
            continue
        top = max(c for c, _ in cands)
        ok = isinstance(value, float) and any(
            top - c <= 2 * s + 1e-12 and abs(value - c) <= s + _half_unit(c) + DERIVED_TOL * c
            for c, s in cands)
        if not ok:
            bad.append(f"{GOALS} {row} {GOAL_COL}: {value} does not follow from the tables "
                       f"({fmt(top)}) in {where}")
    return bad


def is_derived(key) -> bool:
    section, row, col = key
    return col in (DEV_LIB, DEV_REST) or section == GOALS or \
        (section.startswith(PERIODIC) and col not in ("rise ps", "fall ps", "half period ps"))


def compare(reference, candidate, sections=None) -> list:
    """Differences between two reports: figures.compare (rows only in one, figures past
    their tolerance, counts and text that differ, prose with its numbers masked), and
    derived figures that do not follow from their row."""
    diffs = figures.compare(reference, candidate, sections, derived=is_derived)
    a, b = (parse(p) for p in (reference, candidate))
    if sections is not None:
        a, b = ({k: v for k, v in f.items() if k[0] in sections} for f in (a, b))
    return diffs + derived_diffs(a, reference) + derived_diffs(b, candidate)


def read(path=REPORT, cell_list=None) -> dict:
    """{(corner, cell, code): {"unit": ps, edge: {"liberty": ps, REST or hold: ps}}} of a
    report: every case of delay_cells() at every corner with every figure of its rows, and
    the goals section. A report missing, cut short (a section, row or figure missing) or
    with a line garbled (a table line of another length, a figure that is not a number):
    one FlowError line."""
    path = Path(path)
    figs = parse(path)
    out = {}
    for corner in CORNERS:
        rows = corner_rows(figs, corner)
        for n, k in cases(cell_list):
            entry = {}
            for e in EDGES:
                r = rows.get((n, k, e))
                if r is None:
                    raise FlowError(f"{path}: no row {case_name(n, k)} {WORD[e]} at {corner}")
                bad = [c for c in COLUMNS if not isinstance(r.get(c), float)]
                if bad:
                    raise FlowError(f"{path}: {corner} {case_name(n, k)} {WORD[e]} {bad[0]} "
                                    f"is {r.get(bad[0])!r}, not a number")
                entry["unit"] = r[UNIT_COL]
                entry[e] = {"liberty": r[LIB_COL], REST: r[REST_COL],
                            **{f: r[HOLD_COLS[f]] for f in HOLDS}}
            out[(corner, n, k)] = entry
    if not any(s == GOALS for s, _, _ in figs):
        raise FlowError(f"{path}: no {GOALS} section")
    return out


def holds_from(entry: dict):
    """The least hold of HOLDS from which on (that hold and every longer one) both edges
    of a read() entry are within the gate's limit of their Liberty figure; None when not
    even after the longest."""
    found = None
    for f in reversed(HOLDS):
        if all(abs(entry[e][f] - entry[e]["liberty"]) <= limit_ps(entry[e]["liberty"])
               for e in EDGES):
            found = f
        else:
            break
    return found


# ---------------------------------------------------------------- command line
def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.history",
                                 description=__doc__.strip().splitlines()[0])
    ap.add_argument("--libs", default=str(LIB), help="folder of the corners' Liberty files")
    ap.add_argument("--ext", default=str(BUILD / "ext"), help="folder of the extracted netlists")
    ap.add_argument("--out", default=str(REPORT), help="the report to write")
    ap.add_argument("--run", default=str(BUILD / "history"), help="the bench's run folders")
    ap.add_argument("--jobs", type=int, default=None)
    args = ap.parse_args(argv)
    from . import jobs
    try:
        chosen = delay_cells()
        netlists = {n: Path(args.ext) / f"{n}.spice" for n in chosen}
        path, results = write(Path(args.out), lib_paths(args.libs), netlists, Path(args.run),
                              args.jobs or jobs.default())
        print(path)
        misses = gate(results, lib_paths(args.libs))
        for line in misses:
            print(f"  {line}")
        print(f"history gate: {len(misses)} misses (SPEC.md section 7, S30)")
    except FlowError as exc:
        fail(str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
