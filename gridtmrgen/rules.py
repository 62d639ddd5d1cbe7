# Row template rules
import json
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Bounded:
    value: float
    rules: tuple
    reason: str


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuleError(f"{path} does not exist")
    return path


def kit_rules():
    path = kit_root() / RULE_JSON
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the kit's rule values from {path}: {error}") from None
    values = {name.replace("_", "."): float(value) for name, value in table.items()
              if isinstance(value, (int, float, str)) and _is_number(value)}

    # Metal2 to Metal5 share the Mn rules, which the deck reports as M2.a and so on
    for name, value in list(values.items()):
        if name.startswith("Mn."):
            for n in range(2, 6):
                values[f"M{n}.{name[3:]}"] = value
    return values


def _is_number(value):
    try:
        float(value)
    except ValueError:
        return False
    return True


# Bounds each value must keep, from the kit rules it cites
def _limits(rules, kit):
    def k(name):
        return kit[name]

    nmos_w = rules["devices.nmos_w"].value
    pmos_w = rules["devices.pmos_w"].value
    height = rules["row.height"].value
    rail = rules["rails.width"].value
    edge = rules["wells.nwell_edge"].value
    return {
        "row.site_width": [(">=", k("M2.a") + k("M2.b"), "M2.a + M2.b")],
        "row.m1_pitch": [(">=", k("M1.a") + k("M1.b"), "M1.a + M1.b")],
        "row.height": [(">=", 2 * rail + nmos_w + pmos_w + k("NW.c1") + k("NW.d1"),
                        "two rails, both device widths, NW.c1 and NW.d1")],
        "rails.width": [(">=", k("M1.a"), "M1.a")],
        "tracks.m2_pitch": [(">=", k("M2.a") + k("M2.b"), "M2.a + M2.b")],
        "tracks.m2_offset": [],
        "wells.nwell_edge": [(">=", rail + nmos_w + k("NW.d1"), "rail, NFET width and NW.d1"),
                             ("<=", height - rail - pmos_w - k("NW.c1"), "height less rail, PFET width and NW.c1")],
        "wells.psd_edge": [(">=", rail + nmos_w + k("pSD.j1"), "rail, NFET width and pSD.j1"),
                           ("<=", edge + k("NW.c1") - k("pSD.c"), "NWell edge, NW.c1 less pSD.c")],
        "wells.tgo_enclosure": [(">=", k("TGO.a"), "TGO.a")],
        "devices.l": [(">=", max(k("Gat.a3"), k("Gat.a4")), "Gat.a3 and Gat.a4")],
        "devices.nmos_w": [(">=", k("Cnt.a") + 2 * k("Cnt.c"), "Cnt.a + 2 Cnt.c")],
        "devices.pmos_w": [(">=", k("Cnt.a") + 2 * k("Cnt.c"), "Cnt.a + 2 Cnt.c")],
        "ties.max_distance": [("<=", min(k("LU.a"), k("LU.b")), "LU.a and LU.b"), (">", 0.0, "zero")],
        "tmr.copy_spacing": [(">", 0.0, "zero")],
    }


BOUNDED = ("row.site_width", "row.m1_pitch", "row.height", "rails.width", "tracks.m2_pitch",
           "tracks.m2_offset", "wells.nwell_edge", "wells.psd_edge", "wells.tgo_enclosure",
           "devices.l", "devices.nmos_w", "devices.pmos_w", "ties.max_distance",
           "tmr.copy_spacing")
PLAIN = ("version", "kit", "grid", "row.site", "row.m1_tracks", "rails.layer", "tracks.pin_layer",
         "wells.digibnd", "wells.digibnd_reason", "devices.nmos", "devices.pmos", "ties.policy")


class Rules:
    def __init__(self, path, plain, bounded):
        self.path = path
        self.plain = plain
        self.bounded = bounded

    def __getitem__(self, key):
        if key in self.bounded:
            return self.bounded[key].value
        return self.plain[key]

    def cited(self, key):
        return self.bounded[key]


def _lookup(table, key, path):
    node = table
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise RuleError(f"{path}: missing key {key}")
        node = node[part]
    return node


def load(path="rules/hv33.toml"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RuleError(f"{path}: rule file not found") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not valid TOML: {error}") from None

    # plain keys
    plain = {key: _lookup(table, key, path) for key in PLAIN}
    if plain["kit"] != KIT:
        raise RuleError(f"{path}: kit {plain['kit']!r} is not on this machine; the library is drawn for {KIT}")
    if not isinstance(plain["version"], int) or plain["version"] < 1:
        raise RuleError(f"{path}: version must be a whole number from 1")
    for key in ("devices.nmos", "devices.pmos"):
        if plain[key] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            raise RuleError(f"{path}: {key} = {plain[key]!r} is not an HV device of the kit")

    # bounded keys
    kit = kit_rules()
    bounded = {}
    for key in BOUNDED:
        entry = _lookup(table, key, path)
        if not isinstance(entry, dict) or not {"value", "rules", "reason"} <= entry.keys():
            raise RuleError(f"{path}: {key} must be a table of value, rules and reason")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{path}: {key}.value must be a number")
        if not entry["reason"].strip():
            raise RuleError(f"{path}: {key} has no reason")
        for name in entry["rules"]:
            if name not in kit:
                raise RuleError(f"{path}: {key} cites {name}, which the kit's rule deck does not have")
        bounded[key] = Bounded(float(value), tuple(entry["rules"]), entry["reason"])

    rules = Rules(path, plain, bounded)
    _check(rules, kit)
    return rules


def _off_grid(value, grid):
    return abs(value / grid - round(value / grid)) > 1e-6


def _check(rules, kit):
    path = rules.path
    grid = rules["grid"]
    if not math.isclose(grid, kit["grid"]):
        raise RuleError(f"{path}: grid {grid} differs from the kit's {kit['grid']}")
    for key, bounded in rules.bounded.items():
        if _off_grid(bounded.value, grid):
            raise RuleError(f"{path}: {key} = {bounded.value} is off the {grid} um grid")

    limits = _limits(rules.bounded, kit)
    for key, checks in limits.items():
        value = rules[key]
        for sense, limit, words in checks:
            ok = {">=": value >= limit - 1e-9, "<=": value <= limit + 1e-9, ">": value > limit}[sense]
            if not ok:
                raise RuleError(f"{path}: {key} = {value} is past the kit limit {sense} {limit:.3f} ({words})")

    tracks = rules["row.m1_tracks"]
    if not math.isclose(rules["row.height"], tracks * rules["row.m1_pitch"]):
        raise RuleError(f"{path}: row.height {rules['row.height']} is not {tracks} Metal1 tracks")
    if _off_grid(rules["row.site_width"], grid) or not math.isclose(rules["tracks.m2_pitch"], rules["row.site_width"]):
        raise RuleError(f"{path}: the site width must equal the Metal2 pitch")
    if not math.isclose(rules["tracks.m2_offset"], rules["tracks.m2_pitch"] / 2):
        raise RuleError(f"{path}: tracks.m2_offset must be half the Metal2 pitch")


# Cell parameters
PARAMS = {
    "ggf.line_nmos": int,
    "ggf.line_pmos": int,
    "tmr.copy_spacing": float,
    "ttmr_tight.line": "stages",
    "ttmr_slow.line": "stages",
}


def _stages(path, key, value):
    """Two stages of [NFETs, PFETs] in series, each at least 1, and optionally the gate columns."""
    words = f"{path}: {key}.value must be two stages of [NFETs, PFETs] or [NFETs, PFETs, columns], each at least 1"
    shape = (isinstance(value, list) and len(value) == 2
             and all(isinstance(stage, list) and len(stage) in (2, 3) for stage in value))
    if not shape or not all(isinstance(depth, int) and not isinstance(depth, bool) and depth >= 1
                            for stage in value for depth in stage):
        raise RuleError(words)
    stages = tuple((stage[0], stage[1], stage[2] if len(stage) == 3 else max(stage[:2])) for stage in value)
    if any(columns < max(nmos, pmos) for nmos, pmos, columns in stages):
        raise RuleError(f"{path}: {key}: a stage needs at least as many gate columns as its deeper stack")
    return stages


def load_params(path="rules/cells.toml", grid=0.005):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: parameter file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not valid TOML: {error}") from None
    params = {"version": _lookup(table, "version", path)}
    for key, kind in PARAMS.items():
        entry = _lookup(table, key, path)
        if not isinstance(entry, dict) or not {"value", "reason"} <= entry.keys():
            raise RuleError(f"{path}: {key} must be a table of value and reason")
        if not str(entry["reason"]).strip():
            raise RuleError(f"{path}: {key} has no reason")
        value = entry["value"]
        if kind == "stages":
            params[key] = _stages(path, key, value)
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise RuleError(f"{path}: {key}.value must be {'a whole number' if kind is int else 'a number'}")
        if value <= 0:
            raise RuleError(f"{path}: {key} = {value} must be above zero")
        if kind is float and _off_grid(value, grid):
            raise RuleError(f"{path}: {key} = {value} is off the {grid} um grid")
        params[key] = kind(value)
    return params
