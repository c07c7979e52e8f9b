"""OpenSTA checks: read Liberty file(s), a Verilog netlist and SDC; report paths.

worst_path reports the worst (max-delay) path. path_reports reports, at one output port,
the max and min paths rising and falling, with `set_case_analysis` on given input ports
first (a programmable delay's select: OpenSTA then times only the timing groups whose
`when` holds, and leaves the group without `when` out while one with `when` holds).
run_tcl is what both run: the reads, the link and the SDC, then a Tcl body whose printed
report is returned. Fail-closed: a missing tool or input, an error line, a warning of a
name not found, a non-zero exit, a report not printed whole or without its path is one
FlowError line, never a report.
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
    prints an error line or warns of a name not found or unlinked."""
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
    """Run OpenSTA and return its report of the worst (max-delay) path."""
    run_dir = Path(run_dir or BUILD / "sta" / top)
    body = _marked("worst", ["report_checks -path_delay max -group_path_count 1 "
                             "-fields {slew cap input_pins} -digits 4"])
    output = run_tcl(libs, verilog, top, sdc, body, run_dir, "worst_path", timeout)
    report = _section(output, "worst", run_dir / "worst_path.log")
    if "data arrival time" not in report:
        raise FlowError(f"OpenSTA reported no constrained path (log {run_dir / 'worst_path.log'})")
    return report.strip() + "\n"


def path_reports(libs, verilog, top: str, sdc, to: str, case=None, run_dir=None,
                 timeout=None) -> dict:
    """{(delay, edge): report} of the max and min paths rising and falling at output port
    `to` (report_checks -path_delay max|min -rise_to|-fall_to, fields slew and cap, 6
    digits), after `set_case_analysis` level on each input port of `case` ({port: 0|1}).
    Each report must end at `to` and have one data arrival time (arrival, pin_figures)."""
    run_dir = Path(run_dir or BUILD / "sta" / top)
    body = []
    for port, level in (case or {}).items():
        if level not in (0, 1):
            raise FlowError(f"case analysis level of {port} must be 0 or 1, not {level!r}")
        body.append(f"set_case_analysis {level} [get_ports {_name(port, 'port')}]")
    _name(to, "port")
    for delay in DELAYS:
        for edge in EDGES:
            body += _marked(f"{delay}-{edge}", [f"report_checks -path_delay {delay} -{edge}_to "
                                                f"[get_ports {to}] -fields {{slew cap}} -digits 6"])
    output = run_tcl(libs, verilog, top, sdc, body, run_dir, "paths", timeout)
    reports = {}
    for delay in DELAYS:
        for edge in EDGES:
            text = _section(output, f"{delay}-{edge}", run_dir / "paths.log")
            if (len(re.findall(r"data arrival time", text)) != 2      # the path and the sum
                    or not re.search(rf"^Endpoint: {to}\b", text, re.M)
                    or not re.search(rf"^Path Type: {delay}\b", text, re.M)):
                raise FlowError(f"OpenSTA reported no {delay} path {edge} at {to} "
                                f"(log {run_dir / 'paths.log'})")
            reports[(delay, edge)] = text
    return reports


def arrival(report: str) -> float:
    """The data arrival time (ns) of a worst-path report."""
    m = re.search(r"^\s*([-\d.]+)\s+data arrival time", report, re.M)
    if not m:
        raise FlowError("no data arrival time in the STA report")
    return float(m.group(1))


def pin_figures(report: str, pin: str) -> dict:
    """{cap, slew, delay, time} of a pin's line in a path report with fields slew and cap
    (pin as the report names it: `a (in)`, `u1/X (tl_pdly2_1)`); FlowError if the pin is
    not on the path or its line has not those four figures."""
    found = re.findall(rf"^\s*((?:[-\d.]+\s+)*)[\^v]\s+{re.escape(pin)}$", report, re.M)
    if len(found) != 1:
        raise FlowError(f"{pin} is {len(found)} times on the STA path, want once")
    figures = found[0].split()
    if len(figures) != 4:
        raise FlowError(f"{pin}: {len(figures)} figures on its STA line, want cap, slew, "
                        "delay and time")
    return dict(zip(("cap", "slew", "delay", "time"), (float(f) for f in figures)))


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
