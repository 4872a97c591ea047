"""Reader of a cell source file."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .primitives.fet import MODELS

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
CELL_KEYS = {"cell", "ports", "inputs", "outputs", "device", "placement", "sites", "tap"}
PLACEMENT_KEYS = {"n_row", "p_row", "flip"}
DEVICE_KEYS = {"name", "type", "drain", "gate", "source", "body", "w", "l", "fingers"}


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


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SourceError(f"cannot read the cell source {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise SourceError(f"{path}: not TOML: {error}") from error
    if unknown := set(data) - CELL_KEYS:
        raise SourceError(f"{path}: unknown keys {sorted(unknown)}")
    for key in ("cell", "ports", "inputs", "outputs"):
        if key not in data:
            raise SourceError(f"{path}: missing {key}")
    name = data["cell"]
    if path.stem != name:
        raise SourceError(f"{path}: holds cell {name}, not {path.stem}")
    source = Source(name, list(data["ports"]), list(data["inputs"]), list(data["outputs"]), path=path,
                    sites=int(data.get("sites", 0)))
    if sorted(source.ports) != sorted(source.inputs + source.outputs + list(SUPPLIES)):
        raise SourceError(f"{path}: ports must be the inputs, the outputs and {', '.join(SUPPLIES)}")
    for index, entry in enumerate(data.get("device", [])):
        where = f"{path}: device {entry.get('name', index + 1)}"
        if unknown := set(entry) - DEVICE_KEYS:
            raise SourceError(f"{where}: unknown keys {sorted(unknown)}")
        if missing := DEVICE_KEYS - {"fingers"} - set(entry):
            raise SourceError(f"{where}: missing {sorted(missing)}")
        if entry["type"] not in MODELS:
            raise SourceError(f"{where}: unknown type {entry['type']!r}")
        body = "VNB" if entry["type"] == "nfet" else "VPB"
        if entry["body"] != body:
            raise SourceError(f"{where}: the body of a {entry['type']} must be {body}")
        device = Device(entry["name"], entry["type"], entry["drain"], entry["gate"], entry["source"], entry["body"],
                        float(entry["w"]), float(entry["l"]), int(entry.get("fingers", 1)))
        if device.fingers != 1:
            raise SourceError(f"{where}: row cells take single-finger devices; list the fingers as devices")
        if device.name in source.devices:
            raise SourceError(f"{where}: name given twice")
        source.devices[device.name] = device
    placement = data.get("placement", {})
    if unknown := set(placement) - PLACEMENT_KEYS:
        raise SourceError(f"{path}: unknown placement keys {sorted(unknown)}")
    source.n_row = list(placement.get("n_row", []))
    source.p_row = list(placement.get("p_row", []))
    for row, kind in ((source.n_row, "nfet"), (source.p_row, "pfet")):
        for name in row:
            if name == "|":
                continue
            if name not in source.devices:
                raise SourceError(f"{path}: placement names {name}, which is no device")
            if source.devices[name].kind != kind:
                raise SourceError(f"{path}: {name} is placed in the wrong row")
    placed = [name for name in source.n_row + source.p_row if name != "|"]
    if sorted(placed) != sorted(source.devices):
        missing = sorted(set(source.devices) - set(placed))
        raise SourceError(f"{path}: every device must be placed exactly once (missing {missing})")
    source.flip = list(placement.get("flip", []))
    for name in source.flip:
        if name not in placed:
            raise SourceError(f"{path}: flip names {name}, which is no placed device")
    if len(set(source.flip)) != len(source.flip):
        raise SourceError(f"{path}: flip names a device twice")
    source.taps = list(data.get("tap", []))
    return source
