"""The block's constraints against its stated spec (template/block.tsv): the table reads and
states its sources truly, OpenROAD and OpenSTA report back every value of it, and a damaged
table (period 1 % off, early and late swapped, two corner pairs swapped) fails; each value's
read-back comparison has a case just inside and just past its tolerance."""
import dataclasses

import pytest

from trimlag import blockspec
from trimlag.template import read_rows
from trimlag.errors import FlowError

TEXT = blockspec.TABLE.read_text()
TOL = blockspec.REL_TOL


def edited(field, fn):
    """The table text with one field's value replaced by fn(old value)."""
    lines = []
    for line in TEXT.splitlines():
        parts = line.split("\t")
        if parts[0] == field:
            parts[1] = fn(parts[1])
        lines.append("\t".join(parts))
    assert lines != TEXT.splitlines(), field
    return "\n".join(lines) + "\n"


def swapped(a, b):
    va = read_rows(TEXT, "t")[a]
    vb = read_rows(TEXT, "t")[b]
    return edited(b, lambda _: va).replace(f"{a}\t{va}", f"{a}\t{vb}", 1)


@pytest.fixture(scope="module")
def spec():
    return blockspec.read()


@pytest.fixture(scope="module")
def got(routed):
    return blockspec.applied(routed["run_dir"])


# ---------------------------------------------------------------- the table itself
def test_table_states_sdc_derates_limits_and_three_corner_pairs(spec):
    assert spec.clock_period == 20 and spec.derate_early < 1 < spec.derate_late
    assert {n: (s.liberty, s.rc) for n, s in spec.scenes.items()} == {
        "typ": ("typ", "rc_typ"), "slow": ("slow", "rc_max"), "fast": ("fast", "rc_min")}
    for s in spec.scenes.values():
        assert s.lib.is_file(), s.lib
    sdc = blockspec.sdc_text(spec)
    for word in ("create_clock", "set_input_delay", "set_output_delay", "set_input_transition",
                 "set_load", "set_timing_derate -early", "set_timing_derate -late",
                 "set_max_transition", "set_max_capacitance", "set_max_fanout"):
        assert sdc.count(word) == 1, word


def test_table_rc_is_setrc_and_the_kit_openrcx_scales(spec):
    """Typical RC equals the platform's setRC.tcl; the slow/fast scales are the kit's
    OpenRCX max/nom and min/nom ratios rounded to 0.01."""
    assert blockspec.source_diffs(spec) == []


@pytest.mark.parametrize("rc", ["rc_max", "rc_min"])
@pytest.mark.parametrize("which", [0, 1])
def test_rc_scale_source_just_inside_and_past(spec, rc, which):
    kit_rc = blockspec.openrcx_scales(rc[3:])
    for sign in (1, -1):
        for off, fails in ((0.9, False), (1.1, True)):
            value = kit_rc[which] + sign * off * blockspec.SCALE_TOL
            scale = [s for s in spec.scenes.values() if s.rc == rc][0]
            field = ("r_scale", "c_scale")[which]
            scenes = dict(spec.scenes, **{scale.name: dataclasses.replace(scale, **{field: value})})
            bad = blockspec.source_diffs(dataclasses.replace(spec, scenes=scenes))
            assert bool(bad) == fails, (rc, field, value, bad)


def test_setrc_value_changed_fails_the_source_check(spec):
    layers = dict(spec.layers, Metal2=(spec.layers["Metal2"][0] * 1.01, spec.layers["Metal2"][1]))
    assert any("layer_Metal2" in b for b in
               blockspec.source_diffs(dataclasses.replace(spec, layers=layers)))


@pytest.mark.parametrize("field,bad,needle", [
    ("clock_period", "fast", "clock_period"),
    ("clock_period", "-10", "clock_period"),
    ("output_load", "0", "output_load"),
    ("max_fanout", "8.5", "max_fanout"),
    ("layer_Metal3", "1.5e-3", "layer_Metal3"),
    ("corner_slow", "slower rc_max", "corner_slow"),
    ("corner_slow", "slow rc_worst", "corner_slow"),
    ("hold_clock_period", "0", "hold_clock_period"),
    ("hold_input_delay_min", "-0.05", "hold_input_delay_min"),
    ("hold_output_delay_min", "early", "hold_output_delay_min"),
    ("hold_output_delay_max", "0.5 ns", "hold_output_delay_max"),
    ("hold_input_transition", "0", "hold_input_transition"),
    ("hold_output_load", "5 fF", "hold_output_load"),
])
def test_malformed_block_table_names_field(field, bad, needle):
    with pytest.raises(FlowError, match=needle):
        blockspec.parse(edited(field, lambda _: bad))


def test_missing_block_table_field():
    text = "\n".join(l for l in TEXT.splitlines() if not l.startswith("derate_late"))
    with pytest.raises(FlowError, match="'derate_late' is missing"):
        blockspec.parse(text)


@pytest.mark.parametrize("field", blockspec.HOLD)
def test_missing_hold_row_names_it(field):
    text = "\n".join(l for l in TEXT.splitlines() if not l.startswith(field + "\t"))
    with pytest.raises(FlowError, match=f"'{field}' is missing"):
        blockspec.parse(text)


def test_table_states_the_hold_block_sdc(spec):
    """The hold_ rows: min <= max for both delays, a negative output min delay (the
    downstream hold requirement); the hold SDC sets each once, with the shared derates and
    limits, and does not take the test block's delays."""
    v = spec.values
    assert v["hold_input_delay_min"] <= v["hold_input_delay_max"]
    assert v["hold_output_delay_min"] < 0 <= v["hold_output_delay_max"]
    sdc = blockspec.hold_sdc_text(spec)
    for kind in ("input", "output"):
        for m in ("min", "max"):
            want = f"set_{kind}_delay -{m} {v[f'hold_{kind}_delay_{m}']:g} -clock vclk"
            assert sdc.count(want) == 1, want
    assert sdc.count(f"-period {v['hold_clock_period']:g}") == 1
    for word in ("set_input_transition", "set_load", "set_timing_derate -early",
                 "set_timing_derate -late", "set_max_transition", "set_max_capacitance",
                 "set_max_fanout"):
        assert sdc.count(word) == 1, word
    assert blockspec.sdc_text(spec).splitlines()[-5:] == sdc.splitlines()[-5:]


@pytest.mark.parametrize("kind", ["input", "output"])
def test_hold_min_and_max_swapped_fail_the_table_check(kind):
    lo, hi = f"hold_{kind}_delay_min", f"hold_{kind}_delay_max"
    with pytest.raises(FlowError, match=f"'{lo}'.*'{hi}'.*swapped"):
        blockspec.parse(swapped(lo, hi))


@pytest.mark.parametrize("kind", ["input", "output"])
def test_hold_min_equal_to_max_passes_just_above_fails(kind):
    """min <= max: min set to max passes, min 1 % above max fails."""
    lo, hi = f"hold_{kind}_delay_min", f"hold_{kind}_delay_max"
    top = float(read_rows(TEXT, "t")[hi])
    assert blockspec.parse(edited(lo, lambda _: f"{top:g}")).values[lo] == top
    with pytest.raises(FlowError, match="swapped"):
        blockspec.parse(edited(lo, lambda _: f"{top * 1.01:g}"))


def test_hold_period_without_room_fails_the_table_check():
    with pytest.raises(FlowError, match="hold_clock_period"):
        blockspec.parse(edited("hold_clock_period", lambda _: "1"))


def test_early_and_late_swapped_fail_the_table_check():
    with pytest.raises(FlowError, match="derate_early.*swapped"):
        blockspec.parse(swapped("derate_early", "derate_late"))


def test_rc_sets_swapped_between_corner_pairs_fail_the_table_check():
    text = edited("corner_slow", lambda _: "slow rc_min")
    text = text.replace("corner_fast\tfast rc_min", "corner_fast\tfast rc_max")
    with pytest.raises(FlowError, match="swapped"):
        blockspec.parse(text)


# ---------------------------------------------------------------- what the tools applied
def test_openroad_and_opensta_applied_the_table(spec, got, shown):
    assert blockspec.diff(spec, got) == []
    shown.append(f"block constraints: {len(blockspec.expected(spec))} values read back from "
                   "OpenROAD and OpenSTA, all as template/block.tsv states them")


def test_readback_covers_every_value_of_the_table(spec):
    """Each SDC, derate and limit value from both tools; each scene's Liberty (its operating
    point), its wire C and every layer, via and wire RC in OpenROAD."""
    want = blockspec.expected(spec)
    for tool in ("openroad", "sta"):
        for k in (*blockspec.SDC, *blockspec.DERATES, *blockspec.LIMITS):
            assert (tool, "sdc", k) in want
    for s in spec.scenes:
        assert {("sta", s, "voltage"), ("sta", s, "temperature"), ("sta", s, "wire_cap/typ"),
                ("openroad", s, "wire")} <= set(want)
        for k in (*blockspec.LAYERS, *blockspec.VIAS):
            assert ("openroad", s, k) in want


def test_period_one_percent_off_fails_the_readback(got):
    bad = blockspec.diff(blockspec.parse(edited("clock_period", lambda v: f"{float(v) * 1.01:g}")), got)
    assert any("clock_period" in b for b in bad) and \
        {b.split(":")[0] for b in bad} == {"openroad sdc clock_period", "sta sdc clock_period"}, bad


def test_early_and_late_swapped_fail_the_readback(spec, got):
    """The table check refuses the swap (above); the read-back alone catches it too."""
    values = dict(spec.values, derate_early=spec.derate_late, derate_late=spec.derate_early)
    bad = blockspec.diff(dataclasses.replace(spec, values=values), got)
    assert {b.split(":")[0] for b in bad} == {f"{t} sdc derate_{w}" for t in ("openroad", "sta")
                                             for w in ("early", "late")}, bad


def test_corner_pairs_swapped_fail_the_readback(got):
    """corner_slow and corner_fast exchanged: a table the parser accepts (each Liberty keeps
    a consistent RC set), but the scenes were timed otherwise."""
    bad = blockspec.diff(blockspec.parse(swapped("corner_slow", "corner_fast")), got)
    for scene in ("slow", "fast"):
        assert any(b.startswith(f"sta {scene} voltage") for b in bad), bad
        assert any(b.startswith(f"sta {scene} wire_cap/typ") for b in bad), bad
        assert any(b.startswith(f"openroad {scene} Metal2") for b in bad), bad
    assert not any(" typ " in b for b in bad), bad


def test_each_readback_just_inside_and_just_past(spec, got):
    """Every value the tools report, moved 0.9 x and 1.1 x the tolerance (REL_TOL, relative)
    up and down: inside passes, past fails and names that value."""
    assert blockspec.diff(spec, got) == []
    want = blockspec.expected(spec)
    keys = [k for k in got if k in want or (k[2] == "wire_cap" and k[1] != "typ")]
    assert len(keys) == len(want) - 1   # typ's wire C is the reference of the ratios
    for key in keys:
        value = got[key]
        parts = range(len(value)) if isinstance(value, tuple) else [None]
        for i in parts:
            if i is not None and value[i] is None:
                continue
            for sign in (1, -1):
                for off, fails in ((0.9, False), (1.1, True)):
                    f = 1 + sign * off * TOL
                    moved = f * (value if i is None else value[i])
                    new = moved if i is None else tuple(moved if j == i else v
                                                        for j, v in enumerate(value))
                    bad = blockspec.diff(spec, {**got, key: new})
                    item = "wire_cap/typ" if key[2] == "wire_cap" else key[2]
                    assert bool(bad) == fails, (key, i, f, bad)
                    if fails:
                        assert all(b.startswith(f"{key[0]} {key[1]} {item}") for b in bad), (key, bad)
