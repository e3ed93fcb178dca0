# ======================================================================
# rules.py   Loader of the SKY130 rule table
# ======================================================================

import dataclasses
import pathlib
import tomllib

TABLE = pathlib.Path(__file__).resolve().parent.parent / "rules" / "sky130.toml"

DECKS = ("klayout", "magic", "periphery")

# Names that stand for a layer seen through another one
DERIVED = {
    "gate":      ("poly", "diff"),
    "polylicon": ("licon1", "poly"),
    "ndiff":     ("diff", "nsdm"),
    "pdiff":     ("diff", "psdm"),
    "ntap":      ("tap", "nsdm"),
    "ptap":      ("tap", "psdm"),
}

# What the generators read; a table without any of these is refused
REQUIRED = {
    "layer": ["nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2",
              "nsdm", "psdm", "hvtp", "npc", "prboundary", "nwell_label", "pwell_label",
              "li1_label", "met1_label", "nwell_pin", "pwell_pin", "met1_pin"],
    "cut": ["licon1", "mcon", "via"],
    "width": ["nwell", "diff", "tap", "poly", "li1", "met1", "met2", "nsdm", "psdm", "hvtp", "npc"],
    "space": ["nwell", "diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2",
              "nsdm", "psdm", "hvtp", "npc"],
    "separation": ["poly.diff", "poly.tap", "licon1.gate", "polylicon.diff", "polylicon.psdm",
                   "licon1.npc", "npc.gate", "ndiff.nwell", "ptap.nwell"],
    "enclosure": ["diff.licon1", "tap.licon1", "poly.licon1", "li1.licon1", "met1.mcon",
                  "met1.via", "met2.via", "li1.mcon", "npc.licon1", "nwell.pdiff",
                  "nwell.ntap", "nsdm.diff", "psdm.diff", "hvtp.pdiff"],
    "extension": ["poly.diff", "diff.poly"],
    "area": ["li1", "met1", "met2", "tap"],
    "device": ["nfet_01v8", "pfet_01v8_hvt"],
}

ROW_KEYS = {
    "site_name": str, "site_width": float, "height": float, "rail_width": float,
    "li1_rail_width": float, "track_offset": float, "track_pitch": float,
    "pin_tracks": list, "grid_offset": float, "grid_pitch": float,
    "nwell_bottom": float, "nwell_overhang": float, "implant_split": float,
}

DEVICE_KEYS = {"well": str, "implant": str, "threshold": str, "w_min": float, "l_min": float}

# Fields of a rule entry in each section: (needed, optional)
FIELDS = {
    "cut":        ({"rule", "deck", "size"}, set()),
    "width":      ({"rule", "deck", "min"}, set()),
    "space":      ({"rule", "deck", "min", "preferred"}, set()),
    "separation": ({"rule", "deck", "min", "preferred"}, set()),
    "enclosure":  ({"rule", "deck", "min"}, {"one_way_rule", "one_way"}),
    "extension":  ({"rule", "deck", "min", "preferred"}, set()),
    "area":       ({"rule", "deck", "min"}, set()),
}


class RuleError(Exception):
    """The rule table is missing, garbled or incomplete."""


@dataclasses.dataclass(frozen=True)
class Rule:
    key: str
    rule: str
    deck: str
    min: float = 0.0
    preferred: float | None = None
    size: float | None = None
    one_way: float | None = None
    one_way_rule: str | None = None


@dataclasses.dataclass(frozen=True)
class Row:
    site_name: str
    site_width: float
    height: float
    rail_width: float
    li1_rail_width: float
    track_offset: float
    track_pitch: float
    pin_tracks: tuple
    grid_offset: float
    grid_pitch: float
    nwell_bottom: float
    nwell_overhang: float
    implant_split: float

    def track(self, k):
        return self.track_offset + k * self.track_pitch

    def column(self, k):
        return self.grid_offset + k * self.grid_pitch


class Rules:
    def __init__(self, data, source="rule table"):
        self.source = source
        self.data = data
        self.dbu = _number(data, "grid", "dbu", source)
        self.grid = _number(data, "grid", "manufacturing", source)
        self._layers = {}
        self._rules = {}
        self._check()

    # Access

    def layer(self, name):
        if name not in self._layers:
            raise RuleError(f"{self.source}: unknown layer '{name}'")
        return self._layers[name]

    def nm(self, um):
        return int(round(um / self.dbu))

    def get(self, section, key):
        try:
            return self._rules[section, key]
        except KeyError:
            raise RuleError(f"{self.source}: no rule '{section}.{key}'") from None

    def cut(self, layer):
        return self.get("cut", layer)

    def width(self, layer):
        return self.get("width", layer)

    def space(self, layer):
        return self.get("space", layer)

    def separation(self, a, b):
        return self.get("separation", f"{a}.{b}")

    def enclosure(self, outer, inner):
        return self.get("enclosure", f"{outer}.{inner}")

    def extension(self, a, b):
        return self.get("extension", f"{a}.{b}")

    def area(self, layer):
        return self.get("area", layer)

    def device(self, kind):
        if kind not in self.devices:
            raise RuleError(f"{self.source}: unknown device '{kind}'")
        return self.devices[kind]

    def rules(self):
        return list(self._rules.values())

    def keys(self):
        return set(self._rules)

    # Checks

    def _check(self):
        layers = self.data.get("layer")
        if not isinstance(layers, dict):
            raise RuleError(f"{self.source}: missing key 'layer'")
        for name, value in layers.items():
            if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, int) and v >= 0 for v in value)):
                raise RuleError(f"{self.source}: layer '{name}' must be [layer, datatype]")
            self._layers[name] = tuple(value)
        for section, keys in REQUIRED.items():
            if not isinstance(self.data.get(section), dict):
                raise RuleError(f"{self.source}: missing key '{section}'")
            for key in keys:
                if key not in self.data[section]:
                    raise RuleError(f"{self.source}: missing key '{section}.{key}'")
        for section in FIELDS:
            for key, entry in self.data[section].items():
                self._rules[section, key] = self._entry(section, key, entry)
        self.devices = {kind: self._device(kind, entry) for kind, entry in self.data["device"].items()}
        self.row = self._row()

    def _known(self, name, where):
        parts = DERIVED.get(name, (name,))
        for part in parts:
            if part not in self._layers:
                raise RuleError(f"{self.source}: unknown layer '{name}' in '{where}'")

    def _entry(self, section, key, entry):
        where = f"{section}.{key}"
        if not isinstance(entry, dict):
            raise RuleError(f"{self.source}: '{where}' must be a table")
        needed, optional = FIELDS[section]
        for field in sorted(needed - set(entry)):
            raise RuleError(f"{self.source}: missing key '{where}.{field}'")
        for field in sorted(set(entry) - needed - optional):
            raise RuleError(f"{self.source}: unknown key '{where}.{field}'")
        for name in key.split("."):
            self._known(name, where)
        if len(key.split(".")) != (2 if section in ("separation", "enclosure", "extension") else 1):
            raise RuleError(f"{self.source}: '{where}' names the wrong number of layers")
        if entry["deck"] not in DECKS:
            raise RuleError(f"{self.source}: '{where}.deck' must be one of {', '.join(DECKS)}")
        values = {field: entry[field] for field in ("min", "preferred", "size", "one_way") if field in entry}
        for field, value in values.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
                raise RuleError(f"{self.source}: '{where}.{field}' must be a length of 0 or more")
            if section != "area" and not _on_grid(value, self.grid):
                raise RuleError(f"{self.source}: '{where}.{field}' = {value} is off the {self.grid} um grid")
        if "preferred" in values and values["preferred"] < values["min"]:
            raise RuleError(f"{self.source}: '{where}.preferred' lies below its minimum")
        if ("one_way" in entry) != ("one_way_rule" in entry):
            raise RuleError(f"{self.source}: '{where}' needs both one_way and one_way_rule")
        return Rule(key=where, rule=str(entry["rule"]), deck=entry["deck"],
                    min=float(values.get("min", values.get("size", 0.0))),
                    preferred=_float(values.get("preferred")), size=_float(values.get("size")),
                    one_way=_float(values.get("one_way")), one_way_rule=entry.get("one_way_rule"))

    def _device(self, kind, entry):
        where = f"device.{kind}"
        if not isinstance(entry, dict):
            raise RuleError(f"{self.source}: '{where}' must be a table")
        for field, kind_of in DEVICE_KEYS.items():
            if field not in entry:
                raise RuleError(f"{self.source}: missing key '{where}.{field}'")
            if not isinstance(entry[field], (int, float) if kind_of is float else kind_of):
                raise RuleError(f"{self.source}: '{where}.{field}' has the wrong type")
        for field in sorted(set(entry) - set(DEVICE_KEYS)):
            raise RuleError(f"{self.source}: unknown key '{where}.{field}'")
        for layer in (entry["well"], entry["implant"], entry["threshold"]):
            if layer and layer != "pwell":
                self._known(layer, where)
        return dict(entry)

    def _row(self):
        row = self.data.get("row")
        if not isinstance(row, dict):
            raise RuleError(f"{self.source}: missing key 'row'")
        values = {}
        for field, kind_of in ROW_KEYS.items():
            if field not in row:
                raise RuleError(f"{self.source}: missing key 'row.{field}'")
            value = row[field]
            if kind_of is float:
                if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                    raise RuleError(f"{self.source}: 'row.{field}' must be a positive length")
                if not _on_grid(value, self.grid):
                    raise RuleError(f"{self.source}: 'row.{field}' = {value} is off the {self.grid} um grid")
                value = float(value)
            elif not isinstance(value, kind_of):
                raise RuleError(f"{self.source}: 'row.{field}' has the wrong type")
            values[field] = value
        for field in sorted(set(row) - set(ROW_KEYS)):
            raise RuleError(f"{self.source}: unknown key 'row.{field}'")
        tracks = values["pin_tracks"]
        if len(tracks) != 2 or not all(isinstance(k, int) for k in tracks) or tracks[0] >= tracks[1]:
            raise RuleError(f"{self.source}: 'row.pin_tracks' must be [first, last]")
        values["pin_tracks"] = tuple(tracks)
        return Row(**values)


def _number(data, section, key, source):
    value = data.get(section, {}).get(key) if isinstance(data.get(section), dict) else None
    if value is None:
        raise RuleError(f"{source}: missing key '{section}.{key}'")
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise RuleError(f"{source}: '{section}.{key}' must be a positive number")
    return float(value)


def _float(value):
    return None if value is None else float(value)


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def load(path=TABLE):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: garbled rule table: {error}") from None
    return Rules(data, str(path))
