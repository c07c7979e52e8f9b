"""Where the IHP SG13G2 kit and the tools live; 'nokit' when the kit is missing."""
import json
import os
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from . import jobs
from .errors import FlowError

KIT = "ihp-sg13g2"
# A bound on one kit tool run through run_logged (the kit's DRC and LVS), not a
# measurement: a cell's run takes under a minute, the routed blocks' a few minutes.
TIMEOUT = 3600
TOOLS = ("klayout", "magic", "ngspice", "openroad", "sta", "netgen")


def root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT", "")
    path = Path(pdk_root) / KIT if pdk_root else None
    if path is None or not (path / "libs.tech" / "klayout").is_dir():
        raise FlowError(f"nokit: no {KIT} kit under PDK_ROOT={pdk_root!r}")
    return path


def klayout_path() -> Path:
    return root() / "libs.tech" / "klayout"


def stdcell(view: str) -> Path:
    ref = root() / "libs.ref" / "sg13g2_stdcell"
    views = {"gds": ref / "gds" / "sg13g2_stdcell.gds",
            "lef": ref / "lef" / "sg13g2_stdcell.lef",
            "techlef": ref / "lef" / "sg13g2_tech.lef",
            "cdl": ref / "cdl" / "sg13g2_stdcell.cdl",
            "spice": ref / "spice" / "sg13g2_stdcell.spice",
            "lib_typ": ref / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
            "lib_slow": ref / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
            "lib_fast": ref / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    if view not in views:
        raise FlowError(f"no kit standard-cell view {view!r} (known: {', '.join(views)})")
    return views[view]


@lru_cache
def rules() -> dict:
    """The kit's DRC rule values (um), as its own DRC deck reads them."""
    path = klayout_path() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except OSError as exc:
        raise FlowError(f"kit DRC rules unreadable: {path}: {exc.strerror}") from None
    except json.JSONDecodeError as exc:
        raise FlowError(f"kit DRC rules {path} are not JSON: {exc}") from None
    except (KeyError, TypeError):
        raise FlowError(f"kit DRC rules {path} have no 'drc_rules' table") from None
    if not isinstance(rules, dict) or not rules:
        raise FlowError(f"kit DRC rules {path}: 'drc_rules' is empty or not a table")
    return rules


def tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise FlowError(f"missing tool: {name} is not on PATH")
    return found


def python_exe() -> str:
    exe = os.environ.get("PYTHON_EXE", "")
    if not exe or not Path(exe).exists():
        raise FlowError("missing tool: PYTHON_EXE (the Python with the klayout module) is not set")
    return exe


def env(extra: dict | None = None) -> dict:
    """Environment for kit tools: KLAYOUT_PATH and PDK set for SG13G2."""
    e = dict(os.environ)
    e["KLAYOUT_PATH"] = str(klayout_path())
    e["PDK"] = KIT
    e["PDK_ROOT"] = str(root().parent)
    if extra:
        e.update(extra)
    return e


def run_logged(cmd: list, log: Path, cwd=None, timeout=TIMEOUT) -> subprocess.CompletedProcess:
    """Run a kit tool with the kit environment, its output going to `log`; a run that
    outlasts `timeout` seconds is a failure (FlowError), not a verdict."""
    log = Path(log)
    try:
        with open(log, "w") as fh:
            return jobs.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env(), cwd=cwd,
                            timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{Path(str(cmd[1] if len(cmd) > 1 else cmd[0])).name} timed out after "
                        f"{timeout} s, see {log}") from None
