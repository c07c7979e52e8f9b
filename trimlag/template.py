"""The row template table (template/template.tsv): read, checked, derived figures."""
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import ROOT
from .errors import FlowError

TABLE = ROOT / "template" / "template.tsv"
MAX_TRACKS = 8
NUMBERS = ("site_width", "track_pitch", "row_height", "rail_width", "nwell_y", "psd_y",
           "tap_psd_y", "tap_distance", "gate_length")


@dataclass(frozen=True)
class Template:
    library: str
    site_name: str
    site_width: float
    track_pitch: float
    row_height: float
    rail_width: float
    pin_tracks: tuple
    nwell_y: float
    psd_y: float
    tap_psd_y: float
    tap_distance: float
    gate_length: float

    @property
    def tracks(self) -> int:
        return round(self.row_height / self.track_pitch)

    def pin_track_y(self):
        return [n * self.track_pitch for n in self.pin_tracks]


def read_rows(text: str, source: str) -> dict:
    """{name: value} of a name<TAB>value<TAB>meaning table; '#' lines are comments. A row
    of another number of columns, an empty column or a name of more than one word (a line
    cut short, a tab lost) is a FlowError naming the line."""
    fields = {}
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = raw.split("\t")
        if len(parts) != 3 or not all(p.strip() for p in parts) or len(parts[0].split()) != 1:
            raise FlowError(f"{source}:{lineno}: malformed row (want name<TAB>value<TAB>meaning)")
        name = parts[0].strip()
        if name in fields:
            raise FlowError(f"{source}:{lineno}: field '{name}' given twice")
        fields[name] = parts[1].strip()
    return fields


def parse(text: str, source: str = "template") -> Template:
    fields = read_rows(text, source)
    want = list(Template.__dataclass_fields__)
    for name in want:
        if name not in fields:
            raise FlowError(f"{source}: field '{name}' is missing")
    unknown = [name for name in fields if name not in want]
    if unknown:
        raise FlowError(f"{source}: field '{unknown[0]}' is not a field of the template")
    values = {"library": fields["library"], "site_name": fields["site_name"]}
    for name in NUMBERS:
        try:
            values[name] = float(fields[name])
        except ValueError:
            raise FlowError(f"{source}: field '{name}' is not a number: {fields[name]!r}") from None
        if values[name] <= 0:
            raise FlowError(f"{source}: field '{name}' must be positive")
    try:
        values["pin_tracks"] = tuple(int(t) for t in fields["pin_tracks"].split())
    except ValueError:
        raise FlowError(f"{source}: field 'pin_tracks' must be whole track numbers") from None
    t = Template(**values)
    ratio = t.row_height / t.track_pitch
    if abs(ratio - round(ratio)) > 1e-6:
        raise FlowError(f"{source}: field 'row_height' is not a whole number of tracks")
    if t.tracks > MAX_TRACKS:
        raise FlowError(f"{source}: field 'row_height' has {t.tracks} tracks, more than {MAX_TRACKS}")
    if not t.pin_tracks or min(t.pin_tracks) < 1 or max(t.pin_tracks) >= t.tracks:
        raise FlowError(f"{source}: field 'pin_tracks' must lie strictly between the rails")
    if len(set(t.pin_tracks)) != len(t.pin_tracks):
        raise FlowError(f"{source}: field 'pin_tracks' names a track twice")
    if not 0 < t.nwell_y < t.row_height:
        raise FlowError(f"{source}: field 'nwell_y' must lie inside the row")
    if not 0 < t.psd_y < t.row_height:
        raise FlowError(f"{source}: field 'psd_y' must lie inside the row")
    if not t.psd_y < t.tap_psd_y < t.row_height:
        raise FlowError(f"{source}: field 'tap_psd_y' must lie between psd_y and the top edge")
    return t


@lru_cache
def load(path: Path = TABLE) -> Template:
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise FlowError(f"template table unreadable: {exc}") from None
    return parse(text, str(path))
