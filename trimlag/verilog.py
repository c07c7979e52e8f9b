"""Write lib/tl_cells.v from a Liberty file: behavioural modules with specify delays.

Each arc's specify delay (rise, fall) is the Liberty cell_rise / cell_fall figure at
one table point: the load index nearest LOAD_PF and the transition index nearest
SLEW_NS (both exact points of the tables, no interpolation), rounded to 1 ps
(`SPEC.md` section 7, S9).
Cells without signal pins (fill, tap) become modules without ports, as in the kit's
sg13g2_stdcell.v (supplies are not ports of the behavioural models).

A timing group with a `when` (a programmable delay's one group a select code) becomes a
state-dependent path, its condition the `when` in Verilog operators:
`if (!S1 && !S0) (A => X) = (rise, fall);`. The group without `when` of such a path (the
slowest code, for tools that ignore `when`) becomes `ifnone (A => X) = (rise, fall);`: the
delay while no code's condition holds (a select at x or z). A plain `(A => X)` would be on
in every state beside the conditioned paths, and Icarus Verilog takes the smallest delay
of the paths that are on, so the codes would keep their own delays only because that
group is the slowest. Icarus Verilog 13 (`iverilog -gspecify`) reads `ifnone` and applies
it only while no condition holds (tests/test_pdly_models.py). Every other arc stays a
plain `(A => Y)` path. Conditions are compared as written (spacing aside), not as logic:
the Verilog is generated, so another spelling of the same condition is a difference.
"""
import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

from . import LIB
from .characterise import Function
from .errors import FlowError, fail
from .files import report, require, write_atomic
from .liberty import parse

LOAD_PF = 0.005      # 5 fF
SLEW_NS = 0.04       # 40 ps
DIGITS = 3           # ns, so 1 ps: matches `timescale 1ns/1ps
VERILOG = LIB / "tl_cells.v"


def _text(value) -> str:
    return str(value).strip().strip('"')


def _floats(text) -> list:
    return [float(x) for x in re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?",
                                         str(text))]


def _nearest(values, target) -> int:
    return min(range(len(values)), key=lambda i: (abs(values[i] - target), i))


def table_point(library) -> tuple:
    """(i, j, transition, load) of the point the specify delays are taken at."""
    for tmpl in library.get_groups("lu_table_template"):
        idx1 = _floats(_flat(tmpl.get("index_1")))
        idx2 = _floats(_flat(tmpl.get("index_2")))
        if idx1 and idx2:
            i, j = _nearest(idx1, SLEW_NS), _nearest(idx2, LOAD_PF)
            return i, j, idx1[i], idx2[j]
    raise FlowError("Liberty file has no lu_table_template with index_1 and index_2")


def _flat(value) -> str:
    if isinstance(value, (list, tuple)):
        return ", ".join(_flat(v) for v in value)
    return str(value)


def _table(group, i, j, what) -> float:
    rows = group.get("values")
    if rows is None:
        raise FlowError(f"{what}: table has no values")
    if not isinstance(rows, (list, tuple)):
        rows = [rows]
    table = []
    for k, row in enumerate(rows):          # every row read, not only the one used
        words = [w.strip().strip('"').strip() for w in _flat(row).split(",")]
        if not all(re.fullmatch(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", w) for w in words):
            raise FlowError(f"{what}: table row {k} is not numbers: {_flat(row)!r}")
        table.append(words)
    if len({len(r) for r in table}) > 1:
        raise FlowError(f"{what}: table rows of unequal length")
    if i >= len(table) or j >= len(table[i]):
        raise FlowError(f"{what}: malformed table (no point [{i}][{j}])")
    return float(table[i][j])


# One Liberty timing group at the specify table point: when is its `when` text, None
# for a group without one.
Arc = namedtuple("Arc", "related pin rise fall when", defaults=(None,))


def condition(when: str) -> str:
    """The Verilog condition of a Liberty `when`: `!S1&!S0` -> `!S1 && !S0` (logical
    operators, a binary operand of another operator in parentheses)."""
    return Function(when).verilog(logical=True)


def _verilog_condition(text: str, where: str) -> str:
    """A condition read from a specify block, in the form condition() writes."""
    expr = re.sub(r"1'b([01])", r"\1", text).replace("&&", "&").replace("||", "|")
    try:
        return condition(expr.replace("~", "!"))
    except FlowError:
        raise FlowError(f"{where}: condition ({text.strip()}) not understood") from None


def _arcs_of(pin, pname, name, inputs, i, j, lib_file) -> list:
    """The Arcs of one output pin; a `when` must name inputs of the cell only, and no two
    groups of one input may have the same `when`."""
    arcs = []
    for timing in pin.get_groups("timing"):
        related = _text(timing.get("related_pin", ""))
        what = f"{lib_file}: {name} {related}->{pname}"
        rise = _table(timing.get_group("cell_rise"), i, j, what + " cell_rise")
        fall = _table(timing.get_group("cell_fall"), i, j, what + " cell_fall")
        when = timing.get("when")
        when = _text(when) if when is not None else None
        if when is not None:
            try:
                unknown = [p for p in Function(when).inputs if p not in inputs]
            except FlowError:
                raise FlowError(f"{what}: when \"{when}\" does not parse") from None
            if unknown:
                raise FlowError(f"{what}: when \"{when}\" names {', '.join(unknown)}, "
                                "not an input of the cell")
        if any((a.related, a.when) == (related, when) for a in arcs):
            raise FlowError(f"{what}: two timing groups with when {when or '(none)'}")
        arcs.append(Arc(related, pname, rise, fall, when))
    return arcs


def cells_of(lib_file) -> tuple:
    """[(cell, inputs, outputs{pin: function}, [Arc])], (transition, load) of the point."""
    library = parse(lib_file)
    i, j, slew, load = table_point(library)
    cells = []
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])
        pins = cell.get_groups("pin")
        inputs = [_text(p.args[0]) for p in pins if _text(p.get("direction", "")) == "input"]
        outputs, arcs = {}, []
        for pin in pins:
            pname = _text(pin.args[0])
            if _text(pin.get("direction", "")) != "output":
                continue
            function = pin.get("function")
            if function is None:
                raise FlowError(f"{lib_file}: cell {name} pin {pname} has no function")
            outputs[pname] = _text(function)
            arcs += _arcs_of(pin, pname, name, inputs, i, j, lib_file)
        cells.append((name, inputs, outputs, arcs))
    return cells, (slew, load)


def path_key(name: str, arc: Arc, arcs: list) -> tuple:
    """The key of an arc's specify path: (cell, in, out) for a plain path, (cell, in, out,
    condition) for a state-dependent one, condition "ifnone" for the group without `when`
    of a path that has groups with one (arcs: every Arc of the cell)."""
    if arc.when is not None:
        return (name, arc.related, arc.pin, condition(arc.when))
    if any(a.when is not None and (a.related, a.pin) == (arc.related, arc.pin) for a in arcs):
        return (name, arc.related, arc.pin, "ifnone")
    return (name, arc.related, arc.pin)


def path_text(key: tuple) -> str:
    """`if (c) (A => X)`, `ifnone (A => X)` or `(A => X)` of a path key."""
    path = f"({key[1]} => {key[2]})"
    if len(key) == 3:
        return path
    return f"ifnone {path}" if key[3] == "ifnone" else f"if ({key[3]}) {path}"


def render(lib_file) -> str:
    cells, (slew, load) = cells_of(lib_file)
    lines = [f"// trim-lag cells: behavioural models written by trimlag/verilog.py from",
             f"// {Path(lib_file).name}. Specify delays = Liberty cell_rise/cell_fall at input",
             f"// transition {slew:g} ns and load {load:g} pF (table points nearest "
             f"{SLEW_NS:g} ns, {LOAD_PF:g} pF),",
             f"// in ns rounded to {DIGITS} decimals. Do not edit.",
             "`timescale 1ns/1ps", ""]
    for name, inputs, outputs, arcs in sorted(cells):
        ports = list(outputs) + inputs
        lines += ["`celldefine", f"module {name} ({', '.join(ports)});"]
        for pin in outputs:
            lines.append(f"  output {pin};")
        for pin in inputs:
            lines.append(f"  input {pin};")
        for pin, function in outputs.items():
            lines.append(f"  assign {pin} = {Function(function).verilog()};")
        lines.append("  specify")
        for arc in arcs:
            lines.append(f"    {path_text(path_key(name, arc, arcs))} = "
                         f"({arc.rise:.{DIGITS}f}, {arc.fall:.{DIGITS}f});")
        lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(lib_file, out=None) -> Path:
    if not Path(lib_file).is_file():
        raise FlowError(f"Liberty file not found: {lib_file}")
    return write_atomic(Path(out or VERILOG), render(lib_file))


SPECIFY = re.compile(r"(?:(?P<ifnone>ifnone)\s+|if\s*\((?P<cond>.*)\)\s*)?"
                     r"\(\s*(?P<src>\w+)\s*[=*]>\s*(?P<dst>\w+)\s*\)\s*=\s*"
                     r"\(\s*(?P<rise>[-\d.eE+]+)\s*,\s*(?P<fall>[-\d.eE+]+)\s*\)", re.S)


def _path(statement: str, cell: str, where: str):
    """(key, (rise, fall)) of one specify statement, None for one that is no path; a path
    statement (it has => or *>) of another form is a FlowError."""
    m = SPECIFY.fullmatch(statement.strip())
    if not m:
        if re.search(r"[=*]>", statement):
            raise FlowError(f"{where}: specify path not understood: {' '.join(statement.split())}")
        return None
    key = (cell, m["src"], m["dst"])
    if m["ifnone"]:
        key += ("ifnone",)
    elif m["cond"] is not None:
        key += (_verilog_condition(m["cond"], where),)
    return key, (float(m["rise"]), float(m["fall"]))


def specify_delays(verilog_file) -> dict:
    """{path key: (rise, fall)} from the specify blocks of a Verilog file: (cell, in, out)
    for a plain path, (cell, in, out, condition) for `if (condition)`, (cell, in, out,
    "ifnone") for `ifnone` (path_key). A path given twice, a path statement not understood,
    a module without endmodule or a specify block without endspecify (a file cut short),
    or no module, is a FlowError."""
    try:
        text = Path(verilog_file).read_text()
    except OSError as exc:
        raise FlowError(f"Verilog file unreadable: {verilog_file}: {exc.strerror}") from None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    modules = list(re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S))
    opened = len(re.findall(r"\bmodule\b", text))
    if not modules or len(modules) != opened:
        raise FlowError(f"{verilog_file}: {len(modules)} whole module(s) of {opened} opened "
                        "(file cut short?)")
    delays = {}
    for m in modules:
        blocks = len(re.findall(r"\bspecify\b", m.group(2)))
        if blocks != len(re.findall(r"\bendspecify\b", m.group(2))):
            raise FlowError(f"{verilog_file}: module {m.group(1)}: a specify block without "
                            "endspecify")
        for spec in re.finditer(r"\bspecify\b(.*?)\bendspecify\b", m.group(2), re.S):
            for statement in spec.group(1).split(";"):
                found = _path(statement, m.group(1), f"{verilog_file}: module {m.group(1)}")
                if found is None:
                    continue
                key, delay = found
                if key in delays:
                    raise FlowError(f"{verilog_file}: {key[0]} {path_text(key)} given twice")
                delays[key] = delay
    return delays


def check(verilog_file, lib_file) -> list:
    """Differences between the specify delays and the Liberty figures (at 1 ps), path by
    path keyed by condition too (path_key): a path missing on either side, or with another
    condition, or with another delay, is a difference."""
    cells, _ = cells_of(lib_file)
    have = specify_delays(verilog_file)
    diffs, want = [], {}
    for name, _, _, arcs in cells:
        for arc in arcs:
            want[path_key(name, arc, arcs)] = (round(arc.rise, DIGITS), round(arc.fall, DIGITS))
    for key in sorted(set(want) | set(have)):
        label = f"{key[0]} {path_text(key)}"
        if key not in have:
            diffs.append(f"{label}: no specify delay in {verilog_file}")
        elif key not in want:
            diffs.append(f"{label}: no Liberty arc in {lib_file}")
        elif have[key] != want[key]:
            diffs.append(f"{label}: specify {have[key]} != Liberty {want[key]}")
    return diffs


def functions(verilog_file) -> dict:
    """{cell: {output: Function}} from the assign statements of a Verilog model file."""
    from .characterise import Function
    out, cell = {}, None
    for line in Path(verilog_file).read_text().splitlines():
        m = re.match(r"\s*module\s+(\w+)", line)
        if m:
            cell = m.group(1)
        m = re.match(r"\s*assign\s+(\w+)\s*=\s*(.+);", line)
        if m and cell:
            expr = re.sub(r"1'b([01])", r"\1", m.group(2)).replace("~", "!")
            out.setdefault(cell, {})[m.group(1)] = Function(expr)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.verilog",
                                 description="Verilog models with specify delays from Liberty.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write", help="write lib/tl_cells.v from a (typical) Liberty file")
    w.add_argument("lib")
    w.add_argument("--out", help=f"output (default {VERILOG.relative_to(LIB.parent)})")
    c = sub.add_parser("check", help="compare specify delays with the Liberty file")
    c.add_argument("verilog")
    c.add_argument("lib")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "write":
            print(write(args.lib, args.out))
        else:
            require(args.verilog, args.lib)
            return report(check(args.verilog, args.lib), "specify delays",
                          "specify delays equal the Liberty figures")
    except FlowError as exc:
        fail(str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
