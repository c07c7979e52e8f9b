"""The Verilog models in a real simulator: Icarus Verilog against the Liberty.

    python3 -m trimlag.vsim [VERILOG] [LIB] [--run-dir build/vsim]

A testbench is written from the Liberty file (not from the Verilog under test):
each cell's function and its arcs' cell_rise / cell_fall at the table point the
specify delays are taken at (trimlag/verilog.py), rounded to 1 ps. It drives each
cell through every input state, toggling every input up and down in every state of
the others, and checks after each step that every output has the Liberty function's
value, moved as often as the function says (once or not at all), and, when one input
moved, moved exactly the arc's rise or fall delay after it (1 ps steps; `SPEC.md` section 7,
S10). Tie cells have no input: their constant is checked. Cells without signal pins are
instantiated only. `iverilog -gspecify` compiles the Verilog file with the testbench; vvp
runs it.

An input whose Liberty groups to an output carry a `when` (a programmable delay's one
group a select code) is expected to move the output after the delay of the one group
whose `when` holds in the state of the other inputs at that step; none or two holding is
a FlowError of the Liberty. A change of a select input with A steady moves no output, as
the function says. The group without `when` beside them (the Verilog's `ifnone` path) is
not simulated: it applies only with a select at x or z, which the bench never drives
(IEEE 1364 counts a condition at x as true, Icarus Verilog as false: the two disagree
there); trimlag/verilog.py checks its figures.
"""
import argparse
import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

from . import BUILD, LIB, jobs, kit, spice
from .characterise import Function
from .errors import FlowError, fail
from .files import report, require, write_atomic
from .verilog import DIGITS, VERILOG, Arc, cells_of

LIBERTY = LIB / f"{spice.corner('typ').library}.lib"
TOP = "tl_vsim"
# iverilog and vvp have no step count to bound a run by (the bench runs in about a second):
# a run past this many seconds is a failure
VSIM_TIMEOUT = 600
CHECK = "checks = checks + 1;"      # one in the bench for each check it runs


def _ps(ns: float) -> int:
    return round(round(ns, DIGITS) * 1000)


def _steps(inputs):
    """[(state, moved input or None)]: every input toggled up and down in every state
    of the others; the step into each (others, input low) state may move several."""
    steps = [({p: 0 for p in inputs}, None)]
    for p in inputs:
        others = [q for q in inputs if q != p]
        for values in itertools.product((0, 1), repeat=len(others)):
            base = dict(zip(others, values))
            if steps[-1][0] != base | {p: 0}:
                steps.append((base | {p: 0}, None))
            steps += [(base | {p: 1}, p), (base | {p: 0}, p)]
    return steps


def arc_in(arcs: list, state: dict, where: str) -> Arc:
    """The arc of one input to one output (arcs: its Liberty groups) that holds in a state:
    the one group whose `when` holds if any group has a `when`, else the only group."""
    conditioned = [a for a in arcs if a.when is not None]
    if not conditioned:
        if len(arcs) != 1:
            raise FlowError(f"{where}: {len(arcs)} timing groups without when")
        return arcs[0]
    holding = [a for a in conditioned if Function(a.when)(state)]
    if len(holding) != 1:
        whens = ", ".join(a.when for a in holding) or "none"
        raise FlowError(f"{where}: {len(holding)} timing groups' when hold ({whens}), want one")
    return holding[0]


def settle_ns(delays_ps) -> int:
    """The wait after each step (ns): twice the largest delay, rounded up, and 1 ns more."""
    return math.ceil(2 * max(delays_ps, default=0) / 1000) + 1


def testbench(lib_file) -> str:
    """Verilog text of the testbench for every cell of a Liberty file."""
    cells, (slew, load) = cells_of(lib_file)
    settle = settle_ns([_ps(d) for c in cells for a in c[3] for d in (a.rise, a.fall)])
    head = [f"// trim-lag Verilog check, written by trimlag/vsim.py from {Path(lib_file).name}:",
            f"// function and specify delays (cell_rise/cell_fall at {slew:g} ns, {load:g} pF, 1 ps).",
            "`timescale 1ns/1ps", f"module {TOP};", "  integer errors = 0;", "  integer checks = 0;",
            "  realtime t0 = 0.0;"]
    body = [f"    #{settle};"]
    for k, (name, inputs, outputs, arcs) in enumerate(sorted(cells)):
        u = f"u{k}"
        head.append(f"  // {name}")
        head += [f"  reg {u}_{p} = 1'b0;" for p in inputs]
        for o in outputs:
            head += [f"  wire {u}_{o};", f"  realtime {u}_{o}_t = 0.0;", f"  integer {u}_{o}_n = 0;",
                     f"  always @({u}_{o}) begin {u}_{o}_t = $realtime; {u}_{o}_n = {u}_{o}_n + 1; end"]
        conns = ", ".join(f".{p}({u}_{p})" for p in list(outputs) + inputs)
        head.append(f"  {name} {u} ({conns});")
        if not outputs:
            continue
        fns = {o: Function(f) for o, f in outputs.items()}
        groups = {}
        for a in arcs:
            groups.setdefault((a.related, a.pin), []).append(a)
        prev = None
        for state, moved in _steps(inputs):
            where = " ".join(f"{p}={v}" for p, v in state.items()) or "constant"
            if moved:
                where += f" ({moved} {'rose' if state[moved] else 'fell'})"
            body.append(f"    // {name} {where}")
            body += [f"    {u}_{o}_n = 0;" for o in outputs]
            body.append("    t0 = $realtime;")
            body += [f"    {u}_{p} = 1'b{v};" for p, v in state.items()]
            body.append(f"    #{settle};")
            for o, fn in fns.items():
                want = fn(state)
                body.append(_check(f"{u}_{o} !== 1'b{want}", f"{name} {where}: {o}=%b, want {want}",
                                   f"{u}_{o}"))
                if prev is None:
                    continue
                moves = int(want != fn(prev))
                body.append(_check(f"{u}_{o}_n != {moves}",
                                   f"{name} {where}: {o} moved %0d times, want {moves}", f"{u}_{o}_n"))
                if moved and moves:
                    if (moved, o) not in groups:
                        raise FlowError(f"{lib_file}: {name} {o} follows {moved} but has no arc")
                    a = arc_in(groups[(moved, o)], state, f"{lib_file}: {name} {where}")
                    ps = _ps(a.rise if want else a.fall)
                    cond = f" (when {a.when})" if a.when is not None else ""
                    got = f"$rtoi(({u}_{o}_t - t0) * 1000.0 + 0.5)"
                    body.append(_check(f"{got} != {ps}", f"{name} {where}: {o} "
                                       f"{'rose' if want else 'fell'} after %0d ps, want {ps} ps{cond}",
                                       got))
            prev = state
    body += ['    $display("vsim: %0d checks, %0d errors", checks, errors);', "    $finish;"]
    return "\n".join(head + ["  initial begin"] + body + ["  end", "endmodule", ""])


def _check(bad: str, message: str, value: str) -> str:
    return (f"    {CHECK} if ({bad}) begin errors = errors + 1; "
            f'$display("FAIL {message}", {value}); end')


def results(output: str, checks: int, where) -> list:
    """[problem line, ...] of the bench's output: FAIL lines, then `vsim: N checks, E
    errors` once with N the bench's `checks` and E the FAIL lines, then vvp's `$finish
    called` line and nothing more. Output of any other form (cut short, a line garbled) is
    one FlowError line naming `where`."""
    lines = output.splitlines()
    done = [k for k, line in enumerate(lines) if re.fullmatch(r"vsim: \d+ checks, \d+ errors", line)]
    if len(done) != 1:
        raise FlowError(f"vvp did not finish the testbench: {len(done)} summary lines ({where})")
    k = done[0]
    tail = lines[k + 1:]
    if len(tail) != 1 or not re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\w+\)", tail[0]):
        raise FlowError(f"vvp output after the summary is not its $finish line ({where})")
    bad = [line for line in lines[:k] if not line.startswith("FAIL ")]
    if bad:
        raise FlowError(f"vvp output line not understood: {bad[0].strip()!r} ({where})")
    ran, errors = (int(x) for x in re.findall(r"\d+", lines[k]))
    if ran != checks or errors != k:
        raise FlowError(f"vvp output does not add up: {ran} checks of {checks}, {errors} errors, "
                        f"{k} FAIL lines ({where})")
    return [line[5:] for line in lines[:k]]


def run(verilog_file, lib_file, run_dir, timeout=VSIM_TIMEOUT) -> list:
    """Compile the Verilog file with the testbench and simulate; [problem line, ...]."""
    require(verilog_file, lib_file)
    run_dir = Path(run_dir).resolve()      # vvp runs in it: the paths it is given absolute
    tb = write_atomic(run_dir / f"{TOP}.v", testbench(lib_file))
    vvp = run_dir / f"{TOP}.vvp"
    vvp.unlink(missing_ok=True)
    try:
        comp = jobs.run([kit.tool("iverilog"), "-gspecify", "-s", TOP, "-o", str(vvp),
                         str(Path(verilog_file).resolve()), str(tb)], capture_output=True,
                        text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"iverilog timed out after {timeout} s on {verilog_file}") from None
    if comp.returncode != 0:
        first = (comp.stderr.strip() or comp.stdout.strip() or "no message").splitlines()[0]
        raise FlowError(f"iverilog failed on {verilog_file}: {first}")
    try:
        sim = jobs.run([kit.tool("vvp"), "-n", str(vvp)], capture_output=True, text=True,
                       cwd=run_dir, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"vvp timed out after {timeout} s on {vvp}") from None
    (run_dir / "vsim.out").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise FlowError(f"vvp exit {sim.returncode} ({run_dir / 'vsim.out'})")
    return results(sim.stdout + sim.stderr, tb.read_text().count(CHECK), run_dir / "vsim.out")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.vsim", description=__doc__.splitlines()[0])
    ap.add_argument("verilog", nargs="?", default=str(VERILOG))
    ap.add_argument("lib", nargs="?", default=str(LIBERTY))
    ap.add_argument("--run-dir", default=str(BUILD / "vsim"))
    args = ap.parse_args(argv)
    try:
        problems = run(args.verilog, args.lib, args.run_dir)
    except FlowError as exc:
        fail(str(exc))
    return report(problems, "simulated checks", "every cell simulates to its Liberty function and delays")


if __name__ == "__main__":
    sys.exit(main())
