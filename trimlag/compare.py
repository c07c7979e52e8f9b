"""Each cell beside its kit peer after extraction, on one bench of our own.

    python3 -m trimlag.compare write [--cell C,..] [--out build] [--report reports/kit_compare.md]
    python3 -m trimlag.compare diff REFERENCE CANDIDATE

A cell takes part when its .toml names `kit_peer`. The peer is extracted from the
kit GDS by extract.extract with the same Magic settings as our cells (run folders
<out>/kit/<peer>); the kit cells carry their own well ties, and check_bulks()
(extract.check_bulks) asserts their MOS bulks come out as VDD/VSS. Our cells use the netlists the flow
extracts (wells tied by extract.tie_wells). Kit pins are mapped to ours by
direction (CDL *.PININFO): same name first, else in port order.

One ngspice session per corner (typ, slow, fast; one thread) holds every cell and
every peer, in two decks run in turn: the transient one with per cell and point one
instance with its own supply, input ramp and load; the DC one with per input state one
instance for leakage, and for tie cells one instance with 1 uA drawn from the output.
Figures and methods are listed in HEADER.

compare() holds a report to another as trimlag/figures.py does (1 % or 0.5 ps for
times, counts and text exactly); ratio rows and ps/um2 are derived, so they are checked
against the figures of their own report instead.
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT, cells, extract, figures, kit, spice
from .cells import DELAY_PREFIX
from .characterise import BIG, CellSpec, Function, arcs_of, check_level, make_spec, \
    slew_meas, states_of
from .errors import FlowError, fail
from .figures import DERIVED_TOL, fmt, parse
from .files import report, require, write_atomic
from .jobs import default as default_jobs, pmap
from .lef import lef_size
from .signoff import cell_area, extract_all

REPORT = ROOT / "reports" / "kit_compare.md"
CORNERS = ("typ", "slow", "fast")
POINTS = {"A": (50.0, 5.0), "B": (200.0, 50.0)}   # input 10-90 % (ps), load (fF)
LOW, HIGH, MID = 0.1, 0.9, 0.5
T_START = 0.1                 # ns, first input edge
SETTLE_NS, SETTLE_NS_PER_PF = 3.0, 60.0
TIE_LOAD_UA = 1.0
DPA = "ps/um2"
MEASURES = ("d1", "d2", "s1", "s2", "e1", "e2", "q1", "q2", "v1", "v2")
FIGURES = (("tplh", "tplh ps"), ("tphl", "tphl ps"), ("rise", "rise ps"),
           ("fall", "fall ps"), ("cin", "Cin fF"), ("energy", "E fJ"))
COLUMNS = ([("area", "area um2"), ("leak", "leak nW")]
           + [(f"{p}{k}", f"{p} {label}") for p in POINTS for k, label in FIGURES]
           + [("dpa", DPA), ("vout", "Vout V")])

HEADER = f"""# trim-lag cells against their kit peers, after extraction

Written by `make` (trimlag/compare.py); CI regenerates it and compares every figure
(1 % or 0.5 ps for times); ratio rows and ps/um2 are checked against their own figures.

- Netlists: Magic extraction with parasitic C, the same settings for both sides; our
  cells with wells tied to the rails as the row's taps tie them, kit cells with their
  own ties (their MOS bulks extract as VDD/VSS, checked).
- Bench: one ngspice session per corner holds every cell and every peer, each simulated
  once (a peer shared by several cells too), each instance with its own supply, input ramp
  and load, each input edge in an instance of its own from the DC state before it; a
  transient deck per settle time. Point A: input {POINTS['A'][0]:g} ps (10-90 %),
  load {POINTS['A'][1]:g} fF; point B: {POINTS['B'][0]:g} ps, {POINTS['B'][1]:g} fF. One arc per cell:
  first input to first output, other inputs at a level that lets it through.
- tplh, tphl: 50 % in to 50 % out. rise, fall: output 10-90 %.
- Cin: charge the input source gives during its ramp / VDD, mean of rising and falling input.
- E: energy from VDD per output transition, load included, mean of the rise and fall edges
  (each over a window of ramp + settle + {SETTLE_NS_PER_PF:g} ns/pF x load, leakage included; the
  settle time the same for a cell and its peer: {SETTLE_NS:g} ns or the longest settle_ns of
  the cells that share the peer).
- leak: power from every source at DC, VDD x (supply current + current into the inputs
  held high: gate tunnelling), mean over input states.
- area: ours from the GDS boundary, the kit's from its LEF SIZE.
- {DPA} (delay gates: names starting `{DELAY_PREFIX}`; hold-fix cells: `hold_fix` in their
  .toml; and their peers): mean of tplh and tphl at point A / area.
- Tie cells (no inputs): area, leak and Vout, the output voltage with {TIE_LOAD_UA:g} uA drawn
  away from its rail. Cells without a kit_peer (tap, fill) are left out.
- Ratio rows (ours/kit): trim-lag / kit.
- Programmable delays (a `select` in their .toml): beside the peer at their fastest code
  (`code 0`) and their slowest, the select pins held at the code's levels; ps/um2 given.
"""


@dataclass(frozen=True)
class Side:
    name: str
    netlist: Path
    area: float


@dataclass(frozen=True)
class Pair:
    spec: CellSpec        # our cell: netlist, area, pins, function
    kit: Side
    pinmap: dict          # our pin -> kit pin (a programmable cell's select pins have none)
    delay_cell: bool
    code: int | None = None   # a programmable cell: the select code it is compared at

    @property
    def ours(self) -> Side:
        return Side(self.spec.name, self.spec.netlist, self.spec.area)

    @property
    def label(self) -> str:
        """The report's row name of our side: the cell, and its code if it has one."""
        return self.spec.name if self.code is None else f"{self.spec.name} code {self.code}"


# ---------------------------------------------------------------- the kit side
def _kit_subckt(peer: str, what: str) -> Path:
    cdl = kit.stdcell("cdl")
    if not re.search(rf"^\.SUBCKT\s+{re.escape(peer)}\s", cdl.read_text(), re.M | re.I):
        raise FlowError(f"{what}: kit peer {peer} is not a cell of {cdl.name}")
    return cdl


def kit_area(peer: str) -> float:
    w, h = lef_size(kit.stdcell("lef"), peer)
    return round(w * h, 6)


def kit_side(peer: str, out) -> Side:
    """Extract a kit cell from the kit GDS into <out>/kit/<peer>.spice and check its ties."""
    cdl = _kit_subckt(peer, peer)
    ports, _ = spice.read_subckt(cdl, peer)
    out = Path(out)
    netlist = extract.extract(kit.stdcell("gds"), peer, out / "kit" / f"{peer}.spice",
                              out / "kit" / peer, ports=ports)
    extract.check_bulks(netlist, peer)
    return Side(peer, netlist, kit_area(peer))


def pair(name, netlist, area, functions, pins, peer: Side, settle_ns=SETTLE_NS,
         delay_cell=None, select=(), code=None) -> Pair:
    """Our cell (checked by characterise.make_spec) beside its kit peer; pins mapped by
    direction from the kit CDL's *.PININFO; both simulated with settle time settle_ns.
    delay_cell (a delay gate or hold-fix cell: ps/um2 is given) defaults to the name.
    A programmable cell (select pins) is compared at one code: its select pins are held at
    that code's levels and take no part in the pin map."""
    spec = make_spec(name, netlist, area, functions, pins, settle_ns=settle_ns, select=select)
    kit_ports, _ = spice.read_subckt(peer.netlist, peer.name)
    info = spice.pininfo(kit.stdcell("cdl"), peer.name)
    pinmap = {}
    for kind in ("input", "output"):
        ours = [p for p, d in spec.pins.items() if d == kind and p not in spec.select]
        theirs = [p for p in kit_ports if info.get(p) == kind]
        if len(ours) != len(theirs):
            raise FlowError(f"{name} has {len(ours)} {kind}(s), its kit peer {peer.name} "
                            f"{len(theirs)}")
        rest = [p for p in theirs if p not in ours]
        for p in ours:
            pinmap[p] = p if p in theirs else rest.pop(0)
    for p, rail in ((spec.power, "VDD"), (spec.ground, "VSS")):
        pinmap[p] = next((q for q in kit_ports if q.upper() == rail), None)
    left = set(kit_ports) - set(pinmap.values())
    if left or None in pinmap.values():
        raise FlowError(f"kit peer {peer.name}: ports {sorted(left) or 'VDD/VSS'} do not "
                        f"match the pins of {name}")
    if select and code not in range(2 ** len(select)):
        raise FlowError(f"{name}: code {code} is not a code of its select {', '.join(select)}")
    return Pair(spec, peer, pinmap,
                name.startswith(DELAY_PREFIX) if delay_cell is None else delay_cell,
                code if select else None)


def peer_cells(cell_list) -> list:
    return [c for c in cell_list if c.meta.get("kit_peer")]


def settle_times(chosen) -> dict:
    """{kit peer: settle ns}: one settle time for a cell and its peer, the longest (by
    value, in whatever order the cells come) of SETTLE_NS and the settle_ns of the cells
    that share the peer."""
    return {peer: max([SETTLE_NS] + [float(c.meta.get("settle_ns", SETTLE_NS)) for c in chosen
                                     if c.meta["kit_peer"] == peer])
            for peer in sorted({c.meta["kit_peer"] for c in chosen})}


def pairs_for(cell_list, gds: dict, netlists: dict, out, jobs: int = 1) -> list:
    """A Pair for every cell of cell_list with a kit_peer; our netlists from `netlists`
    (extracted here by signoff.extract_all if missing), the peers extracted into <out>/kit."""
    chosen = peer_cells(cell_list)
    for c in chosen:
        _kit_subckt(c.meta["kit_peer"], c.name)
        if not c.outputs or not c.meta.get("function"):
            raise FlowError(f"{c.name}.toml names a kit_peer but the cell has no output "
                            "with a 'function'")
    missing = [c for c in chosen if c.name not in netlists]
    netlists = {**netlists, **(extract_all(missing, gds, Path(out), jobs) if missing else {})}
    peers = dict(pmap(lambda p: (p, kit_side(p, out)),
                           sorted({c.meta["kit_peer"] for c in chosen}), jobs))
    settle = settle_times(chosen)
    result = []
    for c in chosen:
        output = c.meta.get("output") or c.outputs[0]
        pins = {p: {"I": "input", "O": "output"}[d] for p, d in c.directions.items() if d in ("I", "O")}
        # a programmable cell beside its peer at its fastest and its slowest code
        codes = (0, 2 ** len(c.select) - 1) if c.select else (None,)
        for code in codes:
            result.append(pair(c.name, netlists[c.name], cell_area(gds[c.name], c.name),
                               {output: c.meta["function"]}, pins, peers[c.meta["kit_peer"]],
                               settle[c.meta["kit_peer"]],
                               c.name.startswith(DELAY_PREFIX) or c.meta.get("hold_fix", False)
                               or bool(c.select), c.select, code))
    return result


# ---------------------------------------------------------------- the bench
def _times(point: str, settle_ns: float = SETTLE_NS):
    """(ramp, t1, t_end) of a point: one input edge at t1, from the DC state before it,
    simulated for its window (ns)."""
    tr_ps, cl_ff = POINTS[point]
    ramp = tr_ps * 1e-3 / (HIGH - LOW)
    window = ramp + settle_ns + SETTLE_NS_PER_PF * cl_ff * 1e-3
    t1 = T_START
    return ramp, t1, t1 + window


def _n(x: float) -> str:
    return f"{x:.6g}"


def edge_source(tag: str, node: str, vdd: float, t1: float, ramp: float, rising: bool) -> list:
    """The input of one instance: one edge at t1, a linear ramp (ns), from its DC level,
    from a behavioural source through a 0 V source V<tag>i that measures the input's
    current. A PWL source would do the same, but its corners are breakpoints, and ngspice 45
    stops at some of them ("timestep too small" at a corner once the hold-fix cells' 12 ns
    window came in, whatever the solver options) - the B source sets none. A step is never
    longer than the deck's 1 ps, so each corner is resolved to 1 ps: against the PWL bench
    every delay and edge moved by under 0.5 %, the input charge of the 62.5 ps ramp (point
    A) by 0.5 to 0.9 %, the same way on both sides of a pair."""
    up = f"min(max((time-{t1 * 1e-9:.9g})/{ramp * 1e-9:.9g},0),1)"
    level = up if rising else f"1-{up}"
    return [f"B{tag}r {tag}_r 0 V = {vdd}*({level})", f"V{tag}i {node} {tag}_r 0"]


def _how(side, spec, pinmap, code=None) -> tuple:
    """What makes two simulations of a side the same: its cell, its pins as mapped, the
    function and pins it is driven by, the settle time, and the code our programmable cell
    is held at (a kit peer does not depend on it)."""
    return (side.name, tuple(sorted((pinmap or {}).items())),
            tuple(sorted(spec.functions.items())), tuple(sorted(spec.pins.items()))
            if pinmap is None else tuple(sorted((p, d) for p, d in spec.pins.items()
                                               if p not in spec.select)),
            spec.settle_ns, code if pinmap is None else None)


def sides_of(pairs: list) -> list:
    """Each distinct thing to simulate: [(side, spec, pinmap or None)], each cell and each
    kit peer once, the peer with the first of its pairs' pins, function and settle time (a
    peer its pairs drive differently is simulated once a way); side_index finds them."""
    out, seen = [], set()
    for pr in pairs:
        for side, pinmap in ((pr.ours, None), (pr.kit, pr.pinmap)):
            if _how(side, pr.spec, pinmap, pr.code) not in seen:
                seen.add(_how(side, pr.spec, pinmap, pr.code))
                out.append((side, pr.spec, pinmap, pr.code))
    return out


def side_index(pr, kit: bool, sides: list) -> int:
    """Where a pair's cell (kit=False) or peer (kit=True) stands in sides_of's list."""
    side, pinmap = (pr.kit, pr.pinmap) if kit else (pr.ours, None)
    how = _how(side, pr.spec, pinmap, pr.code)
    return next(j for j, (s, spec, m, k) in enumerate(sides) if _how(s, spec, m, k) == how)


def side_states(spec, pinmap) -> list:
    """The input states a side is simulated in at DC: our cell's every state, a kit peer's
    those with no select pin high (it has none)."""
    states = states_of(spec)
    if pinmap is not None:
        states = [s for s in states if not any(s.get(p) for p in spec.select)]
    return states


def build_decks(pairs: list, corner: spice.Corner) -> tuple:
    """(DC deck, [transient decks]): the DC one holds the leakage instances (one per input
    state) and the tie cells' loaded outputs, solved once ('op', to dc.txt); one transient
    deck per settle time holds the instances of the two points of the cells (and peers) with
    that settle time, run once to the end of its window (to results_<n>.txt). Each cell and
    each peer is simulated once; the DC instances are not solved again at every time step."""
    vdd = corner.vdd
    sides = sides_of(pairs)
    head, seen = [spice.header(corner).rstrip()], set()
    for side, _, _, _ in sides:
        if side.name not in seen:
            seen.add(side.name)
            head.append(spice.read_subckt(side.netlist, side.name)[1].rstrip())
    dc_lines, dc = [], []
    windows = sorted({spec.settle_ns for _, spec, _, _ in sides})
    trans = {w: ([], [], 0.0) for w in windows}     # settle -> (lines, control, tend)
    for j, (side, spec, pinmap, code) in enumerate(sides):
        arcs, states = arcs_of(spec), side_states(spec, pinmap)
        arcs = [a for a in arcs if a.get("code") == code] if spec.select else arcs
        names = pinmap or {p: p for p in spec.pins}
        back = {v: p for p, v in names.items()}
        ports, _ = spice.read_subckt(side.netlist, side.name)

        def instance(lines, tag, levels):
            """Instance X<tag> with its own supply V<tag>d; ports named <tag>_<our pin>."""
            net = {p: f"{tag}_{back[p].lower()}" for p in ports}
            net[names[spec.ground]] = "0"
            lines.append(f"V{tag}d {net[names[spec.power]]} 0 {vdd}")
            for pin, value in levels.items():
                lines.append(f"V{tag}s_{pin} {tag}_{pin.lower()} 0 {vdd if value else 0}")
            lines.append(f"X{tag} {' '.join(net[p] for p in ports)} {side.name}")

        for n, state in enumerate(states):
            tag = f"s{j}l{n}"
            instance(dc_lines, tag, state)
            high = "".join(f" - i(V{tag}s_{pin})" for pin, v in state.items() if v)
            dc += [f"let lk = -i(V{tag}d){high}", f'echo "L {j} 0 $&lk" >> dc.txt']
        out = spec.outputs[0]
        if not arcs:
            tag = f"s{j}v"
            instance(dc_lines, tag, {})
            level = Function(spec.functions[out])({})
            node = f"{tag}_{out.lower()}"
            dc_lines.append(f"I{tag} {node} 0 {TIE_LOAD_UA}u" if level else
                            f"I{tag} 0 {node} {TIE_LOAD_UA}u")
            dc += [f"let vo = v({node})", f'echo "V {j} 0 $&vo" >> dc.txt']
            continue
        arc = arcs[0]
        lines, control, tend = trans[spec.settle_ns]
        results = f"results_{windows.index(spec.settle_ns)}.txt"
        for p in POINTS:
            tag = f"s{j}{p.lower()}"
            ramp, t1, t3 = _times(p, spec.settle_ns)
            tend = max(tend, t3)
            # two instances a point, each input edge from the DC state before it
            nodes = {}
            for edge, rising in (("r", True), ("f", False)):
                inst = f"{tag}{edge}"
                instance(lines, inst, arc["side"])
                inp, node = f"{inst}_{arc['related'].lower()}", f"{inst}_{arc['pin'].lower()}"
                lines.extend(edge_source(inst, inp, vdd, t1, ramp, rising))
                lines.append(f"C{inst} {node} 0 {POINTS[p][1]:g}f")
                nodes[edge] = (f"v({inp})", f"v({node})", inst)
            (in_r, out_r, tr_), (in_f, out_f, tf_) = nodes["r"], nodes["f"]
            d1 = "rise" if arc["out_on_rise"] else "fall"
            d2 = "rise" if arc["out_on_fall"] else "fall"
            half, lo, hi = MID * vdd, LOW * vdd, HIGH * vdd
            control += [f"let {m} = {BIG:g}" for m in MEASURES] + [
                f"meas tran d1 trig {in_r} val={half} rise=1 targ {out_r} val={half} {d1}=1 td={_n(t1)}n",
                f"meas tran d2 trig {in_f} val={half} fall=1 targ {out_f} val={half} {d2}=1 td={_n(t1)}n",
                slew_meas("s1", out_r, d1, lo, hi, _n(t1)), slew_meas("s2", out_f, d2, lo, hi, _n(t1)),
                f"meas tran e1 integ i(V{tr_}d) from={_n(t1)}n to={_n(t3)}n",
                f"meas tran e2 integ i(V{tf_}d) from={_n(t1)}n to={_n(t3)}n",
                f"meas tran q1 integ i(V{tr_}i) from={_n(t1)}n to={_n(t1 + ramp)}n",
                f"meas tran q2 integ i(V{tf_}i) from={_n(t1)}n to={_n(t1 + ramp)}n",
                f"meas tran v1 find {out_r} at={_n(t3 - 0.001)}n",
                f"meas tran v2 find {out_f} at={_n(t3 - 0.001)}n",
                f'echo "P {j} 0 {p} ' + " ".join(f"$&{m}" for m in MEASURES) + f'" >> {results}']
        trans[spec.settle_ns] = (lines, control, tend)

    def deck(what, lines, control, results):
        return "\n".join([f"* trim-lag: cells against their kit peers at {corner.label}, {what}",
                          *head, *lines, ".control", "set num_threads=1", "set noaskquit",
                          *control, f'echo "DONE" >> {results}', ".endc", ".end", ""])
    tran_decks = [deck(f"transient, settle {w:g} ns", trans[w][0],
                       [f"tran 1p {_n(trans[w][2])}n", *trans[w][1]], f"results_{n}.txt")
                  for n, w in enumerate(windows) if trans[w][1]]
    return deck("DC", dc_lines, ["op", *dc], "dc.txt"), tran_decks


def _read(path: Path) -> dict:
    """{key: figures} of one results file of the decks: `L side 0 value` (one line an input
    state, their values in a list), `V side 0 value` and `P side 0 point` and one value a
    MEASURES name; the file must end with DONE. A line of another kind, of the wrong
    length or not numbers, a V or P key given twice, no DONE: one FlowError line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise FlowError(f"ngspice wrote no results: {path}") from None
    got, done = {}, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if done:
            raise FlowError(f"{path}: a line after DONE: {line.strip()}")
        if words == ["DONE"]:
            done = True
            continue
        size = {"L": 4, "V": 4, "P": 4 + len(MEASURES)}.get(words[0])
        try:
            if len(words) != size:
                raise ValueError
            key = (words[0], int(words[1]), int(words[2]))
            if words[0] == "P":
                key += (words[3],)
                values = [float(w) for w in words[4:]]
            else:
                values = [float(words[3])]
        except ValueError:
            raise FlowError(f"{path}: unreadable result line: {line.strip()}") from None
        if words[0] == "L":
            got.setdefault(key, []).extend(values)
        elif key in got:
            raise FlowError(f"{path}: {' '.join(map(str, key))} given twice")
        else:
            got[key] = values
    if not done:
        raise FlowError(f"ngspice stopped before the end of the run: {path}")
    return got


def simulate(pairs: list, corner_name: str, run_dir) -> list:
    """[(our figures, kit figures)] per pair at one corner; figures in ps, fF, fJ, nW, um2, V."""
    corner = spice.corner(corner_name)
    vdd, run_dir = corner.vdd, Path(run_dir)
    for old in [*run_dir.glob("results*.txt"), run_dir / "dc.txt"]:
        old.unlink(missing_ok=True)
    dc, trans = build_decks(pairs, corner)
    spice.session([(run_dir, "dc.sp", dc)]
                  + [(run_dir, f"tran_{n}.sp", t) for n, t in enumerate(trans)], run_dir, "compare")
    got = _read(run_dir / "dc.txt")
    for n in range(len(trans)):
        got.update(_read(run_dir / f"results_{n}.txt"))
    sides = sides_of(pairs)
    result = []
    for pr in pairs:
        arcs = [a for a in arcs_of(pr.spec) if a.get("code") == pr.code]
        both = []
        for s, side in enumerate((pr.ours, pr.kit)):
            k = side_index(pr, bool(s), sides)
            where = f"{side.name} at {corner.name}"
            leaks = got.get(("L", k, 0))
            want = len(side_states(*sides[k][1:3]))
            if not leaks or len(leaks) != want:
                raise FlowError(f"{len(leaks or ())} leakage results for {where}, "
                                f"{want} input states (see {run_dir}/compare.log)")
            fig = {"area": side.area, "leak": sum(leaks) / len(leaks) * vdd * 1e9}
            if not arcs:
                vout = (got.get(("V", k, 0)) or [None])[0]
                if vout is None:
                    raise FlowError(f"no output voltage for {where}")
                check_level(vout, Function(pr.spec.functions[pr.spec.outputs[0]])({}), vdd,
                            f"{where}, {TIE_LOAD_UA:g} uA drawn")
                fig["vout"] = vout
            for p in POINTS if arcs else ():
                vals = got.get(("P", k, 0, p))
                failed = [] if vals and len(vals) == 10 else ["all"]
                failed += [n for n, v in zip(MEASURES, vals or ()) if abs(v) >= BIG / 10]
                if failed:
                    raise FlowError(f"measurement {','.join(failed)} failed for {where}, point {p} "
                                    f"(see {run_dir}/compare.log)")
                d1, d2, s1, s2, e1, e2, q1, q2, v1, v2 = vals
                arc = arcs[0]
                check_level(v1, arc["out_on_rise"], vdd, f"{where}, point {p}, after the input rises")
                check_level(v2, arc["out_on_fall"], vdd, f"{where}, point {p}, after the input falls")
                rise_first = arc["out_on_rise"] == 1
                fig[f"{p}tplh"] = (d1 if rise_first else d2) * 1e12
                fig[f"{p}tphl"] = (d2 if rise_first else d1) * 1e12
                fig[f"{p}rise"] = (s1 if rise_first else s2) * 1e12
                fig[f"{p}fall"] = (s2 if rise_first else s1) * 1e12
                fig[f"{p}cin"] = (-q1 + q2) / 2 / vdd * 1e15
                fig[f"{p}energy"] = -(e1 + e2) / 2 * vdd * 1e15
            if pr.delay_cell and arcs:
                fig["dpa"] = (fig["Atplh"] + fig["Atphl"]) / 2 / side.area
            both.append(fig)
        result.append(tuple(both))
    return result


# ---------------------------------------------------------------- the report
def render(pairs: list, by_corner: dict) -> str:
    text = [HEADER]
    head = "| cell | " + " | ".join(label for _, label in COLUMNS) + " |"
    rule = "|---" * (len(COLUMNS) + 1) + "|"
    for name, rows in by_corner.items():
        c = spice.corner(name)
        text += [f"## {name}: {c.section}, {c.vdd:.2f} V, {c.temp:g} C", "", head, rule]
        for pr, (ours, theirs) in zip(pairs, rows):
            ratio = {key: ours[key] / theirs[key] for key in ours
                     if key in theirs and theirs[key]}
            for label, fig in ((pr.label, ours), (pr.kit.name, theirs),
                               (f"{pr.label}/{pr.kit.name}", ratio)):
                text.append(f"| {label} | " + " | ".join(fmt(fig.get(k)) for k, _ in COLUMNS) + " |")
        text.append("")
    return "\n".join(text)


def write(pairs: list, out, path=REPORT, jobs: int = 1, corners=CORNERS) -> Path:
    """Simulate every pair at each corner (one ngspice session per corner) and write the report."""
    if not pairs:
        raise FlowError("no cell names a kit_peer: nothing to compare")
    out = Path(out)
    results = dict(pmap(lambda k: (k, simulate(pairs, k, out / "compare" / k)), corners, jobs))
    return write_atomic(path, render(pairs, {k: results[k] for k in corners}))


def run(cell_list, gds: dict, netlists: dict, out, path=REPORT, jobs: int = 1) -> Path:
    """The flow's step: pairs for every cell with a kit_peer, simulated, report written."""
    return write(pairs_for(cell_list, gds, netlists, out, jobs), out, path, jobs)


# ---------------------------------------------------------------- comparison
def _derived(figs: dict, where) -> list:
    """Ratio rows and ps/um2 that do not follow from the figures beside them."""
    bad = figures.ratio_diffs(figs, where)
    for (corner, row, col), value in figs.items():
        if col != DPA or value is None or "/" in row:
            continue
        a, b = figs.get((corner, row, "A tplh ps")), figs.get((corner, row, "A tphl ps"))
        area = figs.get((corner, row, "area um2"))
        want = (a + b) / 2 / area if all(isinstance(x, float) for x in (a, b, area)) and area \
            else None
        if want is None or not isinstance(value, float) or \
                not abs(value - want) <= DERIVED_TOL * abs(want):
            bad.append(f"{corner} {row} {col}: {fmt(value)} does not follow from its "
                       f"figures ({fmt(want)}) in {where}")
    return bad


def derived(key: tuple) -> bool:
    """A ratio row or a ps/um2 figure: held to its own report's figures (_derived)."""
    return "/" in key[1] or key[2] == DPA


def compare(reference, candidate) -> list:
    """Differences between two reports: figures.compare (a time within 1 % or 0.5 ps, any
    other figure within 1 %, counts, text and prose exactly; '—' must stay '—'), and the
    derived figures of each held to its own figures."""
    diffs = figures.compare(reference, candidate, derived=derived)
    return diffs + _derived(parse(reference), reference) + _derived(parse(candidate), candidate)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.compare",
                                 description="Cells against their kit peers, after extraction.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write", help="simulate from an existing build and write the report")
    w.add_argument("--cell", help="only these cells (comma-separated)")
    w.add_argument("--out", default=str(BUILD), help="build folder with cells/ and ext/")
    w.add_argument("--report", default=str(REPORT))
    w.add_argument("--jobs", type=int, default=None)
    d = sub.add_parser("diff", help="compare two reports figure by figure")
    d.add_argument("reference")
    d.add_argument("candidate")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "diff":
            require(args.reference, args.candidate)
            return report(compare(args.reference, args.candidate), "figures", "all figures agree")
        out = Path(args.out).resolve()
        chosen = peer_cells(cells.all_cells(args.cell))
        gds = {c.name: out / "cells" / f"{c.name}.gds" for c in chosen}
        netlists = {c.name: out / "ext" / f"{c.name}.spice" for c in chosen
                    if (out / "ext" / f"{c.name}.spice").is_file()}
        workers = args.jobs or default_jobs()
        print(run(chosen, gds, netlists, out, Path(args.report), workers))
    except FlowError as exc:
        fail(str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
