"""The Liberty's reset pulse width applied with the output loaded, a command bench of signoff."""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ufncl import command_bench, libread
from ufncl.behaviour import Behaviour, load
from ufncl.characterise.arcs import PulseRun, pulse_runs
from ufncl.characterise.deck import alter_inputs, circuit_lines, pulse_timing, pulse_waves, spice_number
from ufncl.characterise.setup import ROOT, Corner, Settings, load_settings
from ufncl.command_bench import simulate
from ufncl.liberty import library_name

RESULT = re.compile(r"^@reset\s+(\d+)\s+(\S+)\s*$")


class PulseBenchError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    run: PulseRun
    load_pf: float


@dataclass(frozen=True)
class Written:
    """The Liberty's reset pulse width in ns and the output's max_capacitance in pF."""

    width_ns: float
    max_capacitance_pf: float


def written(liberty: Path, behaviour: Behaviour) -> Written:
    """The width of the reset pin and the output's limit, from one corner's Liberty."""
    try:
        library = libread.load(liberty)
        if library.time_unit != "1ns":
            raise PulseBenchError(f"{liberty}: time_unit is {library.time_unit}, not 1ns")
        if library.capacitive_load_unit != ("1", "pf"):
            raise PulseBenchError(f"{liberty}: capacitive_load_unit is {library.capacitive_load_unit}, not (1, pf)")
        widths = library.pulse_widths(behaviour.cell)
        (output,) = behaviour.outputs
        limit = library.pin(behaviour.cell, output).attribute("max_capacitance")
    except libread.LibertyError as error:
        raise PulseBenchError(str(error)) from None
    if behaviour.reset_pin not in widths:
        raise PulseBenchError(f"{liberty}: {behaviour.cell} pin {behaviour.reset_pin} has no min_pulse_width")
    try:
        capacitance = float(limit)
    except (TypeError, ValueError):
        raise PulseBenchError(f"{liberty}: {behaviour.cell} pin {output} has max_capacitance {limit}") from None
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise PulseBenchError(f"{liberty}: {behaviour.cell} pin {output} has max_capacitance {limit}")
    return Written(widths[behaviour.reset_pin], capacitance)


def loads(settings: Settings, limit_pf: float) -> list[float]:
    """Every load of the index below the output's limit, and the limit itself."""
    return [load for load in settings.loads_pf if load < limit_pf] + [limit_pf]


def cases(behaviour: Behaviour, settings: Settings, limit_pf: float) -> list[Case]:
    runs = pulse_runs(behaviour)
    if not runs:
        raise PulseBenchError(f"{behaviour.cell}: no held state with the output at 1 and a reset pin")
    return [Case(run, load) for run in runs for load in loads(settings, limit_pf)]


def case_lines(behaviour: Behaviour, case: Case, index: int, width_ns: float, vdd: float, settings: Settings) -> list[str]:
    """One run: the held state, then one pulse of the written width, 50 % to 50 %, with the output loaded."""
    timing = pulse_timing(settings)
    ns = lambda value: spice_number(value * 1e-9)
    flat = width_ns - timing.ramp
    if flat <= 0:
        raise PulseBenchError(f"{behaviour.cell}: a width of {width_ns} ns is shorter than the pulse's own ramp")
    lines = alter_inputs(behaviour, pulse_waves(behaviour, case.run, vdd, settings))
    output = case.run.output.lower()
    lines += [
        f"alter @v_{case.run.pin.lower()}[pulse] = [ 0 {spice_number(vdd)} {ns(timing.start)} {ns(timing.ramp)} "
        f"{ns(timing.ramp)} {ns(flat)} {ns(timing.stop * 10)} ]",
        f"alter c_{output} = {spice_number(case.load_pf * 1e-12)}",
        f"tran {ns(timing.stop / settings.points_per_run)} {ns(timing.stop)}",
        f"meas tran y_end find v(out_{output}) at={ns(timing.stop)}",
        f'echo "@reset {index} $&y_end"',
        "destroy all",
    ]
    return lines


def deck_lines(behaviour: Behaviour, found: list[Case], width_ns: float, corner: Corner, settings: Settings,
               header: Path, netlist: Path) -> list[str]:
    lines = [f"* {behaviour.cell} reset pulse of {width_ns} ns with the output loaded, at {corner.name}",
             f".include {header}", f".include {netlist}"]
    lines += circuit_lines(behaviour, netlist, corner.vdd, settings)
    # The pulse source replaces the reset pin's PWL in every run.
    lines += [".control", "set noaskquit"]
    for index, case in enumerate(found):
        lines += case_lines(behaviour, case, index, width_ns, corner.vdd, settings)
    lines += [".endc", ".end"]
    return lines


def parse(text: str, count: int) -> list[float]:
    """The output at the end of each run, in volts; a missing, repeated or garbled run fails."""
    found: dict[int, float] = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match is None:
            if line.strip().startswith("@reset"):
                raise PulseBenchError(f"cannot read {line.strip()!r}")
            continue
        index = int(match.group(1))
        if index >= count:
            raise PulseBenchError(f"run {index} printed, but the deck has {count}")
        if index in found:
            raise PulseBenchError(f"run {index} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise PulseBenchError(f"run {index}: the output is {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise PulseBenchError(f"run {index}: the output is {match.group(2)}")
        found[index] = value
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise PulseBenchError(f"{len(missing)} of {count} runs printed nothing, the first run {missing[0]}")
    return [found[index] for index in range(count)]


def worst(found: list[Case], outputs: list[float], vdd: float, settings: Settings) -> tuple[float, Case]:
    """The largest distance of the output from its low rail, over the settled band, and where it lies."""
    band = vdd * settings.settled_pct / 100
    shares = [abs(value) / band for value in outputs]
    index = max(range(len(shares)), key=lambda k: shares[k])
    return shares[index], found[index]


def report(found: list[Case], outputs: list[float], width_ns: float, vdd: float, settings: Settings) -> list[str]:
    share, case = worst(found, outputs, vdd, settings)
    lines = []
    for item, value in zip(found, outputs):
        state = "+".join(item.run.side)
        lines.append(f"held {state} load {item.load_pf:.6g} pF width {width_ns} ns: output {value:.4g} V")
    lines.append(f"worst: held {'+'.join(case.run.side)} at {case.load_pf:.6g} pF")
    lines.append(f"y_after_share = {share:.6g}")
    return lines


def run(cell: str, corner: Corner, header: Path, netlist: Path, folder: Path, root: Path = ROOT) -> list[str]:
    settings = load_settings(root / "rules" / "characterisation.toml")
    behaviour = load(root / "cells" / f"{cell}.behaviour.toml")
    if behaviour.reset_pin is None:
        raise PulseBenchError(f"{cell} has no reset pin")
    limits = written(root / "lib" / f"{library_name(corner)}.lib", behaviour)
    found = cases(behaviour, settings, limits.max_capacitance_pf)
    lines = deck_lines(behaviour, found, limits.width_ns, corner, settings, header, netlist)
    outputs = parse(simulate(folder, "reset_pulse.sp", lines, (header, netlist)), len(found))
    return report(found, outputs, limits.width_ns, corner.vdd, settings)


def main(arguments: list[str] | None = None) -> int:
    return command_bench.main("reset_pulse", "a cell with a reset pin", run, arguments)


if __name__ == "__main__":
    sys.exit(main())
