"""Corners, kit models and characterisation settings."""

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = ROOT / "rules" / "characterisation.toml"
LIMITS = ROOT / "signoff" / "ufncl.limits.toml"
KIT_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Settings:
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    delay_pct: float
    slew_lower_pct: float
    slew_upper_pct: float
    settled_pct: float
    options: str
    leakage_options: str
    points_per_run: int
    edge_points: int
    settle_growth: float
    side_start_ns: float
    side_ramp_ns: float
    lead_ns: float
    tail_ns: float
    settle_ns: float
    settle_ns_per_pf: float
    capacitance_slew_ns: float
    capacitance_window_ns: float
    leakage_settle_ns: float
    leakage_gmin: float
    max_transition_ns: float
    pulse_slew_ns: float
    pulse_longest_ns: float
    pulse_steps: int
    pulse_push_out_pct: float
    pulse_margin_pct: float

    def ramp_ns(self, slew_ns: float) -> float:
        """Full straight ramp whose lower-to-upper threshold time is the slew."""
        return slew_ns * 100.0 / (self.slew_upper_pct - self.slew_lower_pct)

    @property
    def leakage_option_text(self) -> str:
        """The options of every leakage run, gmin included."""
        return f"{self.leakage_options} gmin={self.leakage_gmin:.6g}"


def _read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})") from None


def load_settings(path: Path = SETTINGS) -> Settings:
    data = _read_toml(path)
    try:
        grid, thresholds = data["grid"], data["thresholds"]
        simulator, timeline = data["simulator"], data["timeline"]
        capacitance, leakage, limits, pulse = data["capacitance"], data["leakage"], data["limits"], data["pulse"]
        settings = Settings(
            slews_ns=tuple(float(value) for value in grid["slews_ns"]),
            loads_pf=tuple(float(value) for value in grid["loads_pf"]),
            delay_pct=float(thresholds["delay_pct"]),
            slew_lower_pct=float(thresholds["slew_lower_pct"]),
            slew_upper_pct=float(thresholds["slew_upper_pct"]),
            settled_pct=float(thresholds["settled_pct"]),
            options=str(simulator["options"]),
            leakage_options=str(simulator["leakage_options"]),
            points_per_run=int(simulator["points_per_run"]),
            edge_points=int(simulator["edge_points"]),
            settle_growth=float(simulator["settle_growth"]),
            side_start_ns=float(timeline["side_start_ns"]),
            side_ramp_ns=float(timeline["side_ramp_ns"]),
            lead_ns=float(timeline["lead_ns"]),
            tail_ns=float(timeline["tail_ns"]),
            settle_ns=float(timeline["settle_ns"]),
            settle_ns_per_pf=float(timeline["settle_ns_per_pf"]),
            capacitance_slew_ns=float(capacitance["slew_ns"]),
            capacitance_window_ns=float(capacitance["window_ns"]),
            leakage_settle_ns=float(leakage["settle_ns"]),
            leakage_gmin=float(leakage["gmin"]),
            max_transition_ns=float(limits["max_transition_ns"]),
            pulse_slew_ns=float(pulse["slew_ns"]),
            pulse_longest_ns=float(pulse["longest_ns"]),
            pulse_steps=int(pulse["steps"]),
            pulse_push_out_pct=float(pulse["push_out_pct"]),
            pulse_margin_pct=float(pulse["margin_pct"]),
        )
    except KeyError as error:
        raise ValueError(f"{path}: missing {error.args[0]!r}") from None
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: bad value ({error})") from None
    for name, values in (("slews_ns", settings.slews_ns), ("loads_pf", settings.loads_pf)):
        if not values or any(value <= 0 for value in values) or list(values) != sorted(set(values)):
            raise ValueError(f"{path}: {name} must rise strictly and be positive")
    if not 0 < settings.slew_lower_pct < settings.delay_pct < settings.slew_upper_pct < 100:
        raise ValueError(f"{path}: thresholds must lie in the order lower, delay, upper")
    if not 0 < settings.leakage_gmin <= 1e-15:
        raise ValueError(f"{path}: leakage gmin must be positive and at most 1e-15 S, not {settings.leakage_gmin:g}")
    if not settings.ramp_ns(settings.pulse_slew_ns) < settings.pulse_longest_ns:
        raise ValueError(f"{path}: the longest reset pulse must be longer than the ramp of its slew")
    if not 1 <= settings.edge_points <= 100 or not 1 < settings.settle_growth <= 4:
        raise ValueError(f"{path}: edge_points must lie from 1 to 100 and settle_growth above 1 and at most 4")
    if not 4 <= settings.pulse_steps <= 30:
        raise ValueError(f"{path}: pulse steps must lie from 4 to 30, not {settings.pulse_steps}")
    if not 0 < settings.pulse_push_out_pct <= 10:
        raise ValueError(f"{path}: push_out_pct must lie above 0 and at most 10, not {settings.pulse_push_out_pct:g}")
    # Signoff expects the cell to fail 30 % short of the written width.
    if not 0 <= settings.pulse_margin_pct < 40:
        raise ValueError(f"{path}: the pulse margin must lie from 0 to under 40 %, not {settings.pulse_margin_pct:g}")
    if not 0 < settings.max_transition_ns <= settings.slews_ns[-1]:
        raise ValueError(f"{path}: max_transition_ns must be positive and at most the slowest slew "
                         f"{settings.slews_ns[-1]:g} ns, not {settings.max_transition_ns:g}")
    return settings


def load_corners(path: Path = LIMITS) -> list[Corner]:
    data = _read_toml(path)
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise ValueError(f"{path}: corner lacks {error.args[0]!r}") from None
    if not corners:
        raise ValueError(f"{path}: no [[corner]]")
    return corners


def find_corner(name: str, path: Path = LIMITS) -> Corner:
    for corner in load_corners(path):
        if corner.name == name:
            return corner
    raise ValueError(f"{path}: no corner named {name!r}")


def kit_model_lines(process: str, pdk_root: str | None = None) -> list[str]:
    """The kit's .lib section for the process, with each include made absolute.

    Including these files directly loads in well under a second, where going
    through `.lib` on the whole file takes several.
    """
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    library = Path(pdk_root) / KIT_LIBRARY
    try:
        lines = library.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise ValueError(f"{library}: file not found") from None
    section, inside = [], False
    for line in lines:
        text = line.strip()
        if re.fullmatch(rf"\.lib\s+{re.escape(process)}", text, re.IGNORECASE):
            inside = True
            continue
        if inside and re.fullmatch(rf"\.endl(\s+{re.escape(process)})?", text, re.IGNORECASE):
            break
        if not inside or not text or text.startswith("*"):
            continue
        include = re.fullmatch(r"\.include\s+\"?([^\"\s]+)\"?", text, re.IGNORECASE)
        if include:
            path = library.parent / include.group(1)
            if not path.exists():
                raise ValueError(f"{library}: section {process} includes {path}, which is missing")
            section.append(f".include {path}")
        elif text.lower().startswith(".param"):
            section.append(text)
        else:
            raise ValueError(f"{library}: section {process} has a line that is not read: {text!r}")
    else:
        raise ValueError(f"{library}: no section .lib {process}")
    return section
