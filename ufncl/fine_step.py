"""Liberty fall delays against runs held to a fine step through the edge, a command bench of signoff."""

from __future__ import annotations

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ufncl import command_bench, libread
from ufncl.behaviour import Behaviour, load
from ufncl.characterise.arcs import FALL, arc_runs
from ufncl.characterise.deck import Point, Timing, arc_lines, arc_timing, circuit_lines, spice_number
from ufncl.characterise.setup import ROOT, Corner, Settings, load_settings
from ufncl.command_bench import simulate
from ufncl.liberty import library_name

RESULT = re.compile(r"^@arc\s+(\d+)\s+(.*)$")
TABLE = "cell_fall"
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POINTS_PER_LINE = 8


class FineStepError(ValueError):
    pass


@dataclass(frozen=True)
class FineStep:
    """The step through each measured edge in ps, and the bound of a delay in % and ps."""

    step_ps: float
    bound_pct: float
    bound_ps: float


@dataclass(frozen=True)
class Case:
    """One arc run at the bench's grid point and the index of its edge on which the output falls."""

    timing: Timing
    edge: int

    @property
    def window(self) -> tuple[float, float]:
        if self.edge == 0:
            return self.timing.first_start, self.timing.first_stop
        return self.timing.second_start, self.timing.stop

    @property
    def field(self) -> str:
        return "d_first" if self.edge == 0 else "d_second"


@dataclass(frozen=True)
class Comparison:
    pin: str
    liberty_ns: float
    fine_ns: float
    bound_ns: float

    @property
    def share(self) -> float:
        return abs(self.liberty_ns - self.fine_ns) / self.bound_ns


def load_fine_step(path: Path) -> FineStep:
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))["fine_step"]
        found = FineStep(float(data["step_ps"]), float(data["bound_pct"]), float(data["bound_ps"]))
    except FileNotFoundError:
        raise FineStepError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise FineStepError(f"{path}: not valid TOML ({error})") from None
    except (KeyError, TypeError, ValueError) as error:
        raise FineStepError(f"{path}: [fine_step] needs step_ps, bound_pct and bound_ps as numbers ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in (found.step_ps, found.bound_pct, found.bound_ps)):
        raise FineStepError(f"{path}: every value of [fine_step] must be a positive number")
    return found


def cases(behaviour: Behaviour, settings: Settings) -> list[Case]:
    """Every arc run with an edge on which the output falls, at the slowest input slew and the smallest load."""
    point = Point(len(settings.slews_ns) - 1, 0)
    found = []
    for run in arc_runs(behaviour):
        edges = [index for index, edge in enumerate(run.edges) if edge.output == FALL]
        if edges:
            found.append(Case(arc_timing(run, point, settings), edges[0]))
    if not found:
        raise FineStepError(f"{behaviour.cell}: no arc in which the output falls")
    return found


def guide_times(found: list[Case], step_ps: float) -> list[float]:
    """Breakpoints in ns at the fine step through every case's falling edge, merged and in order."""
    step = step_ps / 1000
    moments = set()
    for case in found:
        start, stop = case.window
        count = int(math.floor((stop - start) / step + 1e-9))
        moments.update(round((start + step * k) * 1e6) for k in range(count + 1))
    return [moment / 1e6 for moment in sorted(moments)]


def guide_lines(times: list[float]) -> list[str]:
    """A flat source whose breakpoints hold ngspice's steps to the fine step."""
    pairs = [f"{spice_number(time * 1e-9)} 0" for time in times]
    lines = ["v_guide guide 0 pwl(0 0"]
    for first in range(0, len(pairs), POINTS_PER_LINE):
        lines.append("+ " + " ".join(pairs[first:first + POINTS_PER_LINE]))
    lines.append("+ )")
    return lines


def deck_lines(behaviour: Behaviour, found: list[Case], corner: Corner, settings: Settings, fine: FineStep,
               header: Path, netlist: Path) -> list[str]:
    lines = [f"* {behaviour.cell} {TABLE} at a {fine.step_ps} ps step through each falling edge, at {corner.name}",
             f".include {header}", f".include {netlist}"]
    lines += circuit_lines(behaviour, netlist, corner.vdd, settings)
    lines += guide_lines(guide_times(found, fine.step_ps))
    lines += [".control", "set noaskquit"]
    for index, case in enumerate(found):
        lines += arc_lines(behaviour, case.timing, index, corner, settings)
    lines += [".endc", ".end"]
    return lines


def parse(text: str, found: list[Case]) -> list[float]:
    """Each case's delay in ns; a missing, repeated, garbled or failed run fails."""
    delays: dict[int, float] = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match is None:
            continue
        index = int(match.group(1))
        if index >= len(found):
            raise FineStepError(f"run {index} printed, but the deck has {len(found)}")
        if index in delays:
            raise FineStepError(f"run {index} printed twice")
        names, words = found[index].timing.fields, match.group(2).split()
        if len(words) != len(names):
            raise FineStepError(f"run {index}: {len(words)} values where {len(names)} were expected")
        field = found[index].field
        word = words[names.index(field)]
        try:
            value = float(word)
        except ValueError:
            raise FineStepError(f"run {index}: {field} is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise FineStepError(f"run {index}: {field} is {word}")
        delays[index] = value * 1e9
    missing = [index for index in range(len(found)) if index not in delays]
    if missing:
        raise FineStepError(f"{len(missing)} of {len(found)} runs printed nothing, the first run {missing[0]}")
    return [delays[index] for index in range(len(found))]


def liberty_delay(library: libread.Library, cell: str, output: str, pin: str, slew_ns: float, load_pf: float) -> float:
    """The Liberty's cell_fall of one related pin at one grid point, in ns."""
    groups = [timing for timing in library.timing_groups(cell, output) if timing.related_pin == pin]
    if len(groups) != 1:
        raise FineStepError(f"{library.source}: {cell} pin {output} has {len(groups)} timing groups related to {pin}, "
                            "where the bench compares exactly one")
    table = library.timing_table(cell, output, groups[0], TABLE)
    if table.variables != VARIABLES:
        raise FineStepError(f"{table.where}: variables {table.variables}, not {VARIABLES}")
    return table.value(slew_ns, load_pf)


def compare(behaviour: Behaviour, found: list[Case], delays: list[float], liberty: Path, fine: FineStep) -> list[Comparison]:
    """Each pin's slowest side state against the Liberty, which writes the slowest."""
    try:
        library = libread.load(liberty)
        if library.time_unit != "1ns":
            raise FineStepError(f"{liberty}: time_unit is {library.time_unit}, not 1ns")
        slowest: dict[str, float] = {}
        for case, delay in zip(found, delays):
            pin = case.timing.run.pin
            slowest[pin] = max(slowest.get(pin, -math.inf), delay)
        comparisons = []
        for pin, delay in slowest.items():
            timing = next(case.timing for case in found if case.timing.run.pin == pin)
            written = liberty_delay(library, behaviour.cell, timing.run.output, pin, timing.slew_ns, timing.load_pf)
            bound = max(fine.bound_pct / 100 * abs(delay), fine.bound_ps / 1000)
            comparisons.append(Comparison(pin, written, delay, bound))
    except libread.LibertyError as error:
        raise FineStepError(str(error)) from None
    return comparisons


def report(found: list[Case], comparisons: list[Comparison]) -> list[str]:
    timing = found[0].timing
    lines = [f"{TABLE} at input slew {timing.slew_ns} ns and load {timing.load_pf} pF"]
    for item in comparisons:
        lines.append(f"pin {item.pin}: Liberty {item.liberty_ns * 1000:.3f} ps, fine step {item.fine_ns * 1000:.3f} ps, "
                     f"bound {item.bound_ns * 1000:.3f} ps")
    worst = max(comparisons, key=lambda item: item.share)
    lines.append(f"worst: pin {worst.pin}")
    lines.append(f"cell_fall_share = {worst.share:.6g}")
    return lines


def run(cell: str, corner: Corner, header: Path, netlist: Path, folder: Path, root: Path = ROOT) -> list[str]:
    settings = load_settings(root / "rules" / "characterisation.toml")
    fine = load_fine_step(root / "rules" / "characterisation.toml")
    behaviour = load(root / "cells" / f"{cell}.behaviour.toml")
    found = cases(behaviour, settings)
    lines = deck_lines(behaviour, found, corner, settings, fine, header, netlist)
    delays = parse(simulate(folder, "fine_step.sp", lines, (header, netlist)), found)
    comparisons = compare(behaviour, found, delays, root / "lib" / f"{library_name(corner)}.lib", fine)
    return report(found, comparisons)


def main(arguments: list[str] | None = None) -> int:
    return command_bench.main("fine_step", "a cell whose output falls in some arc", run, arguments)


if __name__ == "__main__":
    sys.exit(main())
