"""The independent bench's readers fail closed (trimlag/verify.py).

- The waveform files ngspice writes (wrdata): the DC and transient files of a real run of
  tl_inv_1's CDL at typ (a second or two), removed, cut short (mid-line and at a line, the
  run's end time not reached), a figure garbled, a vector missing, a DC file of two rows:
  one FlowError line each, read directly and through dc() and arc_runs().
- compare(): a Liberty entry the bench has no figure for is "not on the bench", a bench
  figure missing at a point it simulated "not simulated", never a pass: on a programmable
  delay (tests/pdly_lib.py's synthetic Liberty) and a measured result made from the same
  tables, which agrees with it entry for entry.
- Greatest and least: the unconditioned group is held to the slowest measured code by
  value, whichever place that code's arc takes; a capacitance range is held to min() and
  max() of the bench, in either order of its figures; lookup() reads a table whose
  indices come in either order.
"""
import copy
import itertools
import shutil

import pytest
from liberty.parser import parse_liberty

import pdly_lib
from trimlag import ROOT, cells, characterise, liberty, spice, verify
from trimlag.errors import FlowError
from oneline import one_line

INV = ROOT / "cells" / "tl_inv_1" / "tl_inv_1.cdl"
POINT = (0.04, 0.005)


# ---- wrdata files of a real run ----------------------------------------------------

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """(spec, arc, folder): tl_inv_1's CDL at typ, one DC deck and one arc deck at POINT."""
    folder = tmp_path_factory.mktemp("inv")
    spec = verify.spec_for(cells.load("tl_inv_1"), INV)
    arc = characterise.arcs_of(spec)[0]
    verify.dc(spec, spice.corner("typ"), folder / "dc")
    verify.arc_runs(spec, spice.corner("typ"), arc, folder / "arc", [POINT], grid=((), ()))
    return spec, arc, folder


def test_every_point_of_the_bench_reads_to_its_end(tmp_path):
    """Each timing point of POINTS and a charge point: the run's end as the deck writes it
    (6 digits: 0.05 + 0.5/0.6 + 1 + 0.4 ns is 2.28333 ns) is the end the reader holds the
    file to."""
    spec = verify.spec_for(cells.load("tl_inv_1"), INV)
    arc = characterise.arcs_of(spec)[0]
    waves = verify.arc_runs(spec, spice.corner("typ"), arc, tmp_path, verify.POINTS,
                            grid=((0.5,), (0.005,)))
    assert len(waves) == 2 * len(verify.POINTS) + 2
    assert waves[("t", 0.5, 0.005, "rise")]["time"][-1] == pytest.approx(2.28333e-9, rel=1e-9)


def cut_at_a_line(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[: len(lines) // 2])


DAMAGE = {
    "cut-mid-line": (lambda t: t[: len(t) // 2 + 7], "malformed waveform file"),
    "cut-at-a-line": (cut_at_a_line, "the run stopped short"),
    "figure-garbled": (lambda t: t.replace("e-", "x-", 1) if "x-" not in t else t, "not a number"),
    "vector-missing": (lambda t: t.replace("v(y)", "v(z)", 1), "has no v(y)"),
    "empty": (lambda t: "", "malformed waveform file"),
}


def transient(folder):
    return folder / "arc" / "r0.txt"


@pytest.mark.parametrize("case", DAMAGE)
def test_damaged_transient_waveform_is_one_line(tmp_path, run, case):
    edit, needle = DAMAGE[case]
    _, _, folder = run
    path = tmp_path / "r0.txt"
    path.write_text(edit(transient(folder).read_text()))
    end = verify.read_wrdata(transient(folder))["time"][-1]
    with pytest.raises(FlowError) as err:
        verify.read_wrdata(path, ["time", "v(a)", "v(y)", "i(vdd)"], until=end)
    one_line(err, str(path), needle)


def test_the_real_files_read(run):
    _, _, folder = run
    w = verify.read_wrdata(transient(folder), ["time", "v(a)", "v(y)", "i(vdd)", "i(vss)", "i(v_a)"])
    assert w["time"][-1] > 1e-9 and len(w["time"]) > 100
    d = verify.read_wrdata(folder / "dc" / "dc0.txt", ["i(VDD)", "v(y)"], rows=1)
    assert d["v(y)"] == [pytest.approx(1.2, abs=1e-3)]


def test_removed_waveform_is_one_line(tmp_path):
    with pytest.raises(FlowError) as err:
        verify.read_wrdata(tmp_path / "r0.txt")
    one_line(err, "ngspice wrote no waveforms", "r0.txt")


@pytest.mark.parametrize("case", ["two-rows", "figure-garbled", "vector-missing", "empty"])
def test_damaged_dc_file_is_one_line(tmp_path, run, case):
    _, _, folder = run
    text = (folder / "dc" / "dc0.txt").read_text()
    lines = text.splitlines(keepends=True)
    edit, needle = {"two-rows": (lambda t: t + lines[1], "2 rows, not 1"),
                    "figure-garbled": (DAMAGE["figure-garbled"][0], "not a number"),
                    "vector-missing": (DAMAGE["vector-missing"][0], "has no v(y)"),
                    "empty": (DAMAGE["empty"][0], "malformed")}[case]
    path = tmp_path / "dc0.txt"
    path.write_text(edit(text))
    with pytest.raises(FlowError) as err:
        verify.read_wrdata(path, ["i(VDD)", "i(VSS)", "i(V_A)", "v(y)"], rows=1)
    one_line(err, str(path), needle)


def damaging_run(patch_here, name, edit):
    """spice.run as it is, then `name` in the run folder edited (None: removed)."""
    real = verify.spice.run

    def run_then_damage(deck, run_dir, log):
        out = real(deck, run_dir, log)
        path = run_dir / name
        if edit is None:
            path.unlink()
        else:
            path.write_text(edit(path.read_text()))
        return out
    patch_here(verify.spice, "run", run_then_damage)


@pytest.mark.parametrize("edit, needle", [(None, "ngspice wrote no waveforms"),
                                          (cut_at_a_line, "the run stopped short"),
                                          (DAMAGE["figure-garbled"][0], "not a number")],
                         ids=["removed", "cut-at-a-line", "figure-garbled"])
def test_arc_runs_on_a_damaged_output_is_one_line(tmp_path, patch_here, run, edit, needle):
    spec, arc, _ = run
    damaging_run(patch_here, "r1.txt", edit)
    with pytest.raises(FlowError) as err:
        verify.arc_runs(spec, spice.corner("typ"), arc, tmp_path, [POINT], grid=((), ()))
    one_line(err, "r1.txt", needle)


@pytest.mark.parametrize("edit, needle", [(None, "ngspice wrote no waveforms"),
                                          (lambda t: t + t.splitlines(keepends=True)[1], "2 rows, not 1"),
                                          (DAMAGE["vector-missing"][0], "has no v(y)")],
                         ids=["removed", "two-rows", "vector-missing"])
def test_dc_on_a_damaged_output_is_one_line(tmp_path, patch_here, run, edit, needle):
    spec, _, _ = run
    damaging_run(patch_here, "dc1.txt", edit)
    with pytest.raises(FlowError) as err:
        verify.dc(spec, spice.corner("typ"), tmp_path)
    one_line(err, "dc1.txt", needle)


# ---- compare(): every Liberty entry on the bench -----------------------------------

I, J = characterise.INDEX_1.index(POINT[0]), characterise.INDEX_2.index(POINT[1])
TABLES = verify.TIME_TABLES + verify.POWER_TABLES


@pytest.fixture(scope="module")
def pdly(tmp_path_factory):
    """(result, Liberty) of the synthetic programmable delay at typ."""
    res = pdly_lib.result()
    return res, pdly_lib.write(res, tmp_path_factory.mktemp("pdly") / "tl_typ_1p20V_27C.lib")


def measured_of(res: dict, order=(0, 1, 2, 3)) -> dict:
    """What verify.measure gives for the synthetic cell when the bench agrees with its tables
    at POINT: every code's arc (in `order`), each input's charges, every DC state."""
    vdd = spice.corner(res["corner"]).vdd
    arcs = []
    for k in order:
        a = pdly_lib.code_of(res, k)
        arcs.append({"pin": "X", "related_pin": "A", "timing_sense": "positive_unate",
                     "levels": dict(zip(res["select"], ((k >> 1) & 1, k & 1))),
                     "figures": {(*POINT, t): a[t][I][J] for t in TABLES}})
    dc = [{"state": s["state"], "power": s["value"] * 1e-9, "levels": {"X": vdd * s["state"]["A"]}}
          for s in res["leakage"]]
    pins = {p: {"rise": [0.0009, 0.001, 0.0011], "fall": [0.0011, 0.001, 0.0009]}
            for p in ("A", *res["select"])}
    return {"cell": res["cell"], "corner": res["corner"], "vdd": vdd, "dc": dc, "arcs": arcs,
            "pins": pins, "select": list(res["select"]), "timing": True}


def test_a_bench_that_agrees_everywhere_passes(pdly):
    res, lib = pdly
    assert verify.compare([measured_of(res)], lib) == []


def without_code(m, k):
    m = copy.deepcopy(m)
    m["arcs"] = [a for a in m["arcs"] if a["levels"] != {"S1": (k >> 1) & 1, "S0": k & 1}]
    return m


@pytest.mark.parametrize("k", [0, 1, 3])
def test_a_code_not_on_the_bench_is_a_miss(pdly, k):
    res, lib = pdly
    when = characterise.condition({"S1": (k >> 1) & 1, "S0": k & 1})[0]
    misses = verify.compare([without_code(measured_of(res), k)], lib)
    assert f"typ tl_pdly2_1 timing A->X when {when}: not on the bench" in misses, misses
    assert f"typ tl_pdly2_1 internal_power A->X when {when}: not on the bench" in misses, misses


def test_no_arc_on_the_bench_is_a_miss_for_every_group(pdly):
    res, lib = pdly
    m = measured_of(res)
    m["arcs"] = []
    misses = verify.compare([m], lib)
    assert sum(x.endswith("not on the bench") for x in misses) == 2 * 5, misses


@pytest.mark.parametrize("pin", ["A", "S0"])
def test_an_input_pin_not_on_the_bench_is_a_miss(pdly, pin):
    res, lib = pdly
    m = measured_of(res)
    del m["pins"][pin]
    assert verify.compare([m], lib) == [f"typ tl_pdly2_1 pin {pin}: not on the bench"]


@pytest.mark.parametrize("table", TABLES)
def test_a_figure_not_simulated_at_a_point_is_a_miss(pdly, table):
    res, lib = pdly
    m = measured_of(res)
    del m["arcs"][2]["figures"][(*POINT, table)]
    misses = verify.compare([m], lib)
    assert f"typ tl_pdly2_1 A->X at S1=1 S0=0 {table} {POINT}: not simulated".replace(
        str(POINT), f"({POINT[0]}, {POINT[1]})") in misses, misses


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_charges_not_simulated_are_a_miss(pdly, edge):
    res, lib = pdly
    m = measured_of(res)
    m["pins"]["A"][edge] = []
    assert verify.compare([m], lib) == ["typ tl_pdly2_1 pin A capacitance: not simulated at "
                                        "every point and edge"]


def test_no_dc_state_is_a_miss(pdly):
    res, lib = pdly
    m = measured_of(res)
    m["dc"] = []
    assert verify.compare([m], lib) == ["typ tl_pdly2_1 leakage: no DC state simulated"]


def test_dc_only_measure_checks_the_leakage_alone(pdly):
    res, lib = pdly
    m = measured_of(res)
    m.update(arcs=[], pins={}, timing=False)
    assert verify.compare([m], lib) == []


def test_damaged_liberty_is_one_line(tmp_path, pdly):
    res, lib = pdly
    for text in (lib.read_text()[:5000], lib.read_text().replace("0.1;", "0.1x;", 1)):
        bad = tmp_path / lib.name
        bad.write_text(text)
        with pytest.raises(FlowError) as err:
            verify.compare([measured_of(res)], bad)
        one_line(err, str(bad))
    with pytest.raises(FlowError) as err:
        verify.compare([measured_of(res)], tmp_path / "none.lib")
    one_line(err, "none.lib")


# ---- greatest and least -----------------------------------------------------------

@pytest.mark.parametrize("order", sorted(set(itertools.permutations(range(4)))
                                         - {(0, 1, 2, 3)})[::5] + [(0, 1, 2, 3)],
                         ids=lambda o: "".join(map(str, o)))
def test_unconditioned_group_held_to_the_slowest_code_in_any_arc_order(pdly, order):
    """Arcs in any order: the slowest (code 3) first, inside or last; held to it, every
    figure agrees."""
    res, lib = pdly
    assert verify.compare([measured_of(res, order)], lib) == []


@pytest.mark.parametrize("order", [(3, 0, 1, 2), (0, 1, 2, 3), (0, 3, 1, 2)],
                         ids=["slowest-first", "slowest-last", "slowest-inside"])
def test_unconditioned_group_on_the_fastest_code_is_a_miss_in_any_arc_order(tmp_path, order):
    """A Liberty whose unconditioned group holds the fastest code's tables: the bench's
    slowest code, wherever its arc stands, does not agree with it."""
    res = pdly_lib.result()
    plain = next(a for a in res["arcs"] if "code" not in a)
    fastest = pdly_lib.code_of(res, 0)
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        plain[t] = copy.deepcopy(fastest[t])
    lib = pdly_lib.write(res, tmp_path / "tl_typ_1p20V_27C.lib")
    misses = verify.compare([measured_of(pdly_lib.result(), order)], lib)
    assert misses and all("without when (the slowest code)" in x for x in misses), misses


RANGE = (0.0009, 0.0011)


def capacitance_pin(rng):
    text = ("library (x) {\n  cell (c) {\n    pin (A) {\n      direction : input;\n"
            "      capacitance : 0.001;\n      rise_capacitance : 0.001;\n"
            f"      rise_capacitance_range ({rng[0]}, {rng[1]});\n      fall_capacitance : 0.001;\n"
            f"      fall_capacitance_range ({rng[0]}, {rng[1]});\n    }}\n  }}\n}}\n")
    return parse_liberty(text).get_groups("cell")[0].get_groups("pin")[0]


@pytest.mark.parametrize("bench", [[0.0009, 0.001, 0.0011], [0.0011, 0.001, 0.0009],
                                   [0.001, 0.0011, 0.0009]], ids=["least-first", "greatest-first", "mixed"])
def test_capacitance_range_least_then_greatest_in_any_bench_order(bench):
    caps = {"rise": list(bench), "fall": list(reversed(bench))}
    assert verify._capacitance(caps, capacitance_pin(RANGE), "k") == []
    swapped = verify._capacitance(caps, capacitance_pin(RANGE[::-1]), "k")
    assert [x.split(":")[0] for x in swapped] == [
        "k rise_capacitance_range min", "k rise_capacitance_range max",
        "k fall_capacitance_range min", "k fall_capacitance_range max"], swapped


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]], ids=["ascending", "descending", "shuffled"])
def test_lookup_reads_indices_in_any_order(order):
    """A 3x3 table f = 10 x tr + 100 x load on indices in each order: the same value at
    every point, inside and between them."""
    tr, cl = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    i1, i2 = [tr[k] for k in order], [cl[k] for k in order]
    rows = [", ".join(f"{10 * a + 100 * b:g}" for b in i2) for a in i1]
    text = ("library (x) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n"
            f"    index_1 (\"{', '.join(map(str, i1))}\");\n    index_2 (\"{', '.join(map(str, i2))}\");\n  }}\n"
            "  cell (c) {\n    pin (Y) {\n      timing () {\n        cell_rise (t) {\n"
            "          values (" + ", ".join(f'"{r}"' for r in rows) + ");\n        }\n      }\n    }\n  }\n}\n")
    library = parse_liberty(text)
    group = library.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0].get_groups("cell_rise")[0]
    templates = liberty.templates_of(library)
    for a, b in [(0.01, 0.001), (1.0, 0.1), (0.1, 0.001), (0.5, 0.05), (0.05, 0.002)]:
        assert verify.lookup(group, templates, a, b) == pytest.approx(10 * a + 100 * b)


def test_lookup_with_an_index_figure_given_twice_is_one_line():
    text = ("library (x) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.1, 0.1\");\n"
            "    index_2 (\"0.01, 0.1\");\n  }\n  cell (c) {\n    pin (Y) {\n      timing () {\n"
            "        cell_rise (t) {\n          values (\"1, 2\", \"3, 4\");\n        }\n      }\n    }\n  }\n}\n")
    library = parse_liberty(text)
    group = library.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0].get_groups("cell_rise")[0]
    with pytest.raises(FlowError) as err:
        verify.lookup(group, liberty.templates_of(library), 0.1, 0.01)
    one_line(err, "index_1 gives a figure twice")
