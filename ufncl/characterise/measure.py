"""Read the measurements of an ngspice session back into tables."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from ufncl.characterise.arcs import FALL, RISE
from ufncl.characterise.deck import (
    CAPACITANCE_FIELDS, ENERGY_FIELDS, LEAKAGE_FIELDS, PULSE_FIELDS, Session, Timing, pulse_timing,
)

RESULT = re.compile(r"^@(arc|capacitance|leakage|pulse|energy)\s+(\d+)(.*)$")
KINDS = ("arc", "capacitance", "leakage", "pulse", "energy")


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class EdgePoint:
    """One output edge of one side state at one grid point, in s and J."""

    side: str
    delay: float
    slew: float
    energy: float


@dataclass
class PinTables:
    """Tables of one related pin, by output edge and indexed [slew][load].

    Each point of rise and fall holds the slowest side state of that edge, and
    states holds every side state's own tables by side name and edge.
    """

    pin: str
    output: str
    kind: str
    sense: str
    rise: list[list[EdgePoint]]
    fall: list[list[EdgePoint]]
    states: dict[str, dict[str, list[list[EdgePoint]]]] = field(default_factory=dict)


@dataclass
class CellResults:
    cell: str
    pins: dict[str, PinTables] = field(default_factory=dict)
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)
    leakage: list[tuple[str, float]] = field(default_factory=list)
    # Shortest working reset pulse in s, by pin and held state
    pulses: dict[str, dict[str, float]] = field(default_factory=dict)
    # Energy in J of input edges that leave the output as it is, by pin, when and edge, one value per input slew
    input_energy: dict[str, dict[str, dict[str, list[float]]]] = field(default_factory=dict)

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
    if kind == "pulse":
        run = session.pulses[index]
        return f"{run.cell} pulse of {run.pin} from {run.side_name}"
    if kind == "energy":
        timing = session.energies[index]
        return f"{timing.run.cell} input energy of {timing.run.pin} when {timing.run.when()} at slew {timing.slew_ns} ns"
    state = session.leakages[index]
    return f"{state.cell} leakage state {state.when()}"


def _fields(session: Session, kind: str, index: int) -> tuple[str, ...]:
    if kind == "arc":
        return session.timings[index].fields
    return {"capacitance": CAPACITANCE_FIELDS, "leakage": LEAKAGE_FIELDS, "pulse": PULSE_FIELDS,
            "energy": ENERGY_FIELDS}[kind]


def parse_values(text: str, session: Session) -> dict[str, dict[int, dict[str, float]]]:
    """Every run's values by kind and index; any missing or garbled value fails."""
    found: dict[str, dict[int, dict[str, float]]] = {kind: {} for kind in KINDS}
    counts = {"arc": len(session.timings), "capacitance": len(session.capacitances), "leakage": len(session.leakages),
              "pulse": len(session.pulses), "energy": len(session.energies)}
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
        names = _fields(session, kind, index)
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


def slowest(points: list[EdgePoint]) -> EdgePoint:
    """The side state with the largest delay; the first of equals."""
    if not points:
        raise MeasurementError("no side state to choose from")
    best = points[0]
    for point in points[1:]:
        if point.delay > best.delay:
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
        if abs(value["y_end"] - vdd * run.rest) > settled:
            raise MeasurementError(f"{where}: Y ends at {value['y_end']:.4g} V, not at {vdd * run.rest:.4g} V")
        rise, fall = -value["q_rise"] / vdd, value["q_fall"] / vdd
        if rise <= 0 or fall <= 0:
            raise MeasurementError(f"{where}: charge over swing is {rise:.3g} F rising, {fall:.3g} F falling")
        results.setdefault(run.cell, CellResults(run.cell)).capacitance[run.pin] = (rise, fall)

    for index, timing in enumerate(session.energies):
        value = values["energy"][index]
        where = _describe(session, "energy", index)
        run = timing.run
        for moment, name in (("before the pin rises", "y_before"), ("before the pin falls", "y_hold"),
                             ("at the end", "y_after")):
            _held_level(where, value[name], run.state, vdd, settled, moment)
        cell = results.get(run.cell)
        if cell is None or not cell.leakage:
            raise MeasurementError(f"{where}: no leakage of {run.cell} to subtract")
        window = (timing.rise_stop - timing.rise_start) * 1e-9
        energies = {"rise": -value["q_rise"] * vdd - cell.mean_leakage * window,
                    "fall": -value["q_fall"] * vdd - cell.mean_leakage * (timing.stop - timing.fall_start) * 1e-9}
        slews = len(session.settings.slews_ns)
        tables = cell.input_energy.setdefault(run.pin, {}).setdefault(run.when(), {"rise": [None] * slews, "fall": [None] * slews})
        for edge, energy in energies.items():
            tables[edge][timing.slew_index] = energy
    for cell in results.values():
        for pin, by_when in cell.input_energy.items():
            for when, tables in by_when.items():
                if any(value is None for values in tables.values() for value in values):
                    raise MeasurementError(f"{cell.cell} input energy of {pin} when {when}: a slew of the index has no run")

    timing = pulse_timing(session.settings)
    resolution = (session.settings.pulse_longest_ns - timing.ramp) * 1e-9 / 2 ** session.settings.pulse_steps
    for index, run in enumerate(session.pulses):
        value = values["pulse"][index]
        where = _describe(session, "pulse", index)
        if abs(value["reference_y"]) > settled:
            raise MeasurementError(f"{where}: even the longest pulse leaves {run.output} at {value['reference_y']:.4g} V")
        if value["reference_delay"] <= 0:
            raise MeasurementError(f"{where}: the longest pulse gives a delay of {value['reference_delay']:.4g} s")
        if value["shortest_working"] >= session.settings.pulse_longest_ns * 1e-9:
            raise MeasurementError(f"{where}: no pulse shorter than the longest works")
        if value["longest_failing"] <= timing.ramp * 1e-9 * (1 + 1e-6):
            raise MeasurementError(f"{where}: even a pulse of one ramp works, so the search found no width that fails")
        if not 0 < value["shortest_working"] - value["longest_failing"] <= resolution * 1.01:
            raise MeasurementError(f"{where}: the search ends with {value['longest_failing']:.4g} s failing and "
                                   f"{value['shortest_working']:.4g} s working, which is not one step apart")
        pulses = results.setdefault(run.cell, CellResults(run.cell)).pulses.setdefault(run.pin, {})
        pulses[run.side_name] = value["shortest_working"]

    # Points by cell and pin, then by grid point and output edge
    grouped: dict[tuple[str, str], dict[tuple[int, int], dict[str, list[EdgePoint]]]] = {}
    runs = {}
    for index, timing in enumerate(session.timings):
        where = _describe(session, "arc", index)
        key = (timing.run.cell, timing.run.pin)
        runs.setdefault(key, timing.run)
        by_edge = grouped.setdefault(key, {}).setdefault((timing.point.slew_index, timing.point.load_index), {})
        for edge, point in edge_points(session, timing, values["arc"][index], results, where):
            by_edge.setdefault(edge, []).append(point)

    slews, loads = len(session.settings.slews_ns), len(session.settings.loads_pf)
    for (cell, pin), by_point in grouped.items():
        run = runs[(cell, pin)]
        tables = {}
        states: dict[str, dict[str, list[list[EdgePoint]]]] = {}
        for edge in (RISE, FALL):
            rows = []
            for s in range(slews):
                row = []
                for l in range(loads):
                    where = f"slew {session.settings.slews_ns[s]} ns, load {session.settings.loads_pf[l]} pF"
                    if (s, l) not in by_point:
                        raise MeasurementError(f"{cell} arc {pin}: the deck has no run at {where}")
                    if edge not in by_point[(s, l)]:
                        raise MeasurementError(f"{cell} arc {pin}: no run makes {run.output} {edge} at {where}")
                    points = by_point[(s, l)][edge]
                    row.append(slowest(points))
                    for point in points:
                        grid = states.setdefault(point.side, {}).setdefault(edge, _empty(slews, loads))
                        grid[s][l] = point
                rows.append(row)
            tables[edge] = rows
        for side, by_edge in states.items():
            for edge, grid in by_edge.items():
                if any(point is None for row in grid for point in row):
                    raise MeasurementError(f"{cell} arc {pin}: side {side} lacks a grid point of {run.output} {edge}")
        results[cell].pins[pin] = PinTables(pin, run.output, run.kind, run.sense, tables[RISE], tables[FALL], states)
    return results


def _empty(slews: int, loads: int) -> list[list]:
    return [[None] * loads for _ in range(slews)]


def _held_level(where: str, value: float, level: int, vdd: float, settled: float, moment: str) -> None:
    if abs(value - vdd * level) > settled:
        raise MeasurementError(f"{where}: Y is {value:.4g} V {moment}, not at {vdd * level:.4g} V")


def edge_points(session: Session, timing: Timing, value: dict[str, float], results,
                where: str) -> list[tuple[str, EdgePoint]]:
    """Each measured output edge of one run, with its energy less leakage and, rising, the load's CV^2."""
    vdd = session.corner.vdd
    settled = session.settings.settled_pct / 100 * vdd
    run = timing.run
    after = lambda edge: int(edge.output == RISE)
    _held_level(where, value["y_before"], 1 - after(run.edges[0]), vdd, settled, f"before {run.pin} moves")
    windows = [("first", run.edges[0], timing.first_start, timing.first_stop)]
    if timing.second_start is not None:
        edge = run.edges[1]
        _held_level(where, value["y_hold"], 1 - after(edge), vdd, settled,
                    f"before {run.pin} moves again, so it did not hold")
        windows.append(("second", edge, timing.second_start, timing.stop))
    _held_level(where, value["y_after"], after(windows[-1][1]), vdd, settled, "at the end")
    # A slow edge into an inverting stage can move the output past half supply
    # before the input gets there, so only the slews must be positive.
    for suffix, _edge, _start, _stop in windows:
        if value[f"t_{suffix}"] <= 0:
            raise MeasurementError(f"{where}: t_{suffix} is {value[f't_{suffix}']:.4g} s")

    cell = results.get(run.cell)
    if cell is None or not cell.leakage:
        raise MeasurementError(f"{where}: no leakage of {run.cell} to subtract")
    leakage = cell.mean_leakage
    load_energy = timing.load_pf * 1e-12 * vdd * vdd
    points = []
    for suffix, edge, start, stop in windows:
        energy = -value[f"q_{suffix}"] * vdd - leakage * (stop - start) * 1e-9
        if edge.output == RISE:
            energy -= load_energy
        points.append((edge.output, EdgePoint(run.side_name, value[f"d_{suffix}"], value[f"t_{suffix}"], energy)))
    return points
