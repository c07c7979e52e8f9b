"""OpenSTA check: read Liberty file(s), a Verilog netlist and SDC; report the worst path."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import BUILD, jobs, kit
from .errors import FlowError, fail
from .files import write_atomic


def _tcl_path(path) -> str:
    text = str(Path(path).resolve())
    if re.search(r'[\s{}\[\]$"\\]', text):
        raise FlowError(f"path not usable in an OpenSTA script: {text}")
    return text


def worst_path(libs, verilog, top: str, sdc, run_dir=None, timeout=None) -> str:
    """Run OpenSTA and return its report of the worst (max-delay) path."""
    sta = kit.tool("sta")
    for path in [*libs, verilog, sdc]:
        if not Path(path).is_file():
            raise FlowError(f"STA input not found: {path}")
    if not libs:
        raise FlowError("STA needs at least one Liberty file")
    if not re.fullmatch(r"[A-Za-z_]\w*", top):
        raise FlowError(f"bad top module name {top!r}")
    run_dir = Path(run_dir or BUILD / "sta" / top)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = [f"read_liberty {_tcl_path(lib)}" for lib in libs]
    script += [f"read_verilog {_tcl_path(verilog)}", f"link_design {top}",
               f"read_sdc {_tcl_path(sdc)}",
               "puts \"TRIMLAG-REPORT-BEGIN\"",
               "report_checks -path_delay max -group_path_count 1 -fields {slew cap input_pins}"
               " -digits 4",
               "puts \"TRIMLAG-REPORT-END\""]
    tcl = run_dir / "worst_path.tcl"
    write_atomic(tcl, "\n".join(script) + "\n")
    try:
        proc = jobs.run([sta, "-no_init", "-no_splash", "-exit", str(tcl.resolve())], cwd=run_dir,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA timed out after {timeout} s on {tcl}") from None
    write_atomic(run_dir / "worst_path.log", proc.stdout)
    errors = [l.strip() for l in proc.stdout.splitlines()
              if re.match(r"\s*(Error|\[ERROR)", l)]
    warnings = [l.strip() for l in proc.stdout.splitlines()
                if re.search(r"Warning:.*(not found|no liberty|unknown|unlinked)", l, re.I)]
    if proc.returncode != 0 or errors or warnings:
        first = (errors or warnings or [f"exit code {proc.returncode}"])[0]
        raise FlowError(f"OpenSTA failed: {first} (log {run_dir / 'worst_path.log'})")
    m = re.search(r"TRIMLAG-REPORT-BEGIN\n(.*)TRIMLAG-REPORT-END", proc.stdout, re.S)
    if not m or "data arrival time" not in m.group(1):
        raise FlowError(f"OpenSTA reported no constrained path (log {run_dir / 'worst_path.log'})")
    return m.group(1).strip() + "\n"


def arrival(report: str) -> float:
    """The data arrival time (ns) of a worst-path report."""
    m = re.search(r"^\s*([-\d.]+)\s+data arrival time", report, re.M)
    if not m:
        raise FlowError("no data arrival time in the STA report")
    return float(m.group(1))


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
