"""Loader of the rule table and cell template."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "rules" / "sky130_thick.toml"
KINDS = {"width", "space", "enclosure", "extension", "area"}
RULE_KEYS = {"name", "layer", "kind", "kit", "relaxed", "about"}
GRID = 0.005
# Every rule the table must hold, in table order
RULES = (
    "diff/tap.14", "diff/tap.15a", "diff/tap.3", "diff/tap.15b", "diff/tap.1", "poly.13", "poly.2", "poly.7",
    "poly.8", "poly.4", "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.11", "licon.14",
    "licon.9", "licon.4", "npc.1", "npc.4", "li.1", "li.3", "li.5", "li.6", "ct.1", "ct.2", "m1.1", "m1.2", "m1.4",
    "m1.5", "m1.6", "via.1a", "via.2", "via.4a", "via.5a", "m2.1", "m2.2", "m2.4", "m2.5", "m2.6", "nwell.1",
    "nwell.8", "diff/tap.17", "diff/tap.16", "diff/tap.20", "diff/tap.19", "nsdm.2", "nsdm.1", "psdm.2", "psdm.1",
    "nsd.5a", "hvi.1", "hvi.2a", "hvntm.1", "hvntm.2", "hvntm.3",
)


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    kind: str
    kit: float
    relaxed: float
    about: str


@dataclass(frozen=True)
class Template:
    height: float
    site_width: float
    met1_pitch: float
    met1_offset: float
    vertical_pitch: float
    vertical_offset: float
    rail_width: float
    n_row_bottom: float
    n_row_width: float
    p_row_top: float
    p_row_width: float
    gate_pitch: float
    gate_band_bottom: float
    npc_bottom: float
    npc_top: float
    nwell_edge: float
    nwell_top: float
    nsdm_top: float
    psdm_bottom: float
    hvntm_top: float
    diff_edge_margin: float
    tap_pitch: float
    tap_reach: float
    gap_tracks: tuple
    n_row_tracks: tuple
    p_row_tracks: tuple
    stack_li1_length: float
    stack_met1_length: float
    stack_met1_width: float

    @property
    def n_row_top(self):
        return self.n_row_bottom + self.n_row_width

    @property
    def p_row_bottom(self):
        return self.p_row_top - self.p_row_width

    def track_y(self, k):
        return round(self.met1_offset + self.met1_pitch * k, 4)


class Rules:
    def __init__(self, rules, template, path):
        self.by_name = {rule.name: rule for rule in rules}
        self.template = template
        self.path = path

    def __getitem__(self, name):
        try:
            return self.by_name[name]
        except (KeyError, TypeError):
            raise RuleError(f"{self.path}: no rule {name!r} in the table") from None

    def relaxed(self, name):
        return self[name].relaxed

    def kit(self, name):
        return self[name].kit

    def __iter__(self):
        return iter(self.by_name.values())


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{where}: not a number: {value!r}")
    return float(value)


def _rule(entry, index, path):
    where = f"{path}: rule {index + 1}"
    if not isinstance(entry, dict):
        raise RuleError(f"{where}: not a table")
    if unknown := set(entry) - RULE_KEYS:
        raise RuleError(f"{where}: unknown keys {sorted(unknown)}")
    if missing := RULE_KEYS - set(entry):
        raise RuleError(f"{where}: missing keys {sorted(missing)}")
    where = f"{path}: rule {entry['name']}"
    for key in ("name", "layer", "about"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise RuleError(f"{where}: {key} must be a non-empty string")
    if not isinstance(entry["kind"], str) or entry["kind"] not in KINDS:
        raise RuleError(f"{where}: unknown kind {entry['kind']!r}")
    kit, relaxed = _number(entry["kit"], where), _number(entry["relaxed"], where)
    if kit <= 0:
        raise RuleError(f"{where}: kit minimum {kit} is not positive")
    if relaxed < kit:
        raise RuleError(f"{where}: relaxed value {relaxed} is under the kit minimum {kit}")
    if entry["kind"] != "area":
        for value in (kit, relaxed):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise RuleError(f"{where}: {value} is off the {GRID} um grid")
    return Rule(entry["name"], entry["layer"], entry["kind"], kit, relaxed, entry["about"])


def _template(table, path):
    if not isinstance(table, dict):
        raise RuleError(f"{path}: no [template] table")
    names = [field for field in Template.__dataclass_fields__]
    if unknown := set(table) - set(names):
        raise RuleError(f"{path}: unknown template rows {sorted(unknown)}")
    if missing := set(names) - set(table):
        raise RuleError(f"{path}: missing template rows {sorted(missing)}")
    values = {}
    for name in names:
        value = table[name]
        if name.endswith("_tracks"):
            if not isinstance(value, list) or not value or not all(isinstance(k, int) and not isinstance(k, bool) for k in value):
                raise RuleError(f"{path}: template row {name} must be a list of track numbers")
            values[name] = tuple(value)
        else:
            values[name] = _number(value, f"{path}: template row {name}")
    return Template(**values)


def template_faults(rules, template):
    """Template rows that break a rule of the table: a list of plain lines."""
    t, r = template, rules.relaxed
    faults = []

    def need(ok, text):
        if not ok:
            faults.append(text)

    eps = 1e-6
    need(abs(t.height - 11 * t.met1_pitch) < eps, f"height {t.height} is not 11 met1 tracks of {t.met1_pitch}")
    need(abs(t.met1_offset - t.met1_pitch / 2) < eps, "met1_offset must be half the met1 pitch")
    need(abs(t.vertical_offset - t.vertical_pitch / 2) < eps, "vertical_offset must be half the vertical pitch")
    need(abs(t.gate_pitch / t.site_width - round(t.gate_pitch / t.site_width)) < eps, "gate_pitch is no whole number of sites")
    need(t.gate_pitch + eps >= r("poly.13") + 2 * r("licon.11") + r("licon.1"), "gate_pitch breaks poly.13 + 2 licon.11 + licon.1")
    need(t.gate_pitch - r("poly.13") + eps >= r("poly.2"), "gate_pitch breaks poly.2")
    need(t.rail_width + eps >= max(r("li.1"), r("m1.1")), "rail_width breaks li.1 or m1.1")
    need(t.n_row_width + eps >= r("diff/tap.14"), "n_row_width breaks diff/tap.14")
    need(t.p_row_width + eps >= r("diff/tap.14"), "p_row_width breaks diff/tap.14")
    window = t.n_row_top - r("licon.5c") - (t.rail_width / 2 + r("li.3") + r("li.5"))
    need(window + eps >= 2 * r("licon.1") + r("licon.2"), "the N row holds no two contacts clear of the VGND li1 (li.3, licon.5c)")
    need(t.nwell_edge - t.n_row_top + eps >= r("diff/tap.16"), "nwell_edge breaks diff/tap.16 to the N row")
    need(t.p_row_bottom - t.nwell_edge + eps >= r("diff/tap.17"), "nwell_edge breaks diff/tap.17 around the P row")
    need(t.nwell_top - t.nwell_edge + eps >= r("nwell.1"), "the n-well breaks nwell.1")
    need(t.nwell_top - t.p_row_top + eps >= r("diff/tap.17"), "nwell_top breaks diff/tap.17 above the P row")
    need(t.nsdm_top - t.n_row_top + eps >= r("nsd.5a"), "nsdm_top breaks nsd.5a")
    need(t.n_row_bottom + eps >= r("nsd.5a"), "n_row_bottom breaks nsd.5a")
    need(t.p_row_bottom - t.psdm_bottom + eps >= r("nsd.5a"), "psdm_bottom breaks nsd.5a")
    need(t.height - t.p_row_top + eps >= r("nsd.5a"), "p_row_top breaks nsd.5a")
    need(t.psdm_bottom - t.nsdm_top > -eps, "nsdm and psdm overlap")
    need(t.nsdm_top + eps >= r("nsdm.2") and t.height - t.psdm_bottom + eps >= r("psdm.2"), "an implant strip breaks its width rule")
    need(t.hvntm_top - t.n_row_top + eps >= r("hvntm.3"), "hvntm_top breaks hvntm.3")
    need(t.n_row_bottom + eps >= r("hvntm.3"), "n_row_bottom breaks hvntm.3")
    need(t.hvntm_top + eps >= r("hvntm.1"), "the hvntm strip breaks hvntm.1")
    need(t.gate_band_bottom - t.n_row_top + eps >= r("licon.14"), "gate_band_bottom breaks licon.14")
    need(t.p_row_bottom - (t.gate_band_bottom + r("licon.1")) + eps >= r("licon.9"), "the gate band breaks licon.9")
    need(t.gate_band_bottom - t.npc_bottom + eps >= r("npc.4"), "npc_bottom breaks npc.4")
    need(t.npc_top - (t.gate_band_bottom + r("licon.1")) + eps >= r("npc.4"), "npc_top breaks npc.4")
    need(t.npc_top - t.npc_bottom + eps >= r("npc.1"), "the npc strip breaks npc.1")
    need(t.diff_edge_margin * 2 + eps >= r("diff/tap.15a"), "diff_edge_margin breaks diff/tap.15a between abutted cells")
    need(t.tap_pitch <= 2 * t.tap_reach + eps, "tap_pitch leaves a cell more than tap_reach from a tap")
    need(abs(t.tap_pitch / t.site_width - round(t.tap_pitch / t.site_width)) < eps, "tap_pitch is no whole number of sites")
    need(abs(t.stack_li1_length - (2 * r("ct.1") + r("ct.2"))) < eps, "stack_li1_length is not two mcons and their space")
    need(abs(t.stack_met1_length - (t.stack_li1_length + 2 * r("m1.5"))) < eps, "stack_met1_length breaks m1.5")
    need(abs(t.stack_met1_width - (r("ct.1") + 2 * r("m1.4"))) < eps, "stack_met1_width breaks m1.4")
    tracks = list(t.n_row_tracks) + list(t.gap_tracks) + list(t.p_row_tracks)
    need(len(set(tracks)) == len(tracks) and all(0 < k < 10 for k in tracks), "track lists overlap or use a rail track")
    need(all(t.track_y(k) > t.gate_band_bottom - 0.5 for k in t.gap_tracks), "a gap track lies over the N row")
    return faults


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise RuleError(f"cannot read the rule table {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise RuleError(f"{path}: not UTF-8 text: {error.reason} at byte {error.start}") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not TOML: {error}") from error
    if unknown := set(data) - {"rule", "template"}:
        raise RuleError(f"{path}: unknown tables {sorted(unknown)}")
    entries = data.get("rule")
    if not isinstance(entries, list) or not entries:
        raise RuleError(f"{path}: no [[rule]] entries")
    rules = [_rule(entry, index, path) for index, entry in enumerate(entries)]
    names = [rule.name for rule in rules]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise RuleError(f"{path}: rule {', '.join(twice)} given twice")
    if missing := [name for name in RULES if name not in names]:
        raise RuleError(f"{path}: missing rule {', '.join(missing)}")
    if unknown := [name for name in names if name not in RULES]:
        raise RuleError(f"{path}: unknown rule {', '.join(unknown)}, which is not in rules.RULES")
    table = Rules(rules, _template(data.get("template"), path), path)
    if faults := template_faults(table, table.template):
        raise RuleError(f"{path}: template breaks the rules: " + "; ".join(faults))
    return table
