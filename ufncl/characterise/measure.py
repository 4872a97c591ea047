"""Read the measurements of an ngspice session back into tables."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from ufncl.characterise.deck import ARC_FIELDS, CAPACITANCE_FIELDS, LEAKAGE_FIELDS, Session, Timing

RESULT = re.compile(r"^@(arc|capacitance|leakage)\s+(\d+)(.*)$")
FIELDS = {"arc": ARC_FIELDS, "capacitance": CAPACITANCE_FIELDS, "leakage": LEAKAGE_FIELDS}


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class ArcPoint:
    """Set and reset figures of one side state at one grid point, in s, J."""

    side: str
    set_delay: float
    set_slew: float
    set_energy: float
    reset_delay: float
    reset_slew: float
    reset_energy: float


@dataclass
class PinTables:
    """Tables of one related pin, indexed [slew][load]."""

    pin: str
    output: str
    set_points: list[list[ArcPoint]]
    reset_points: list[list[ArcPoint]]


@dataclass
class CellResults:
    cell: str
    pins: dict[str, PinTables] = field(default_factory=dict)
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)
    leakage: list[tuple[str, float]] = field(default_factory=list)

    @property
    def mean_leakage(self) -> float:
        return sum(power for _, power in self.leakage) / len(self.leakage)


def _describe(session: Session, kind: str, index: int) -> str:
    if kind == "arc":
        timing = session.timings[index]
        return (
            f"{timing.run.cell} arc {timing.run.pin} (side {timing.run.side_name}) "
            f"at slew {timing.slew_ns} ns, load {timing.load_pf} pF"
        )
    if kind == "capacitance":
        run = session.capacitances[index]
        return f"{run.cell} capacitance of {run.pin}"
    state = session.leakages[index]
    return f"{state.cell} leakage state {state.when()}"


def parse_values(text: str, session: Session) -> dict[str, dict[int, dict[str, float]]]:
    """Every run's values by kind and index; any missing or garbled value fails."""
    found: dict[str, dict[int, dict[str, float]]] = {kind: {} for kind in FIELDS}
    counts = {"arc": len(session.timings), "capacitance": len(session.capacitances), "leakage": len(session.leakages)}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match is None:
            continue
        kind, index = match.group(1), int(match.group(2))
        if index >= counts[kind]:
            raise MeasurementError(f"ngspice printed {kind} run {index}, but the deck has {counts[kind]}")
        where = _describe(session, kind, index)
        if index in found[kind]:
            raise MeasurementError(f"{where}: printed twice")
        words = match.group(3).split()
        names = FIELDS[kind]
        if len(words) != len(names):
            raise MeasurementError(
                f"{where}: {len(words)} values where {len(names)} ({', '.join(names)}) were expected"
            )
        values = {}
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasurementError(f"{where}: {name} is {word!r}, not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{where}: {name} is {word}")
            values[name] = value
        found[kind][index] = values
    for kind, count in counts.items():
        for index in range(count):
            if index not in found[kind]:
                raise MeasurementError(f"{_describe(session, kind, index)}: no result in the ngspice output")
    return found


def slowest(points: list[ArcPoint], delay: str) -> ArcPoint:
    """The side state with the largest delay; the first of equals."""
    if not points:
        raise MeasurementError("no side state to choose from")
    best = points[0]
    for point in points[1:]:
        if getattr(point, delay) > getattr(best, delay):
            best = point
    return best


def collect(text: str, session: Session) -> dict[str, CellResults]:
    """Tables, capacitances and leakage of every cell of the session."""
    values = parse_values(text, session)
    vdd = session.corner.vdd
    settled = session.settings.settled_pct / 100 * vdd
    results: dict[str, CellResults] = {}

    for index, state in enumerate(session.leakages):
        value = values["leakage"][index]
        where = _describe(session, "leakage", index)
        if abs(value["y_end"] - vdd * state.state) > settled:
            raise MeasurementError(f"{where}: Y is {value['y_end']:.4g} V, not at its held rail")
        power = -value["i_supply"] * vdd
        if power < 0:
            raise MeasurementError(f"{where}: the supply takes in {-power:.3g} W")
        results.setdefault(state.cell, CellResults(state.cell)).leakage.append((state.when(), power))

    for index, run in enumerate(session.capacitances):
        value = values["capacitance"][index]
        where = _describe(session, "capacitance", index)
        if not run.output_switches and value["y_end"] > settled:
            raise MeasurementError(f"{where}: Y moved to {value['y_end']:.4g} V")
        rise, fall = -value["q_rise"] / vdd, value["q_fall"] / vdd
        if rise <= 0 or fall <= 0:
            raise MeasurementError(f"{where}: charge over swing is {rise:.3g} F rising, {fall:.3g} F falling")
        results.setdefault(run.cell, CellResults(run.cell)).capacitance[run.pin] = (rise, fall)

    grouped: dict[tuple[str, str, str], dict[tuple[int, int], list[ArcPoint]]] = {}
    for index, timing in enumerate(session.timings):
        point = _arc_point(session, timing, values["arc"][index], results, _describe(session, "arc", index))
        key = (timing.run.cell, timing.run.pin, timing.run.output)
        grouped.setdefault(key, {}).setdefault((timing.point.slew_index, timing.point.load_index), []).append(point)

    slews, loads = len(session.settings.slews_ns), len(session.settings.loads_pf)
    for (cell, pin, output), by_point in grouped.items():
        for s in range(slews):
            for l in range(loads):
                if (s, l) not in by_point:
                    raise MeasurementError(
                        f"{cell} arc {pin}: the deck has no run at slew {session.settings.slews_ns[s]} ns, "
                        f"load {session.settings.loads_pf[l]} pF"
                    )
        set_points = [[slowest(by_point[(s, l)], "set_delay") for l in range(loads)] for s in range(slews)]
        reset_points = [[slowest(by_point[(s, l)], "reset_delay") for l in range(loads)] for s in range(slews)]
        results[cell].pins[pin] = PinTables(pin, output, set_points, reset_points)
    return results


def _arc_point(session: Session, timing: Timing, value: dict[str, float], results, where: str) -> ArcPoint:
    vdd = session.corner.vdd
    settled = session.settings.settled_pct / 100 * vdd
    if value["y_before"] > settled:
        raise MeasurementError(f"{where}: Y is {value['y_before']:.4g} V before the input completes the threshold")
    if value["y_hold"] < vdd - settled:
        raise MeasurementError(f"{where}: Y is {value['y_hold']:.4g} V after the side inputs fall, so it did not hold")
    if value["y_after"] > settled:
        raise MeasurementError(f"{where}: Y is {value['y_after']:.4g} V at the end, so it did not reset")
    for name in ("d_set", "t_set", "d_reset", "t_reset"):
        if value[name] <= 0:
            raise MeasurementError(f"{where}: {name} is {value[name]:.4g} s")
    cell = results.get(timing.run.cell)
    if cell is None or not cell.leakage:
        raise MeasurementError(f"{where}: no leakage of {timing.run.cell} to subtract")
    leakage = cell.mean_leakage
    set_window = (timing.side_fall - timing.set_start) * 1e-9
    reset_window = (timing.stop - timing.reset_start) * 1e-9
    load_energy = timing.load_pf * 1e-12 * vdd * vdd
    return ArcPoint(
        side=timing.run.side_name,
        set_delay=value["d_set"],
        set_slew=value["t_set"],
        set_energy=-value["q_set"] * vdd - leakage * set_window - load_energy,
        reset_delay=value["d_reset"],
        reset_slew=value["t_reset"],
        reset_energy=-value["q_reset"] * vdd - leakage * reset_window,
    )
