"""Bad input: an unknown kit says 'nokit' in one line and writes nothing; a malformed
template table names its field."""
import os
import subprocess
import sys

import pytest

from trimlag import ROOT, template
from trimlag.errors import FlowError


def run_flow(tmp_path, env_extra):
    env = dict(os.environ, **env_extra)
    out = tmp_path / "out"
    proc = subprocess.run([sys.executable, "-m", "trimlag.flow", "--out", str(out),
                           "--views", str(tmp_path / "views")],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    return proc, out


def test_unknown_kit_is_nokit(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    proc, out = run_flow(tmp_path, {"PDK_ROOT": str(empty)})
    assert proc.returncode != 0
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1 and "nokit" in lines[0], proc.stderr
    assert not out.exists() and not (tmp_path / "views").exists()


def test_ruby_layout_without_kit_is_nokit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    proc = subprocess.run(["klayout", "-b", "-r", str(ROOT / "cells/tl_inv_1/tl_inv_1.rb"),
                           "-rd", f"out={tmp_path / 'x.gds'}"], env=env, capture_output=True, text=True)
    assert proc.returncode != 0 and "nokit" in proc.stderr
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("field,bad,needle", [
    ("row_height", "3.78", "row_height"),        # 9 tracks
    ("rail_width", "wide", "rail_width"),
    ("pin_tracks", "1 x", "pin_tracks"),
    ("nwell_y", "9", "nwell_y"),
])
def test_malformed_template_names_field(field, bad, needle):
    text = template.TABLE.read_text()
    lines = [f"{field}\t{bad}\tbroken" if l.startswith(field + "\t") else l for l in text.splitlines()]
    with pytest.raises(FlowError, match=needle):
        template.parse("\n".join(lines))


def test_missing_template_field():
    text = "\n".join(l for l in template.TABLE.read_text().splitlines() if not l.startswith("site_width"))
    with pytest.raises(FlowError, match="site_width"):
        template.parse(text)
