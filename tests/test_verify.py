"""Every Liberty entry type against the independent bench (trimlag/verify.py).

The bench re-simulates the CI's extracted netlists at typical and slow and is compared
with the committed lib/: that is the file a user reads, and test_signoff holds it within
1 % of the views the CI regenerates. Each damaged copy of the Liberty fails; each figure
moved just inside its limit passes and just past it fails, above and below."""
import pytest

from trimlag import LIB, cells, characterise, kit, liberty, spice, verify
from liberty.types import EscapedString

CORNERS = ("typ", "slow")
LOGIC = [c for c in cells.all_cells() if c.is_logic]
ARC_CELLS = tuple(c.name for c in LOGIC if c.inputs)     # every cell with a timing arc
LIGHT = (0.04, 0.005)
I, J = characterise.INDEX_1.index(LIGHT[0]), characterise.INDEX_2.index(LIGHT[1])


def lib_of(corner):
    return LIB / f"{spice.corner(corner).library}.lib"


def name(x):
    return str(x).strip('"')


# ---- the damaged copies, edited through liberty-parser -------------------------

def cell_of(lib, cell):
    return next(c for c in lib.get_groups("cell") if name(c.args[0]) == cell)


def pin_of(lib, cell, pin):
    return next(p for p in cell_of(lib, cell).get_groups("pin") if name(p.args[0]) == pin)


def output_of(lib, cell):
    return next(p for p in cell_of(lib, cell).get_groups("pin") if name(p.get("direction")) == "output")


def table(lib, cell, entry):
    group = "internal_power" if entry.endswith("_power") else "timing"
    return output_of(lib, cell).get_groups(group)[0].get_groups(entry)[0]


def rows_of(group):
    return group.get_array("values").tolist()


def set_rows(group, rows):
    group["values"] = [EscapedString(", ".join(f"{x:.9g}" for x in r)) for r in rows]


def set_point(group, value, i=I, j=J):
    rows = rows_of(group)
    rows[i][j] = value
    set_rows(group, rows)


def swap_tables(lib, cell, a, b):
    ta, tb = table(lib, cell, a), table(lib, cell, b)
    ra, rb = rows_of(ta), rows_of(tb)
    set_rows(ta, rb)
    set_rows(tb, ra)


def write(lib, tmp_path):
    path = tmp_path / "damaged.lib"
    path.write_text(str(lib))
    return path


def misses_of(verified, corner, edit, tmp_path):
    lib = liberty.parse(lib_of(corner))
    edit(lib)
    return verify.compare(verified[corner], write(lib, tmp_path))


def measured(verified, corner, cell):
    return next(m for m in verified[corner] if m["cell"] == cell)


# ---- the comparison ------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_every_liberty_figure_agrees_with_the_bench(verified, corner):
    assert verify.compare(verified[corner], lib_of(corner)) == []


def test_bench_measures_every_entry_type(verified, logic_cells):
    """Each logic cell with inputs: every arc with the four delay and transition tables
    and both power tables at every point, a timing sense, each input's capacitance at
    every table point; every cell (ties too) its DC states. A programmable delay has one arc
    a code of its data inputs, and its select inputs none (their capacitance only)."""
    n = len(characterise.INDEX_1) * len(characterise.INDEX_2)
    for corner in CORNERS:
        assert {m["cell"] for m in verified[corner]} == {c.name for c in logic_cells}
        for m in verified[corner]:
            c = cells.load(m["cell"])
            assert len(m["dc"]) == 2 ** len(c.inputs) and m["dc"][0]["power"] > 0
            data = [p for p in c.inputs if p not in c.select]
            assert len(m["arcs"]) == len(data) * 2 ** len(c.select), c.name
            assert set(m["pins"]) == set(c.inputs), c.name
            for arc in m["arcs"]:
                assert {t for *_, t in arc["figures"]} == set(verify.TIME_TABLES + verify.POWER_TABLES)
                assert {(tr, cl) for tr, cl, _ in arc["figures"]} == set(verify.POINTS)
            for caps in m["pins"].values():
                assert len(caps["rise"]) == len(caps["fall"]) == n


def test_fast_leakage_of_tl_inv_1_within_10pct(out, netlists, tmp_path):
    """tl_inv_1's leakage in lib/ at fast (each state and the cell)
    within 10 % of a DC simulation of its extracted netlist; the input held high draws
    gate current, which counts."""
    spec = verify.spec_for(cells.load("tl_inv_1"), netlists["tl_inv_1"])
    m = verify.measure(spec, "fast", out / "verify" / "fast" / "tl_inv_1", timing=False)
    assert verify.compare([m], lib_of("fast")) == []
    high = next(s for s in m["dc"] if s["state"] == {"A": 1})
    assert high["power"] > 1.5 * high["supply"], high      # gate current is most of it at -40 C

    def supply_only(lib):   # the old figures: VDD x supply current only
        for g in cell_of(lib, "tl_inv_1").get_groups("leakage_power"):
            state = {"A": int(name(g.get("when")).startswith("A"))}
            g["value"] = next(s["supply"] for s in m["dc"] if s["state"] == state) * 1e9
    lib = liberty.parse(lib_of("fast"))
    supply_only(lib)
    misses = verify.compare([m], write(lib, tmp_path))
    assert any("leakage when A&!Y" in x for x in misses) and not any("!A&Y" in x for x in misses)


# ---- each entry type: a damaged copy fails ----------------------------------------

DOUBLED = [(t, lambda lib, t=t: set_point(table(lib, "tl_inv_1", t), 2 * rows_of(table(lib, "tl_inv_1", t))[I][J]),
            f"tl_inv_1 A->Y {t} {LIGHT}") for t in verify.TIME_TABLES + verify.POWER_TABLES]


def double_attr(lib, cell, pin, attr, k=None):
    group = cell_of(lib, cell) if pin is None else pin_of(lib, cell, pin)
    value = group.get(attr)
    if k is None:
        group[attr] = 2 * float(value)
    else:
        value = list(value)
        value[k] *= 2
        group[attr] = value


DOUBLED += [(a, lambda lib, a=a: double_attr(lib, "tl_inv_1", "A", a), f"tl_inv_1 pin A {a}:")
            for a in ("capacitance", "rise_capacitance", "fall_capacitance")]
DOUBLED += [(f"{a} {end}", lambda lib, a=a, k=k: double_attr(lib, "tl_inv_1", "A", a, k),
             f"tl_inv_1 pin A {a} {end}")
            for a in ("rise_capacitance_range", "fall_capacitance_range") for k, end in ((0, "min"), (1, "max"))]
DOUBLED += [(f"cell_leakage_power {c}", lambda lib, c=c: double_attr(lib, c, None, "cell_leakage_power"),
             f"{c} cell_leakage_power") for c in (c.name for c in LOGIC)]


def double_leakage(lib, cell, when):
    g = next(g for g in cell_of(lib, cell).get_groups("leakage_power") if name(g.get("when")) == when)
    g["value"] = 2 * float(g.get("value"))


DOUBLED += [(f"leakage {w}", lambda lib, w=w: double_leakage(lib, "tl_inv_1", w), f"leakage when {w}")
            for w in ("!A&Y", "A&!Y")]


@pytest.mark.parametrize("edit, expect", [d[1:] for d in DOUBLED], ids=[d[0] for d in DOUBLED])
def test_a_doubled_value_fails(verified, tmp_path, edit, expect):
    misses = misses_of(verified, "typ", edit, tmp_path)
    assert misses and all(expect in x for x in misses), misses


def differ(figs, a, b, rel, floor=0.0):
    """Points where the bench's figures a and b differ by more than the gate's limit."""
    return [p for p in verify.POINTS
            if not verify.within(figs[(*p, a)], figs[(*p, b)], rel, floor)]


def swapped_past_gate(verified, cell, a, b, rel, floor):
    """Points where the committed Liberty's b figure, put in a's place, lies past the gate
    from the bench's a figure: exactly where verify.compare must flag a swapped copy."""
    figs = measured(verified, "typ", cell)["arcs"][0]["figures"]
    rows = rows_of(table(liberty.parse(lib_of("typ")), cell, b))
    at = lambda p: rows[characterise.INDEX_1.index(p[0])][characterise.INDEX_2.index(p[1])]
    return [p for p in verify.POINTS if not verify.within(at(p), figs[(*p, a)], rel, floor)]


@pytest.mark.parametrize("cell", ("tl_dly4_1", "tl_buf_2"))
@pytest.mark.parametrize("a, b", (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                                  ("rise_power", "fall_power")))
def test_rise_and_fall_swapped_fails(verified, tmp_path, cell, a, b):
    rel, floor = (verify.REL, 0.0) if a.endswith("power") else (verify.TIME_REL, verify.TIME_ABS)
    points = swapped_past_gate(verified, cell, a, b, rel, floor)
    if not points:      # edges alike within the gate: no swap to catch on this cell
        assert cell == "tl_buf_2", (cell, a)
        return
    misses = misses_of(verified, "typ", lambda lib: swap_tables(lib, cell, a, b), tmp_path)
    caught = [p for p in verify.POINTS if any(f"{cell} A->X {a} {p}:" in x for x in misses)]
    assert caught == points, (points, misses)


def test_every_swap_is_caught_on_some_cell(verified):
    """The delay gate's edges differ by more than the gate for delay, transition and
    power, so a swap of each is caught (test_rise_and_fall_swapped_fails)."""
    figs = measured(verified, "typ", "tl_dly4_1")["arcs"][0]["figures"]
    assert differ(figs, "cell_rise", "cell_fall", verify.TIME_REL, verify.TIME_ABS)
    assert differ(figs, "rise_transition", "fall_transition", verify.TIME_REL, verify.TIME_ABS)
    assert differ(figs, "rise_power", "fall_power", verify.REL)


@pytest.mark.parametrize("cell", ARC_CELLS)
def test_flipped_sense_fails(verified, tmp_path, cell):
    def flip(lib):
        g = output_of(lib, cell).get_groups("timing")[0]
        g["timing_sense"] = {"negative_unate": "positive_unate",
                             "positive_unate": "negative_unate"}[name(g.get("timing_sense"))]
    misses = misses_of(verified, "typ", flip, tmp_path)
    assert len(misses) == 1 and f"{cell} " in misses[0] and "timing_sense" in misses[0], misses


@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_range_min_and_max_exchanged_fails(verified, tmp_path, edge):
    caps = measured(verified, "typ", "tl_inv_1")["pins"]["A"][edge]
    assert not verify.within(max(caps), min(caps), verify.REL)   # a range wider than the gate

    def exchange(lib):
        pin = pin_of(lib, "tl_inv_1", "A")
        low, high = pin.get(f"{edge}_capacitance_range")
        pin[f"{edge}_capacitance_range"] = [high, low]
    misses = misses_of(verified, "typ", exchange, tmp_path)
    assert sorted(x.split(":")[0] for x in misses) == [
        f"typ tl_inv_1 pin A {edge}_capacitance_range max",
        f"typ tl_inv_1 pin A {edge}_capacitance_range min"], misses


def test_index_1_and_index_2_transposed_fails(verified, tmp_path):
    def transpose(lib):
        for kind in ("lu_table_template", "power_lut_template"):
            for t in lib.get_groups(kind):
                one, two = t.get("index_1"), t.get("index_2")
                t["index_1"], t["index_2"] = two, one
    misses = misses_of(verified, "typ", transpose, tmp_path)
    # every table type on some cell, and every cell (the delay gate's internal energy
    # hardly moves with slew or load, so its power tables may read the same)
    for t in verify.TIME_TABLES + verify.POWER_TABLES:
        assert any(f" {t} " in x for x in misses), t
    for cell in ARC_CELLS:
        assert any(f" {cell} " in x and " cell_" in x for x in misses), cell


def test_table_values_transposed_fails(verified, tmp_path):
    """Rows and columns exchanged: the light and heavy points lie on the diagonal, so
    the mixed points are what catch it."""
    def transpose(lib):
        g = table(lib, "tl_inv_1", "cell_rise")
        set_rows(g, [list(r) for r in zip(*rows_of(g))])
    misses = misses_of(verified, "typ", transpose, tmp_path)
    assert misses and all("tl_inv_1 A->Y cell_rise" in x for x in misses), misses
    assert not any(f"{LIGHT}" in x for x in misses)


def test_leakage_states_exchanged_fails(verified, tmp_path):
    def exchange(lib):
        a, b = cell_of(lib, "tl_inv_1").get_groups("leakage_power")
        va, vb = a.get("value"), b.get("value")
        a["value"], b["value"] = vb, va
    misses = misses_of(verified, "typ", exchange, tmp_path)
    assert len(misses) == 2 and all("tl_inv_1 leakage when" in x for x in misses), misses


# ---- each numeric gate: just inside passes, just past fails, above and below --------

def table_figure(cell, entry):
    def get(m):
        return m["arcs"][0]["figures"][(*LIGHT, entry)]

    def put(lib, value):
        set_point(table(lib, cell, entry), value)
    return get, put


def pin_figure(attr, k=None):
    def get(m):
        caps = m["pins"]["A"][attr.split("_")[0]]
        if k is None:
            return sum(caps) / len(caps)
        return (min, max)[k](caps)

    def put(lib, value):
        pin = pin_of(lib, "tl_inv_1", "A")
        if k is None:
            pin[attr] = value
        else:
            pair = list(pin.get(attr))
            pair[k] = value
            pin[attr] = pair
    return get, put


def leak_figure(cell, when=None):
    def get(m):
        if when is None:
            return sum(s["power"] for s in m["dc"]) / len(m["dc"]) * 1e9
        return next(s["power"] for s in m["dc"] if s["state"] == {"A": int(when == "A&!Y")}) * 1e9

    def put(lib, value):
        if when is None:
            cell_of(lib, cell)["cell_leakage_power"] = value
        else:
            next(g for g in cell_of(lib, cell).get_groups("leakage_power")
                 if name(g.get("when")) == when)["value"] = value
    return get, put


GATES = {   # figure -> (cell, key in the misses, (get, put), relative limit, floor)
    "delay, 5 %": ("tl_dly4_1", f"cell_rise {LIGHT}", table_figure("tl_dly4_1", "cell_rise"),
                   verify.TIME_REL, verify.TIME_ABS),
    "transition, 2 ps": ("tl_inv_1", f"rise_transition {LIGHT}", table_figure("tl_inv_1", "rise_transition"),
                         verify.TIME_REL, verify.TIME_ABS),
    "internal power": ("tl_inv_1", f"fall_power {LIGHT}", table_figure("tl_inv_1", "fall_power"), verify.REL, 0),
    "rise_capacitance": ("tl_inv_1", "rise_capacitance:", pin_figure("rise_capacitance"), verify.REL, 0),
    "range min": ("tl_inv_1", "fall_capacitance_range min", pin_figure("fall_capacitance_range", 0),
                  verify.REL, 0),
    "range max": ("tl_inv_1", "rise_capacitance_range max", pin_figure("rise_capacitance_range", 1),
                  verify.REL, 0),
    "leakage state": ("tl_inv_1", "leakage when A&!Y", leak_figure("tl_inv_1", "A&!Y"), verify.REL, 0),
    "cell leakage": ("tl_tiehi", "cell_leakage_power", leak_figure("tl_tiehi"), verify.REL, 0),
}


@pytest.mark.parametrize("where, fails", ((0.98, False), (1.02, True)), ids=("inside", "past"))
@pytest.mark.parametrize("side", (1, -1), ids=("above", "below"))
@pytest.mark.parametrize("gate", GATES)
def test_gate_limit(verified, tmp_path, gate, side, where, fails):
    cell, key, (get, put), rel, floor = GATES[gate]
    sim = get(measured(verified, "typ", cell))
    limit = max(rel * abs(sim), floor)
    if gate.endswith("ps"):
        assert floor > rel * abs(sim)        # this figure sits on the 2 ps floor
    elif gate.startswith("delay"):
        assert rel * abs(sim) > floor
    misses = misses_of(verified, "typ", lambda lib: put(lib, sim + side * where * limit), tmp_path)
    hit = [x for x in misses if f" {cell} " in x and key in x]
    assert bool(hit) == fails and len(misses) == len(hit), misses


# ---- capacitance method against the kit's own figure -----------------------------

def test_capacitance_method_on_sg13g2_inv_1_within_15pct_of_the_kit(out):
    """Our capacitance method (the characteriser's), applied to the kit's own netlist of
    sg13g2_inv_1 (its SPICE view: devices with their junctions, no wiring) at typical,
    gives the kit Liberty's capacitance, rise_ and fall_capacitance within 15 %; our
    leakage method gives its leakage of each state within 10 %."""
    spice_view = kit.root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    spec = characterise.make_spec("sg13g2_inv_1", spice_view, 5.4432, {"Y": "!A"},
                                  pins={"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"})
    result = characterise.load_result(characterise.characterise(spec, "typ", out / "kitcap"))
    kit_lib = liberty.parse(kit.stdcell("lib_typ"))
    ours, theirs = result["pins"]["A"], pin_of(kit_lib, "sg13g2_inv_1", "A")
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert verify.within(ours[attr], float(theirs.get(attr)), 0.15), (attr, ours[attr], theirs.get(attr))
    kit_leak = {name(g.get("when")): float(g.get("value")) * 1e-3          # pW -> nW
                for g in cell_of(kit_lib, "sg13g2_inv_1").get_groups("leakage_power")}
    assert name(kit_lib.get("leakage_power_unit")) == "1pW"
    assert kit_leak.keys() == {x["when"] for x in result["leakage"]}
    for x in result["leakage"]:
        assert verify.within(x["value"], kit_leak[x["when"]], verify.REL), (x, kit_leak)


@pytest.mark.parametrize("where, passes", ((0.98, True), (1.02, False)), ids=("inside", "past"))
@pytest.mark.parametrize("side", (1, -1), ids=("above", "below"))
@pytest.mark.parametrize("ref, rel, floor", ((3.0, 0.15, 0), (0.047, 0.05, 0.002), (1.0, 0.05, 0.002)),
                         ids=("15 % kit gate", "2 ps floor", "5 %"))
def test_within_limits(ref, rel, floor, side, where, passes):
    limit = max(rel * ref, floor)
    assert verify.within(ref + side * where * limit, ref, rel, floor) == passes


def test_cli_bad_library_name_one_line(tmp_path):
    import subprocess
    import sys
    from trimlag import ROOT
    proc = subprocess.run([sys.executable, "-m", "trimlag.verify", str(tmp_path / "x.lib")],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0 and proc.stderr.strip().count("\n") == 0
    assert "not named after a corner" in proc.stderr
