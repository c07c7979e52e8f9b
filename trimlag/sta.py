"""OpenSTA checks: read Liberty file(s), a Verilog netlist and SDC; report paths.

worst_path reports the worst (max-delay) path. path_reports reports, at one output port,
the max and min paths rising and falling, with `set_case_analysis` on given input ports
first (a programmable delay's select: OpenSTA then times only the timing groups whose
`when` holds, and leaves the group without `when` out while one with `when` holds).
run_tcl is what both run: the reads, the link and the SDC, then a Tcl body whose printed
report is returned. Fail-closed: a missing tool or input, an error line, a warning of a
name not found, a non-zero exit, a run past STA_TIMEOUT, a report not printed whole or
without its path is one FlowError line, never a report.

paths / worst_of / path_figures read OpenSTA's path reports (every path of a report, the
one with the least slack, its figures checked against each other); end_slacks reads a
`report_checks -format end` table, every line of it.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import BUILD, jobs, kit
from .errors import FlowError, fail
from .files import write_atomic

BEGIN, END = "TRIMLAG-REPORT-BEGIN", "TRIMLAG-REPORT-END"
NAME = re.compile(r"[A-Za-z_]\w*")
EDGES = ("rise", "fall")
DELAYS = ("max", "min")
# OpenSTA has no step count to bound a run by: a run past this many seconds is a failure
# (the longest here, every scene of a block, takes under a second)
STA_TIMEOUT = 600
# as many paths as report_checks gives a group: the worst is picked from all of them
PATH_COUNT = 100
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _tcl_path(path) -> str:
    text = str(Path(path).resolve())
    if re.search(r'[\s{}\[\]$"\\]', text):
        raise FlowError(f"path not usable in an OpenSTA script: {text}")
    return text


def _name(name: str, what: str) -> str:
    if not NAME.fullmatch(str(name)):
        raise FlowError(f"bad {what} name {name!r}")
    return str(name)


def run_tcl(libs, verilog, top: str, sdc, body: list, run_dir=None, name="run",
            timeout=None) -> str:
    """Run OpenSTA: read the Liberty files and the netlist, link `top`, read the SDC, then
    the Tcl lines of `body`; return OpenSTA's whole output (run_dir/<name>.tcl and .log
    kept). One FlowError line if an input or the tool is missing, OpenSTA exits non-zero,
    runs past `timeout` seconds (default STA_TIMEOUT), prints an error line or warns of a
    name not found or unlinked."""
    timeout = STA_TIMEOUT if timeout is None else timeout
    sta = kit.tool("sta")
    if not libs:
        raise FlowError("STA needs at least one Liberty file")
    for path in [*libs, verilog, sdc]:
        if not Path(path).is_file():
            raise FlowError(f"STA input not found: {path}")
    _name(top, "top module")
    run_dir = Path(run_dir or BUILD / "sta" / top)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = [f"read_liberty {_tcl_path(lib)}" for lib in libs]
    script += [f"read_verilog {_tcl_path(verilog)}", f"link_design {top}",
               f"read_sdc {_tcl_path(sdc)}", *body]
    tcl, log = run_dir / f"{name}.tcl", run_dir / f"{name}.log"
    write_atomic(tcl, "\n".join(script) + "\n")
    try:
        proc = jobs.run([sta, "-no_init", "-no_splash", "-exit", str(tcl.resolve())], cwd=run_dir,
                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                        timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA timed out after {timeout} s on {tcl}") from None
    write_atomic(log, proc.stdout)
    errors = [l.strip() for l in proc.stdout.splitlines()
              if re.match(r"\s*(Error|\[ERROR)", l)]
    warnings = [l.strip() for l in proc.stdout.splitlines()
                if re.search(r"Warning(?: \d+)?:.*(not found|no liberty|unknown|unlinked)", l, re.I)]
    if proc.returncode != 0 or errors or warnings:
        first = (errors or warnings or [f"exit code {proc.returncode}"])[0]
        raise FlowError(f"OpenSTA failed: {first} (log {log})")
    return proc.stdout


def _marked(tag: str, lines: list) -> list:
    """Tcl lines printing `lines`' report between the markers of `tag`."""
    return [f'puts "{BEGIN} {tag}"', *lines, f'puts "{END} {tag}"']


def _section(output: str, tag: str, where) -> str:
    """The report printed between the markers of `tag`; FlowError if it is not there."""
    m = re.search(rf"^{BEGIN} {re.escape(tag)}\n(.*?)^{END} {re.escape(tag)}$", output, re.S | re.M)
    if not m:
        raise FlowError(f"OpenSTA printed no {tag} report (log {where})")
    return m.group(1)


def worst_path(libs, verilog, top: str, sdc, run_dir=None, timeout=None) -> str:
    """Run OpenSTA and return its report of the worst (max-delay) path: every path OpenSTA
    reports (PATH_COUNT a group, one an endpoint) read, the one with the least slack."""
    run_dir = Path(run_dir or BUILD / "sta" / top)
    body = _marked("worst", [f"report_checks -path_delay max -group_path_count {PATH_COUNT} "
                             "-endpoint_path_count 1 -fields {slew cap input_pins} -digits 4"])
    output = run_tcl(libs, verilog, top, sdc, body, run_dir, "worst_path", timeout)
    where = run_dir / "worst_path.log"
    report = _section(output, "worst", where)
    if "data arrival time" not in report:
        raise FlowError(f"OpenSTA reported no constrained path (log {where})")
    return worst_of(paths(report, where), where)["text"]


def path_reports(libs, verilog, top: str, sdc, to: str, case=None, run_dir=None,
                 timeout=None) -> dict:
    """{(delay, edge): report} of the max and min paths rising and falling at output port
    `to` (report_checks -path_delay max|min -rise_to|-fall_to, fields slew and cap, 6
    digits), after `set_case_analysis` level on each input port of `case` ({port: 0|1}).
    Every path OpenSTA reports is read (paths) and must end at `to` with the type asked;
    each report is the one path of least slack (arrival, pin_figures read it)."""
    run_dir = Path(run_dir or BUILD / "sta" / top)
    body = []
    for port, level in (case or {}).items():
        if level not in (0, 1):
            raise FlowError(f"case analysis level of {port} must be 0 or 1, not {level!r}")
        body.append(f"set_case_analysis {level} [get_ports {_name(port, 'port')}]")
    _name(to, "port")
    for delay in DELAYS:
        for edge in EDGES:
            body += _marked(f"{delay}-{edge}", [
                f"report_checks -path_delay {delay} -{edge}_to [get_ports {to}] "
                f"-group_path_count {PATH_COUNT} -endpoint_path_count {PATH_COUNT} "
                "-fields {slew cap} -digits 6"])
    output = run_tcl(libs, verilog, top, sdc, body, run_dir, "paths", timeout)
    where = run_dir / "paths.log"
    reports = {}
    for delay in DELAYS:
        for edge in EDGES:
            text = _section(output, f"{delay}-{edge}", where)
            if "data arrival time" not in text:
                raise FlowError(f"OpenSTA reported no {delay} path {edge} at {to} (log {where})")
            found = paths(text, where)
            if any(p["endpoint"] != to or p["type"] != delay for p in found):
                raise FlowError(f"OpenSTA reported a path that is not a {delay} path {edge} at "
                                f"{to} (log {where})")
            reports[(delay, edge)] = worst_of(found, where)["text"]
    return reports


# ---------------------------------------------------------------- reading reports
def _ulp(text: str) -> float:
    """One unit of the last digit of a printed figure (`0.3500`: 1e-4, `-1.5e-02`: 1e-3)."""
    mant, _, exp = text.lower().partition("e")
    decimals = len(mant.split(".")[1]) if "." in mant else 0
    return 10.0 ** (int(exp or 0) - decimals)


def _agree(a: float, b: float, printed: list) -> bool:
    """a and b equal within the rounding of the printed figures they come from (2 units
    of the last digit of the least precise one)."""
    return abs(a - b) <= 2 * max(_ulp(p) for p in printed)


def _status_agrees(slack: float, status: str) -> bool:
    return slack <= 0 if status == "VIOLATED" else slack >= 0


def path_figures(text: str, where) -> dict:
    """One path of a report_checks report: {"text", "startpoint", "endpoint", "type",
    "arrival", "required", "slack", "status"}. Every figure must be there once and read as
    a number: the arrival as the endpoint's time and once more negated in the sum, the
    required time twice alike, the slack the required time less the arrival (max) or the
    arrival less the required time (min) within the rounding, MET or VIOLATED as its sign
    says. Anything else is one FlowError line naming `where`."""
    def one(pattern, what):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise FlowError(f"{where}: {len(found)} {what} lines in a path, want one")
        return found[0]
    start = one(r"^Startpoint: (\S+)", "Startpoint")
    end = one(r"^Endpoint: (\S+)", "Endpoint")
    kind = one(r"^Path Type: (\S+)", "Path Type")
    if kind not in DELAYS:
        raise FlowError(f"{where}: path type {kind!r}, want max or min")
    lines = text.splitlines()
    arr = [(k, l) for k, l in enumerate(lines) if "data arrival time" in l]
    req = [l for l in lines if "data required time" in l]
    if len(arr) != 2 or len(req) != 2:
        raise FlowError(f"{where}: path {start} -> {end}: {len(arr)} data arrival and {len(req)} "
                        "data required time lines, want two each")
    nums = []
    for line, what in ((arr[0][1], "data arrival time"), (arr[1][1], "data arrival time"),
                       (req[0], "data required time"), (req[1], "data required time")):
        m = re.fullmatch(rf"\s*({NUM})\s+{what}", line)
        if not m:
            raise FlowError(f"{where}: path {start} -> {end}: line not understood: {line.strip()!r}")
        nums.append(m.group(1))
    slack = re.findall(rf"^\s*(\S+)\s+slack \((\w+)\)\s*$", text, re.M)
    if len(slack) != 1 or not re.fullmatch(NUM, slack[0][0]) or slack[0][1] not in ("MET", "VIOLATED"):
        raise FlowError(f"{where}: path {start} -> {end}: no one slack line with a number and "
                        "MET or VIOLATED")
    at_end = re.fullmatch(rf"\s*(?:{NUM}\s+)*({NUM})\s+[\^v]\s+\S.*", lines[arr[0][0] - 1])
    arrival, summed, required, required2 = (float(x) for x in nums)
    value, status = float(slack[0][0]), slack[0][1]
    want = required - arrival if kind == "max" else arrival - required
    if not at_end or float(at_end.group(1)) != arrival:
        raise FlowError(f"{where}: path {start} -> {end}: the data arrival time is not the "
                        "endpoint's time")
    if summed != -arrival or required2 != required:
        raise FlowError(f"{where}: path {start} -> {end}: the summed arrival or required time is "
                        "not the path's")
    if not _agree(value, want, [*nums, slack[0][0]]) or not _status_agrees(value, status):
        raise FlowError(f"{where}: path {start} -> {end}: slack {slack[0][0]} ({status}) does not "
                        f"follow from arrival {nums[0]} and required {nums[2]}")
    return {"text": text.strip() + "\n", "startpoint": start, "endpoint": end, "type": kind,
            "arrival": arrival, "required": required, "slack": value, "status": status}


def paths(report: str, where) -> list:
    """Every path of a report_checks report (each from its Startpoint line), path_figures
    each; a line before the first path, or no path, is a FlowError."""
    parts = re.split(r"^(?=Startpoint: )", report, flags=re.M)
    if parts[0].strip():
        raise FlowError(f"{where}: text before the first path: "
                        f"{parts[0].strip().splitlines()[0]!r}")
    found = [path_figures(p, where) for p in parts[1:]]
    if not found:
        raise FlowError(f"{where}: no path in the report")
    return found


def worst_of(found: list, where) -> dict:
    """The path with the least slack (the first of equals)."""
    if not found:
        raise FlowError(f"{where}: no path to take the worst of")
    return min(found, key=lambda p: p["slack"])


def arrival(report: str) -> float:
    """The data arrival time (ns) of a one-path report (path_figures checks it)."""
    found = paths(report, "STA report")
    if len(found) != 1:
        raise FlowError(f"STA report: {len(found)} paths, want one")
    return found[0]["arrival"]


def pin_figures(report: str, pin: str) -> dict:
    """{cap, slew, delay, time} of a pin's line in a path report with fields slew and cap
    (pin as the report names it: `a (in)`, `u1/X (tl_pdly2_1)`); FlowError if the pin is
    not on the path or its line has not those four figures."""
    found = re.findall(rf"^[ \t]*((?:\S+[ \t]+)*?)[\^v][ \t]+{re.escape(pin)}$", report, re.M)
    if len(found) != 1:
        raise FlowError(f"{pin} is {len(found)} times on the STA path, want once")
    figures = found[0].split()
    if len(figures) != 4 or not all(re.fullmatch(NUM, f) for f in figures):
        raise FlowError(f"{pin}: STA line figures {' '.join(figures) or 'none'}, want cap, slew, "
                        "delay and time as numbers")
    return dict(zip(("cap", "slew", "delay", "time"), (float(f) for f in figures)))


END_HEAD = {"hold": "min_delay/hold", "setup": "max_delay/setup"}


def end_slacks(text: str, kind: str, where) -> dict:
    """{endpoint: slack} of a `report_checks -format end` report of `kind` ("hold" or
    "setup"), every line read: each group its header, a blank line, the two column heads,
    a rule, one row an endpoint (required and actual delay, slack, MET or VIOLATED; the
    slack the actual less the required delay for hold, the required less the actual for
    setup, within the rounding), a blank line. A line of another form, an endpoint twice,
    a group without rows or no group is one FlowError line naming `where`."""
    if kind not in END_HEAD:
        raise FlowError(f"slack kind {kind!r}, want hold or setup")
    head = re.compile(rf"{re.escape(END_HEAD[kind])} group \S+")
    row = re.compile(rf"(\S+) \(\w+\)\s+({NUM})\s+({NUM})\s+({NUM}) \((MET|VIOLATED)\)")
    fixed = ["", r"\s+Required\s+Actual", r"Endpoint\s+Delay\s+Delay\s+Slack", r"-{20,}"]
    out, state, groups = {}, "head", 0          # state: head, fixed index, "rows"
    for n, line in enumerate(text.rstrip("\n").split("\n"), 1):
        line = line.rstrip()
        bad = FlowError(f"{where}: {kind} slack line {n} not understood: {line.strip()!r}")
        if state == "head":
            if not line:
                continue
            if not head.fullmatch(line):
                raise bad
            state, groups = 0, groups + 1
        elif state != "rows":
            if not re.fullmatch(fixed[state], line):
                raise bad
            state = state + 1 if state + 1 < len(fixed) else "rows"
            rows = 0
        elif not line:
            if not rows:
                raise FlowError(f"{where}: {kind} slack group {groups} has no endpoint")
            state = "head"
        else:
            m = row.fullmatch(line)
            if not m:
                raise bad
            end, req, act, slack, status = m.groups()
            value = float(slack)
            want = float(act) - float(req) if kind == "hold" else float(req) - float(act)
            if not _agree(value, want, [req, act, slack]) or not _status_agrees(value, status):
                raise FlowError(f"{where}: {kind} slack of {end} {slack} ({status}) does not follow "
                                f"from required {req} and actual {act}")
            if end in out:
                raise FlowError(f"{where}: endpoint {end} twice in the {kind} slacks")
            out[end] = value
            rows += 1
    if state not in ("head", "rows") or (state == "rows" and not rows):
        raise FlowError(f"{where}: {kind} slack report ends inside a group")
    if not groups:
        raise FlowError(f"{where}: no {kind} slack group in the report")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m trimlag.sta",
                                 description="OpenSTA: report the worst path of a netlist.")
    ap.add_argument("--lib", action="append", required=True, help="Liberty file (repeat)")
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--sdc", required=True)
    ap.add_argument("--dir", help="run folder (default build/sta/<top>)")
    args = ap.parse_args(argv)
    try:
        print(worst_path(args.lib, args.verilog, args.top, args.sdc, args.dir), end="")
    except FlowError as exc:
        fail(str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
