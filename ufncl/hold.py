"""Hold and quiescent bench of the threshold gates: its deck, and the reader that signoff runs after it."""

from __future__ import annotations

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ufncl import cell as cell_source
from ufncl.behaviour import Behaviour
from ufncl.behaviour import load as load_behaviour
from ufncl.characterise.arcs import StableState, route_to_state, stable_states
from ufncl.characterise.deck import spice_number
from ufncl.characterise.setup import ROOT, SETTINGS, Settings, load_settings
from ufncl.files import publish

GROUNDS = ("VGND", "VNB")
SUPPLIES = ("VPB", "VPWR")
HOLD_KEYS = ("pull_na", "pull_ns", "supply_limit_na", "input_limit_na")
NO_VALUE = "none"


class HoldError(ValueError):
    pass


@dataclass(frozen=True)
class HoldSettings:
    pull_na: float
    pull_ns: float
    supply_limit_na: float
    input_limit_na: float


@dataclass(frozen=True)
class Gate:
    behaviour: Behaviour
    ports: tuple[str, ...]
    internal: str

    @property
    def cell(self) -> str:
        return self.behaviour.cell

    def node(self, port: str) -> str:
        if port in GROUNDS:
            return "0"
        if port in SUPPLIES:
            return f"{self.cell}_vpwr"
        return f"{self.cell}_{port.lower()}"

    @property
    def probe(self) -> str:
        return f"x{self.cell}.{self.internal.lower()}"


def held(behaviour: Behaviour, state: StableState) -> bool:
    """Whether the output keeps this value only through the gate's hysteresis."""
    return behaviour.next_or_hold(dict(state.vector)) is None


# Settings

def load_hold_settings(path: Path = SETTINGS) -> HoldSettings:
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise HoldError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise HoldError(f"{path}: not valid TOML ({error})") from None
    table = data.get("hold")
    if not isinstance(table, dict):
        raise HoldError(f"{path}: no [hold] table")
    if unknown := sorted(set(table) - set(HOLD_KEYS)):
        raise HoldError(f"{path}: [hold] has unknown keys {unknown}")
    values = {}
    for key in HOLD_KEYS:
        if key not in table:
            raise HoldError(f"{path}: [hold] lacks {key!r}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise HoldError(f"{path}: [hold] {key} must be a positive number, not {value!r}")
        values[key] = float(value)
    return HoldSettings(**values)


# Gates

def internal_node(source: cell_source.Source, output: str) -> str:
    """The net on the gates of the devices that drive the output, the node that the gate holds."""
    gates = {device.gate for device in source.devices.values() if output in (device.drain, device.source)}
    if len(gates) != 1:
        raise HoldError(f"{source.path}: the devices on {output} take their gates from {sorted(gates) or 'nothing'}, "
                        "not from one internal node")
    (node,) = gates
    if node in source.ports:
        raise HoldError(f"{source.path}: {output} is driven from the port {node}, not from an internal node")
    return node


def schematic_ports(path: Path, cell: str) -> tuple[str, ...]:
    """Port order of the hand schematic, which the extracted netlist keeps."""
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise HoldError(f"{path}: file not found") from None
    heads = [line.split() for line in lines if line.upper().startswith(".SUBCKT")]
    if len(heads) != 1 or len(heads[0]) < 3 or heads[0][1] != cell:
        raise HoldError(f"{path}: no single .SUBCKT {cell} line with its ports")
    return tuple(heads[0][2:])


def load_gates(root: Path = ROOT) -> list[Gate]:
    """Every threshold gate with a behaviour file, in the order of their names."""
    gates = []
    for path in sorted((root / "cells").glob("ufncl_*.behaviour.toml")):
        behaviour = load_behaviour(path)
        if behaviour.function != "threshold":
            continue
        try:
            source = cell_source.load(root / "cells" / f"{behaviour.cell}.toml")
        except cell_source.SourceError as error:
            raise HoldError(str(error)) from None
        if source.inputs != list(behaviour.inputs) or source.outputs != list(behaviour.outputs):
            raise HoldError(f"{source.path}: ports differ from {path.name}")
        ports = schematic_ports(root / "cells" / f"{behaviour.cell}.cdl", behaviour.cell)
        if sorted(ports) != sorted(source.ports):
            raise HoldError(f"{behaviour.cell}.cdl: ports {' '.join(ports)} differ from the source's {' '.join(source.ports)}")
        (output,) = behaviour.outputs
        gates.append(Gate(behaviour, ports, internal_node(source, output)))
    if not gates:
        raise HoldError(f"{root / 'cells'}: no threshold gate")
    return gates


# Deck

def _seconds(ns: float) -> str:
    return spice_number(ns * 1e-9)


@dataclass(frozen=True)
class Timeline:
    """Times in ns: inputs move at lead, currents are read at read, the pull runs from pull_start to pull_end."""

    lead: float
    ramp: float
    read: float
    pull_start: float
    pull_end: float
    stop: float

    @classmethod
    def of(cls, settings: Settings, hold: HoldSettings) -> "Timeline":
        settle = settings.leakage_settle_ns
        ramp = settings.side_ramp_ns
        pull_end = settle + ramp + hold.pull_ns
        return cls(settings.lead_ns, ramp, settle * 0.999, settle, pull_end, pull_end + ramp + settings.tail_ns)


def _input_wave(level: int, move: int, timeline: Timeline) -> str:
    value = lambda bit: "$&vdd" if bit else "0"
    start, end = value(level), value(level + move)
    return f"[ 0 {start} {_seconds(timeline.lead)} {start} {_seconds(timeline.lead + timeline.ramp)} {end} ]"


def _pull_wave(amps: float, timeline: Timeline) -> str:
    if amps == 0:
        return "[ 0 0 1 0 ]"
    points = [(0, 0), (timeline.pull_start, 0), (timeline.pull_start + timeline.ramp, amps),
              (timeline.pull_end, amps), (timeline.pull_end + timeline.ramp, 0)]
    return "[ " + " ".join(f"{_seconds(time)} {spice_number(value)}" for time, value in points) + " ]"


def _circuit(gate: Gate, load_pf: float) -> list[str]:
    cell, (output,) = gate.cell, gate.behaviour.outputs
    lines = [f"* {cell}, held node {gate.internal}",
             f"x{cell} {' '.join(gate.node(port) for port in gate.ports)} {cell}",
             f"v_{cell}_vpwr {gate.node('VPWR')} 0 {{vdd}}"]
    lines += [f"v_{cell}_{pin.lower()} {gate.node(pin)} 0 pwl(0 0 1 0)" for pin in gate.behaviour.inputs]
    lines += [f"c_{cell}_{output.lower()} {gate.node(output)} 0 {spice_number(load_pf * 1e-12)}",
              f"i_{cell}_pull {gate.probe} 0 pwl(0 0 1 0)"]
    return lines


def _state_lines(gate: Gate, state: StableState, index: int, timeline: Timeline, hold: HoldSettings) -> tuple[list[str], list[str]]:
    """The alters that set up one state, and the measures and echo that read it."""
    behaviour, cell = gate.behaviour, gate.cell
    start, moving = route_to_state(behaviour, state)
    setup = [f"alter @v_{cell}_{pin.lower()}[pwl] = {_input_wave(start[pin], moving.get(pin, 0), timeline)}"
             for pin in behaviour.inputs]
    is_held = held(behaviour, state)
    # A positive current leaves the node, so it pulls a high ZN (Y at 0) towards VGND.
    amps = (hold.pull_na * 1e-9 if state.state == 0 else -hold.pull_na * 1e-9) if is_held else 0
    setup.append(f"alter @i_{cell}_pull[pwl] = {_pull_wave(amps, timeline)}")
    read, output = _seconds(timeline.read), gate.node(behaviour.outputs[0])
    reads = [f"meas tran s{index} find i(v_{cell}_vpwr) at={read}"]
    reads += [f"meas tran a{index}_{k} find i(v_{cell}_{pin.lower()}) at={read}"
              for k, pin in enumerate(behaviour.inputs)]
    reads += [f"meas tran z{index} find v({gate.probe}) at={read}",
              f"meas tran y{index} find v({output}) at={read}"]
    fields = [f"$&s{index}"] + [f"$&a{index}_{k}" for k in range(len(behaviour.inputs))] + [f"$&z{index}", f"$&y{index}"]
    if is_held:
        end = _seconds(timeline.pull_end)
        reads += [f"meas tran q{index} find v({gate.probe}) at={end}",
                  f"meas tran p{index} find v({output}) at={end}"]
        fields += [f"$&q{index}", f"$&p{index}"]
    else:
        fields += [NO_VALUE, NO_VALUE]
    bits = "".join(str(value) for _, value in state.vector)
    kind = "held" if is_held else "decided"
    reads.append(f'echo "@hold {cell} {bits} {state.state} {kind} {" ".join(fields)}"')
    return setup, reads


def _idle_lines(gate: Gate) -> list[str]:
    lines = [f"alter @v_{gate.cell}_{pin.lower()}[pwl] = [ 0 0 1 0 ]" for pin in gate.behaviour.inputs]
    return lines + [f"alter @i_{gate.cell}_pull[pwl] = [ 0 0 1 0 ]"]


def deck_text(gates: list[Gate], settings: Settings, hold: HoldSettings, header: list[str] | None = None) -> str:
    """One ngspice deck for every gate: run k takes each gate to its k-th stable state.

    It runs at the characteriser's leakage options. The header holds what
    signoff would otherwise supply (models, temperature, vdd and the cells).
    """
    timeline = Timeline.of(settings, hold)
    options = f"{settings.options} {settings.leakage_option_text}"
    states = {gate.cell: stable_states(gate.behaviour) for gate in gates}
    runs = max(len(found) for found in states.values())
    lines = ["* Hold and quiescent states of every threshold gate (generated by python3 -m ufncl.hold deck)"]
    lines += header or []
    lines += [
        f"* Each state is reached as the leakage states are, its currents are read after {spice_number(timeline.read / 1e6)} ms,",
        f"* and where Y is held by hysteresis ZN is then pulled towards the wrong rail with {spice_number(hold.pull_na)} nA",
        f"* for {spice_number(hold.pull_ns)} ns. Fields of each @hold line: cell, inputs, Y, held or decided, then",
        "* the VPWR current, each input's current, ZN and Y before the pull, and ZN and Y at the end of the pull.",
        f".options {options}",
        ".csparam vdd={vdd}",
    ]
    for gate in gates:
        lines += _circuit(gate, settings.loads_pf[0])
    lines += ["", ".control", "set noaskquit", 'echo "@hold-supply $&vdd"']
    for run in range(runs):
        setup, reads = [], []
        for gate in gates:
            if run >= len(states[gate.cell]):
                setup += _idle_lines(gate)
                continue
            more_setup, more_reads = _state_lines(gate, states[gate.cell][run], len(reads), timeline, hold)
            setup += more_setup
            reads += more_reads
        lines += ["", f"* run {run + 1} of {runs}"] + setup
        lines.append(f"tran {_seconds(timeline.stop / settings.points_per_run)} {_seconds(timeline.stop)}")
        lines += reads + ["destroy all"]
    lines += ['echo "@hold-end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reader

@dataclass(frozen=True)
class Reading:
    cell: str
    inputs: tuple[str, ...]
    bits: str
    state: int
    held: bool
    supply: float
    currents: tuple[float, ...]
    zn: float
    y: float
    pulled_zn: float | None
    pulled: float | None

    def place(self) -> str:
        return f"{self.cell} with {' '.join(self.inputs)} at {' '.join(self.bits)} and Y at {self.state}"


@dataclass(frozen=True)
class Worst:
    value: float
    reading: Reading
    pin: str | None = None

    def place(self) -> str:
        where = self.reading.place()
        return f"{where}, input {self.pin}" if self.pin else where


def _float(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise HoldError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise HoldError(f"{where}: {text!r} is not a finite number")
    return value


def parse(text: str, gates: list[Gate]) -> tuple[float, list[Reading]]:
    """The supply and every state's reading from the bench's printout, which must hold every state once."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("@hold")]
    supplies = [line for line in lines if line.split()[0] == "@hold-supply"]
    if len(supplies) != 1 or len(supplies[0].split()) != 2:
        raise HoldError(f"the printout holds {len(supplies)} @hold-supply lines, not one with a value")
    vdd = _float(supplies[0].split()[1], "@hold-supply")
    if vdd <= 0:
        raise HoldError(f"@hold-supply: {vdd} V is no supply")
    if not lines or lines[-1] != "@hold-end":
        raise HoldError("the printout stops before @hold-end")
    expected = {}
    for gate in gates:
        for state in stable_states(gate.behaviour):
            bits = "".join(str(value) for _, value in state.vector)
            expected[(gate.cell, bits, state.state)] = (gate, held(gate.behaviour, state))
    readings = {}
    for line in lines:
        words = line.split()
        if words[0] in ("@hold-supply", "@hold-end"):
            continue
        if words[0] != "@hold" or len(words) < 5:
            raise HoldError(f"unread line {line!r}")
        cell, bits, state_text, kind = words[1:5]
        where = f"{cell} {bits} Y {state_text}"
        if state_text not in ("0", "1"):
            raise HoldError(f"{where}: Y must be 0 or 1")
        key = (cell, bits, int(state_text))
        if key not in expected:
            raise HoldError(f"{where}: no such state of a threshold gate")
        if key in readings:
            raise HoldError(f"{where}: read twice")
        gate, is_held = expected[key]
        if kind != ("held" if is_held else "decided"):
            raise HoldError(f"{where}: marked {kind}, but the behaviour makes it {'held' if is_held else 'decided'}")
        count = len(gate.behaviour.inputs)
        values = words[5:]
        if len(values) != count + 5:
            raise HoldError(f"{where}: {len(values)} values, not {count + 5}")
        numbers = [_float(value, where) for value in values[:-2]]
        if is_held:
            pulled_zn, pulled = (_float(value, where) for value in values[-2:])
        elif values[-2:] != [NO_VALUE, NO_VALUE]:
            raise HoldError(f"{where}: a decided state has no pull, but the line gives {' '.join(values[-2:])!r}")
        else:
            pulled_zn = pulled = None
        readings[key] = Reading(cell, gate.behaviour.inputs, bits, int(state_text), is_held, numbers[0],
                                tuple(numbers[1:1 + count]), numbers[-2], numbers[-1], pulled_zn, pulled)
    if missing := [key for key in expected if key not in readings]:
        cell, bits, state = missing[0]
        raise HoldError(f"{len(missing)} states were not read, first {cell} {bits} Y {state}")
    return vdd, [readings[key] for key in expected]


def hold_ratio(reading: Reading, vdd: float) -> float:
    """Y over VDD at the end of the pull where Y is held at 1, and one less that where it is held at 0."""
    return reading.pulled / vdd if reading.state else 1 - reading.pulled / vdd


def zn_margin(reading: Reading, vdd: float) -> float:
    """One less ZN's distance from its rail as a share of VDD, before the pull and at its end.

    ZN's rail is VGND where Y is 1. A held state takes the worse of its two readings.
    """
    rail = 0.0 if reading.state else vdd
    levels = [reading.zn] if reading.pulled_zn is None else [reading.zn, reading.pulled_zn]
    return min(1 - abs(level - rail) / vdd for level in levels)


def worst(readings: list[Reading], vdd: float) -> dict[str, Worst]:
    """The worst state of each figure; among equals the first in the deck's order stands."""
    if not readings:
        raise HoldError("no state was read")
    held_states = [reading for reading in readings if reading.held]
    if not held_states:
        raise HoldError("no state is held by hysteresis, so the hold ratio has nothing to judge")
    least = lambda items, key: min(items, key=key)
    ratio = least(held_states, lambda reading: hold_ratio(reading, vdd))
    margin = least(readings, lambda reading: zn_margin(reading, vdd))
    supply = max(readings, key=lambda reading: abs(reading.supply))
    pins = [(abs(current), reading, pin) for reading in readings for pin, current in zip(reading.inputs, reading.currents)]
    current, reading, pin = max(pins, key=lambda item: item[0])
    return {
        "hold_ratio": Worst(hold_ratio(ratio, vdd), ratio),
        "zn_margin": Worst(zn_margin(margin, vdd), margin),
        "supply_current": Worst(abs(supply.supply), supply),
        "input_current": Worst(current, reading, pin),
    }


def summary_lines(found: dict[str, Worst], hold: HoldSettings, readings: list[Reading]) -> list[str]:
    supply_na, input_na = found["supply_current"].value * 1e9, found["input_current"].value * 1e9
    lines = [
        f"states = {len(readings)}",
        f"held_states = {sum(reading.held for reading in readings)}",
        f"hold_ratio = {found['hold_ratio'].value:.6g}",
        f"zn_margin = {found['zn_margin'].value:.6g}",
        f"supply_current_na = {supply_na:.6g}",
        f"input_current_na = {input_na:.6g}",
        f"supply_current_share = {supply_na / hold.supply_limit_na:.6g}",
        f"input_current_share = {input_na / hold.input_limit_na:.6g}",
    ]
    lines += [f"worst {name}: {item.place()}" for name, item in found.items()]
    return lines


def cell_lines(readings: list[Reading], vdd: float) -> list[str]:
    """The worst of each figure within each cell, with no figure for signoff to read."""
    lines = []
    for cell in dict.fromkeys(reading.cell for reading in readings):
        own = [reading for reading in readings if reading.cell == cell]
        ratios = [hold_ratio(reading, vdd) for reading in own if reading.held]
        ratio = f"{min(ratios):.4f}" if ratios else "no held state"
        margin = min(zn_margin(reading, vdd) for reading in own)
        supply = max(abs(reading.supply) for reading in own) * 1e9
        current = max(abs(value) for reading in own for value in reading.currents) * 1e9
        lines.append(f"cell {cell}: hold ratio {ratio}, ZN margin {margin:.4f}, "
                     f"supply {supply:.4g} nA, input {current:.3g} nA")
    return lines


# Entry

def write_deck(out: Path, root: Path = ROOT) -> None:
    gates = load_gates(root)
    settings, hold = load_settings(root / "rules" / "characterisation.toml"), load_hold_settings(root / "rules" / "characterisation.toml")
    publish(out, deck_text(gates, settings, hold))


def summarise(log: Path, root: Path = ROOT) -> list[str]:
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise HoldError(f"{log}: file not found") from None
    gates = load_gates(root)
    hold = load_hold_settings(root / "rules" / "characterisation.toml")
    vdd, readings = parse(text, gates)
    return summary_lines(worst(readings, vdd), hold, readings) + cell_lines(readings, vdd)


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ufncl.hold")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the bench's deck")
    deck.add_argument("--out", type=Path, default=Path("build/hold/hold.sp"))
    summary = commands.add_parser("summary", help="print the worst figures from a run's printout")
    summary.add_argument("--log", type=Path, help="the printout, by default run.log in $SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    root = Path.cwd()
    try:
        if options.command == "deck":
            if options.out.exists():
                options.out.unlink()
            write_deck(options.out, root)
            print(f"wrote {options.out}")
            return 0
        log = options.log
        if log is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise HoldError("no --log and no SIGNOFF_DIR")
            log = Path(folder) / "run.log"
        for line in summarise(log, root):
            print(line)
        return 0
    except (HoldError, ValueError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
