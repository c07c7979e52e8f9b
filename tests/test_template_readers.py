"""The row template's reader fails closed (trimlag/template.py): template/template.tsv
removed, cut short, with a line garbled, a field unknown or a pin track named twice is one
FlowError line naming the file. The pin tracks' bounds (strictly between the rails) hold
by value: tracks given in either order pass or fail alike, and the pin track heights keep
the order given."""
import pytest

from trimlag import template
from trimlag.errors import FlowError
from oneline import one_line


def with_field(name, value, text=None):
    text = text if text is not None else template.TABLE.read_text()
    lines = [f"{name}\t{value}\tedited" if line.startswith(name + "\t") else line
             for line in text.splitlines()]
    assert lines != text.splitlines()
    return "\n".join(lines) + "\n"


def test_removed_template_is_one_line(tmp_path):
    with pytest.raises(FlowError) as err:
        template.load.__wrapped__(tmp_path / "template.tsv")
    one_line(err, "template table unreadable", "template.tsv")


@pytest.mark.parametrize("edit, needle", [
    (lambda t: t[: t.index("nwell_y")], "field 'nwell_y' is missing"),
    (lambda t: t[: t.index("pin_tracks") + 13], "malformed row"),
    (lambda t: t.replace("rail_width\t0.28", "rail_width 0.28"), "malformed row"),
    (lambda t: t.replace("track_pitch\t0.42", "track_pitch\t0.4x2"), "'track_pitch' is not a number"),
    (lambda t: t.replace("row_height\t", "row_heigth\t"), "field 'row_height' is missing"),
    (lambda t: t + "rows_height\t3.36\ta field no reader takes\n", "'rows_height' is not a field"),
    (lambda t: t + "site_width\t0.48\tagain\n", "field 'site_width' given twice"),
], ids=["cut-at-a-line", "cut-mid-line", "tab-lost", "number-garbled", "name-garbled",
        "unknown-field", "field-twice"])
def test_damaged_template_is_one_line(tmp_path, edit, needle):
    path = tmp_path / "template.tsv"
    path.write_text(edit(template.TABLE.read_text()))
    with pytest.raises(FlowError) as err:
        template.load.__wrapped__(path)
    one_line(err, str(path), needle)


@pytest.mark.parametrize("tracks", ["2 5", "5 2", "1 7", "7 1", "3"])
def test_pin_tracks_between_the_rails_pass_in_either_order(tracks):
    t = template.parse(with_field("pin_tracks", tracks))
    given = [int(x) for x in tracks.split()]
    assert list(t.pin_tracks) == given
    assert t.pin_track_y() == pytest.approx([n * t.track_pitch for n in given])
    assert 0 < min(t.pin_track_y()) and max(t.pin_track_y()) < t.row_height


@pytest.mark.parametrize("tracks", ["0 5", "5 0", "3 8", "8 3", "8 0", "0 8", "9 2", "2 -1"])
def test_pin_track_on_or_past_a_rail_fails_in_either_order(tracks):
    with pytest.raises(FlowError) as err:
        template.parse(with_field("pin_tracks", tracks))
    one_line(err, "'pin_tracks' must lie strictly between the rails")


@pytest.mark.parametrize("tracks", ["3 3", "2 5 2"])
def test_pin_track_named_twice_fails(tracks):
    with pytest.raises(FlowError) as err:
        template.parse(with_field("pin_tracks", tracks))
    one_line(err, "'pin_tracks' names a track twice")
