"""Reader of a cell source file."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .primitives.fet import MODELS

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
CELL_KEYS = {"cell", "ports", "inputs", "outputs", "device", "placement", "sites", "tap"}
PLACEMENT_KEYS = {"n_row", "p_row", "flip"}
DEVICE_KEYS = {"name", "type", "drain", "gate", "source", "body", "w", "l", "fingers"}
TAP_KEYS = {"type", "net"}


class SourceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    fingers: int = 1


@dataclass
class Source:
    cell: str
    ports: list
    inputs: list
    outputs: list
    devices: dict = field(default_factory=dict)
    n_row: list = field(default_factory=list)
    p_row: list = field(default_factory=list)
    flip: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    sites: int = 0
    path: Path = None


def _strings(value, where, key, empty=True):
    """A list of non-empty strings, or a SourceError naming the key."""
    if not isinstance(value, list):
        raise SourceError(f"{where}: {key} must be a list of names, not {value!r}")
    for item in value:
        if not isinstance(item, str) or not item:
            raise SourceError(f"{where}: {key} holds {item!r}, which is no name")
    if not empty and not value:
        raise SourceError(f"{where}: {key} is empty")
    return list(value)


def _size(value, where, key):
    """A finite positive device size in um, never a bool or a string."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SourceError(f"{where}: {key} must be a number in um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SourceError(f"{where}: {key} = {value} is not a positive size")
    return float(value)


def _device(entry, index, path):
    where = f"{path}: device {index + 1}"
    if not isinstance(entry, dict):
        raise SourceError(f"{where}: must be a [[device]] table, not {entry!r}")
    if isinstance(entry.get("name"), str) and entry["name"]:
        where = f"{path}: device {entry['name']}"
    if unknown := set(entry) - DEVICE_KEYS:
        raise SourceError(f"{where}: unknown keys {sorted(unknown)}")
    if missing := DEVICE_KEYS - {"fingers"} - set(entry):
        raise SourceError(f"{where}: missing {sorted(missing)}")
    for key in ("name", "type", "drain", "gate", "source", "body"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise SourceError(f"{where}: {key} must be a non-empty string, not {entry[key]!r}")
    if entry["name"] == "|":
        raise SourceError(f"{where}: '|' marks a diffusion break and names no device")
    if entry["type"] not in MODELS:
        raise SourceError(f"{where}: unknown type {entry['type']!r}")
    body = "VNB" if entry["type"] == "nfet" else "VPB"
    if entry["body"] != body:
        raise SourceError(f"{where}: the body of a {entry['type']} must be {body}")
    w, l = _size(entry["w"], where, "w"), _size(entry["l"], where, "l")
    fingers = entry.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise SourceError(f"{where}: fingers must be a whole number, not {fingers!r}")
    if fingers != 1:
        raise SourceError(f"{where}: row cells take single-finger devices; list the fingers as devices")
    return Device(entry["name"], entry["type"], entry["drain"], entry["gate"], entry["source"], entry["body"], w, l, fingers)


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_bytes().decode("utf-8"))
    except OSError as error:
        raise SourceError(f"cannot read the cell source {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise SourceError(f"{path}: not UTF-8 text: {error.reason} at byte {error.start}") from error
    except tomllib.TOMLDecodeError as error:
        raise SourceError(f"{path}: not TOML: {error}") from error
    if unknown := set(data) - CELL_KEYS:
        raise SourceError(f"{path}: unknown keys {sorted(unknown)}")
    for key in ("cell", "ports", "inputs", "outputs"):
        if key not in data:
            raise SourceError(f"{path}: missing {key}")
    name = data["cell"]
    if not isinstance(name, str):
        raise SourceError(f"{path}: cell must be the cell's name, not {name!r}")
    if path.stem != name:
        raise SourceError(f"{path}: holds cell {name}, not {path.stem}")
    ports = _strings(data["ports"], path, "ports", empty=False)
    inputs, outputs = _strings(data["inputs"], path, "inputs"), _strings(data["outputs"], path, "outputs")
    for key, names in (("ports", ports), ("inputs", inputs), ("outputs", outputs)):
        if twice := sorted({item for item in names if names.count(item) > 1}):
            raise SourceError(f"{path}: {key} names {', '.join(twice)} twice")
    sites = data.get("sites", 0)
    if "sites" in data and (isinstance(sites, bool) or not isinstance(sites, int) or sites < 1):
        raise SourceError(f"{path}: sites must be a whole number of sites, at least 1, not {sites!r}")
    source = Source(name, ports, inputs, outputs, path=path, sites=sites)
    if sorted(source.ports) != sorted(source.inputs + source.outputs + list(SUPPLIES)):
        raise SourceError(f"{path}: ports must be the inputs, the outputs and {', '.join(SUPPLIES)}")
    entries = data.get("device", [])
    if not isinstance(entries, list):
        raise SourceError(f"{path}: device must be a list of [[device]] tables, not {entries!r}")
    for index, entry in enumerate(entries):
        device = _device(entry, index, path)
        if device.name in source.devices:
            raise SourceError(f"{path}: device {device.name}: name given twice")
        source.devices[device.name] = device
    placement = data.get("placement", {})
    if not isinstance(placement, dict):
        raise SourceError(f"{path}: placement must be a [placement] table, not {placement!r}")
    if unknown := set(placement) - PLACEMENT_KEYS:
        raise SourceError(f"{path}: unknown placement keys {sorted(unknown)}")
    source.n_row = _strings(placement.get("n_row", []), path, "placement n_row")
    source.p_row = _strings(placement.get("p_row", []), path, "placement p_row")
    rows = {"n_row": [item for item in source.n_row if item != "|"], "p_row": [item for item in source.p_row if item != "|"]}
    placed = rows["n_row"] + rows["p_row"]
    for name in dict.fromkeys(placed):
        if placed.count(name) > 1:
            where = " and ".join(key for key, row in rows.items() if name in row)
            raise SourceError(f"{path}: {name} is placed twice (in {where})")
    for row, kind in ((source.n_row, "nfet"), (source.p_row, "pfet")):
        for name in row:
            if name == "|":
                continue
            if name not in source.devices:
                raise SourceError(f"{path}: placement names {name}, which is no device")
            if source.devices[name].kind != kind:
                raise SourceError(f"{path}: {name} is placed in the wrong row")
    if missing := [name for name in source.devices if name not in placed]:
        raise SourceError(f"{path}: every device must be placed exactly once (missing {', '.join(missing)})")
    source.flip = _strings(placement.get("flip", []), path, "placement flip")
    for name in source.flip:
        if name not in placed:
            raise SourceError(f"{path}: flip names {name}, which is no placed device")
    if twice := sorted({item for item in source.flip if source.flip.count(item) > 1}):
        raise SourceError(f"{path}: flip names {', '.join(twice)} twice")
    taps = data.get("tap", [])
    if not isinstance(taps, list):
        raise SourceError(f"{path}: tap must be a list of [[tap]] tables, not {taps!r}")
    for index, entry in enumerate(taps):
        where = f"{path}: tap {index + 1}"
        if not isinstance(entry, dict):
            raise SourceError(f"{where}: must be a [[tap]] table, not {entry!r}")
        if unknown := set(entry) - TAP_KEYS:
            raise SourceError(f"{where}: unknown keys {sorted(unknown)}")
        if missing := TAP_KEYS - set(entry):
            raise SourceError(f"{where}: missing {sorted(missing)}")
        for key in sorted(TAP_KEYS):
            if not isinstance(entry[key], str) or not entry[key]:
                raise SourceError(f"{where}: {key} must be a non-empty string, not {entry[key]!r}")
    source.taps = [dict(entry) for entry in taps]
    # A logic cell's width follows its placement, and its LEF class would say WELLTAP for a tap beside devices.
    if source.devices and source.taps:
        raise SourceError(f"{path}: a cell holds devices or taps, not both; place a tap cell beside it")
    if source.devices and "sites" in data:
        raise SourceError(f"{path}: sites is for cells without devices; a logic cell's width follows its placement")
    return source
