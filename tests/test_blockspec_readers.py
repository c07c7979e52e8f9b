"""What the tools applied, read back by trimlag/blockspec.py from real outputs of a block
run and a hold block run (tests/cases/block_run, tests/cases/hold_run) and from damaged
copies: write_sdc of OpenROAD and OpenSTA, OpenROAD's TL-RC blocks, OpenSTA's TL-SCENE
blocks, OpenRCX's runs and a SPEF net's capacitance. A missing, cut or garbled input is
one FlowError line naming the file, never a value."""
from pathlib import Path

import pytest

from trimlag import blockspec
from trimlag.errors import FlowError
from oneline import one_line

CASES = Path(__file__).parent / "cases"
RUN, HOLD = CASES / "block_run", CASES / "hold_run"
FILES = ("openroad_applied.sdc", "sta_applied.sdc", "openroad.log", "sta.log")


def copy_run(tmp_path, src=RUN, name=None, fn=None) -> Path:
    """The run folder's four files copied to tmp_path, `name` passed through fn (None: left out)."""
    for f in FILES:
        if f == name and fn is None:
            continue
        text = (src / f).read_text()
        (tmp_path / f).write_text(fn(text) if f == name else text)
    return tmp_path


def test_real_block_outputs_read_back_as_the_table_states():
    got = blockspec.applied(RUN)
    assert len(got) == 71 and blockspec.diff(blockspec.read(), got) == []


def test_real_hold_outputs_read_back():
    got = blockspec.hold_applied(HOLD)
    assert got[("openroad", "fast", "rcx_rules")] == "ihp-sg13g2.min.magic.rules"
    assert got[("sta", "fast", "wire_cap")] == 0.000421727 and len(got) == 36


@pytest.mark.parametrize("name", FILES)
def test_missing_output_is_refused(tmp_path, name):
    with pytest.raises(FlowError) as err:
        blockspec.applied(copy_run(tmp_path, name=name))
    one_line(err, name)


CUTS = {"openroad_applied.sdc": lambda t: t[:t.index("set_max_fanout")],
        "sta_applied.sdc": lambda t: t[:t.index("set_timing_derate -late")],
        "openroad.log": lambda t: t[:t.rindex("TL-WIRE")],
        "sta.log": lambda t: t[:t.rindex("Wire capacitance")]}


@pytest.mark.parametrize("name", FILES)
def test_output_cut_short_is_refused(tmp_path, name):
    with pytest.raises(FlowError) as err:
        blockspec.applied(copy_run(tmp_path, name=name, fn=CUTS[name]))
    one_line(err, name)


GARBLES = {"openroad_applied.sdc": ("-period 20.000000000", "-period 20.0OOOOOOOO"),
           "sta_applied.sdc": ("set_max_fanout 8", "set_max_fanout 8,"),
           "openroad.log": ("TL-LAYER Metal2 2.535189994e-03", "TL-LAYER Metal2 2.535l89994e-03"),
           "sta.log": ("V = 1.200000", "V = 1.2OOOOO")}


@pytest.mark.parametrize("name", FILES)
def test_garbled_output_line_is_refused(tmp_path, name):
    old, new = GARBLES[name]
    assert old in (RUN / name).read_text(), name
    with pytest.raises(FlowError) as err:
        blockspec.applied(copy_run(tmp_path, name=name, fn=lambda t: t.replace(old, new, 1)))
    one_line(err, name)


@pytest.mark.parametrize("name,fn", [
    ("openroad.log", lambda t: t.replace("TL-RCX", "TL-RXC")),
    ("openroad.log", lambda t: t + t[:t.index("TL-RCX slow")]),
    ("sta.log", lambda t: t[:t.rindex("TL-SCENE-END")]),
    ("sta.log", lambda t: t.replace("Wire capacitance: 0.000476927", "Wire capacitance: 0.0004769x7")),
], ids=["rcx_missing", "rcx_twice", "scene_cut", "scene_garbled"])
def test_hold_outputs_missing_cut_or_garbled_are_refused(tmp_path, name, fn):
    with pytest.raises(FlowError) as err:
        blockspec.hold_applied(copy_run(tmp_path, HOLD, name, fn))
    one_line(err, name)


# the lines of an OpenRCX SPEF that spef_net_cap reads: the name map and one *D_NET header
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "hold"
*C_UNIT 1 PF

*NAME_MAP
*10 lo
*11 n1_1
*12 n3_1

*PORTS
lo O

*D_NET *11 0.000421726

*CONN
*I *3:X O
*END
"""


def test_spef_net_capacitance_reads_and_refuses_what_does_not(tmp_path):
    spef = tmp_path / "block_fast.spef"
    spef.write_text(SPEF)
    assert blockspec.spef_net_cap(spef, "n1_1") == 0.000421726
    assert blockspec.spef_net_cap(spef, "no_such_net") is None
    with pytest.raises(FlowError) as err:
        blockspec.spef_net_cap(tmp_path / "absent.spef", "n1_1")
    one_line(err, "absent.spef")
    bad = tmp_path / "garbled.spef"
    bad.write_text(spef.read_text().replace("*D_NET *11 0.000421726", "*D_NET *11 0.0004217x6"))
    with pytest.raises(FlowError) as err:
        blockspec.spef_net_cap(bad, "n1_1")
    one_line(err, "garbled.spef", "n1_1")


def test_typ_wire_capacitance_of_zero_is_refused():
    got = {**blockspec.applied(RUN), ("sta", "typ", "wire_cap"): 0.0}
    with pytest.raises(FlowError) as err:
        blockspec.diff(blockspec.read(), got)
    one_line(err, "wire capacitance at typ")


# ---------------------------------------------------------------- the table's source: setRC.tcl
SETRC = Path(__import__("os").environ.get("FLOW_HOME", "/nonexistent")) / blockspec.SETRC


def test_setrc_reads_and_missing_is_refused(tmp_path):
    assert blockspec.setrc_values(SETRC)["Metal2"] == (2.53519e-03, 1.69121e-04)
    with pytest.raises(FlowError) as err:
        blockspec.setrc_values(tmp_path / "setRC.tcl")
    one_line(err, "setRC.tcl")


@pytest.mark.parametrize("damage", ["cut_inside_a_line", "garbled_number", "name_missing"])
def test_setrc_cut_or_garbled_is_refused(tmp_path, damage):
    text = SETRC.read_text()
    if damage == "cut_inside_a_line":
        text = text[:text.index("-capacitance 1.69121E-04")]
    elif damage == "garbled_number":
        text = text.replace("-resistance 2.53519E-03", "-resistance 2.535l9E-03", 1)
    else:
        text = text.replace("set_layer_rc -layer Metal3 ", "set_layer_rc Metal3 ", 1)
    bad = tmp_path / "setRC.tcl"
    bad.write_text(text)
    with pytest.raises(FlowError) as err:
        blockspec.setrc_values(bad)
    one_line(err, "setRC.tcl", "not understood")
