# Rule table loader

import json
import math
import os
import tomllib
from pathlib import Path

from dotgen import ROOT

DEFAULT_PATH = ROOT / "rules" / "sg13g2.toml"
DECK = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

REQUIRED = {
    "rules": (
        "Act_a", "Act_b", "Act_c", "Act_d",
        "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
        "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
        "M1_a", "M1_b", "M1_c1", "M1_d",
        "V1_a", "V1_c", "V1_c1",
        "NW_c", "NW_d", "NW_e", "NW_f",
        "pSD_c", "pSD_d", "pSD_d1", "pSD_i", "pSD_j",
    ),
    "layers": (
        "Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_text",
        "pSD", "NWell", "prBoundary",
    ),
    "row": (
        "height", "site", "rail_width", "tap_activ_half", "tap_pitch", "tap_first",
        "nwell_outside", "nwell_bottom", "nwell_top", "psd_outside", "psd_tap_half", "psd_top",
        "boundary", "pin", "metal2_pitch", "via1_pad_length", "via1_pad_width",
    ),
    "drawing": (
        "nmos_bottom", "pmos_top", "nmos_row_width", "pmos_row_width",
        "nmos_finger_max", "pmos_finger_max",
    ),
}

# Areas are in um2, so they are not held to the length grid.
AREA_RULES = ("Act_d", "Gat_e", "M1_d")

ROW_LAYERS = ("boundary", "pin")

TOLERANCE = 1e-9


class RuleError(ValueError):
    pass


class Rules:
    def __init__(self, path, pdk_root, kit, grid, rules, layers, row, drawing):
        self.path = Path(path)
        self.pdk_root = Path(pdk_root)
        self.kit = kit
        self.grid = grid
        self._sections = {"rules": rules, "layers": layers, "row": row, "drawing": drawing}

    def _get(self, section, name):
        values = self._sections[section]
        if name not in values:
            raise RuleError(f"{self.path}: [{section}] has no {name}")
        return values[name]

    def rule(self, name):
        return float(self._get("rules", name))

    def row(self, name):
        value = self._get("row", name)
        return tuple(value) if name in ROW_LAYERS else float(value)

    def layer(self, name):
        return tuple(self._get("layers", name))

    def drawing(self, name):
        return float(self._get("drawing", name))

    def rule_names(self):
        return list(self._sections["rules"])

    @property
    def kit_path(self):
        return self.pdk_root / self.kit


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _check_length(path, where, value, grid, area=False):
    if not _is_number(value):
        raise RuleError(f"{path}: {where} must be a number, not {value!r}")
    if value < 0:
        raise RuleError(f"{path}: {where} is {value}, which may not be negative")
    if not area and not _on_grid(value, grid):
        raise RuleError(f"{path}: {where} is {value}, off the {grid} um grid")
    return float(value)


def _check_layer(path, where, value):
    good = (isinstance(value, list) and len(value) == 2
            and all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in value))
    if not good:
        raise RuleError(f"{path}: {where} must be a [layer, datatype] pair, not {value!r}")
    return tuple(value)


def _section(path, table, name):
    if name not in table:
        raise RuleError(f"{path}: section [{name}] is missing")
    section = table[name]
    if not isinstance(section, dict):
        raise RuleError(f"{path}: [{name}] must be a table, not {section!r}")
    for key in REQUIRED[name]:
        if key not in section:
            raise RuleError(f"{path}: [{name}] {key} is missing")
    return section


def load(path=None, pdk_root=None):
    path = Path(path) if path is not None else DEFAULT_PATH

    # read and parse
    try:
        text = path.read_bytes()
    except FileNotFoundError:
        raise RuleError(f"{path}: rule table not found") from None
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table ({error.strerror})") from None
    try:
        table = tomllib.loads(text.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"{path}: not valid TOML ({error})") from None

    # kit and grid
    kit = table.get("kit")
    if not isinstance(kit, str) or not kit:
        raise RuleError(f"{path}: kit must name the process kit folder, not {kit!r}")
    grid = table.get("grid")
    if not _is_number(grid) or grid <= 0:
        raise RuleError(f"{path}: grid must be a positive number, not {grid!r}")
    grid = float(grid)

    # find the kit
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError(f"{path}: kit {kit!r} cannot be found because PDK_ROOT is not set")
    pdk_root = Path(pdk_root)
    if not (pdk_root / kit).is_dir():
        raise RuleError(f"{path}: kit {kit!r} is not a folder under PDK_ROOT {pdk_root}")

    # check the sections
    rules = {}
    for name, value in _section(path, table, "rules").items():
        rules[name] = _check_length(path, f"[rules] {name}", value, grid, area=name in AREA_RULES)

    layers = {}
    for name, value in _section(path, table, "layers").items():
        layers[name] = _check_layer(path, f"[layers] {name}", value)

    row = {}
    for name, entry in _section(path, table, "row").items():
        where = f"[row.{name}]"
        if not isinstance(entry, dict):
            raise RuleError(f"{path}: {where} must be a table with value and source")
        if "value" not in entry:
            raise RuleError(f"{path}: {where} value is missing")
        source = entry.get("source")
        if not isinstance(source, str) or not source.strip():
            raise RuleError(f"{path}: {where} source is missing, so the value cannot be traced to the kit")
        if name in ROW_LAYERS:
            row[name] = _check_layer(path, f"{where} value", entry["value"])
        else:
            row[name] = _check_length(path, f"{where} value", entry["value"], grid)

    drawing = {}
    for name, value in _section(path, table, "drawing").items():
        drawing[name] = _check_length(path, f"[drawing] {name}", value, grid)

    return Rules(path, pdk_root, kit, grid, rules, layers, row, drawing)


def compare_with_kit(rules):
    deck = rules.kit_path / DECK
    try:
        kit_rules = json.loads(deck.read_text())["drc_rules"]
    except FileNotFoundError:
        raise RuleError(f"{deck}: the kit's DRC rule file is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"{deck}: cannot read the kit's DRC rule file ({error})") from None
    except (KeyError, TypeError):
        raise RuleError(f"{deck}: the kit's DRC rule file has no drc_rules table") from None
    if not isinstance(kit_rules, dict):
        raise RuleError(f"{deck}: drc_rules is not a table")

    # compare each rule by name
    mismatches = []
    for name in rules.rule_names():
        value = rules.rule(name)
        kit_value = kit_rules.get(name)
        if not _is_number(kit_value) or abs(kit_value - value) > TOLERANCE:
            mismatches.append((name, value, kit_value))
    return mismatches
