"""Arcs, side states and stable states of a threshold gate, from its behaviour file."""

from __future__ import annotations

import itertools
from dataclasses import dataclass

from ufncl.behaviour import Behaviour


@dataclass(frozen=True)
class ArcRun:
    """One set arc and the reset arc of the same pin, in one transient.

    The side inputs rise, the pin rises and completes the threshold (set), the
    side inputs fall while Y holds, and the pin falls last (reset).
    """

    cell: str
    pin: str
    output: str
    side: tuple[str, ...]

    @property
    def side_name(self) -> str:
        return "+".join(self.side) if self.side else "none"


@dataclass(frozen=True)
class CapacitanceRun:
    """The pin rises and falls alone, with the others in a state that keeps Y."""

    cell: str
    pin: str
    output: str
    output_switches: bool


@dataclass(frozen=True)
class StableState:
    """Inputs and the held output of one leakage state."""

    cell: str
    vector: tuple[tuple[str, int], ...]
    output: str
    state: int

    @property
    def asserted(self) -> tuple[str, ...]:
        return tuple(name for name, value in self.vector if value)

    def when(self) -> str:
        terms = [name if value else f"!{name}" for name, value in self.vector]
        terms.append(self.output if self.state else f"!{self.output}")
        return "&".join(terms)


def _require_threshold(behaviour: Behaviour) -> str:
    if behaviour.function != "threshold":
        raise ValueError(
            f"{behaviour.cell}: function {behaviour.function!r} has no characterisation "
            "(threshold gates only)"
        )
    (output,) = behaviour.outputs
    everything = {name: 1 for name in behaviour.inputs}
    if not behaviour.sets(everything):
        raise ValueError(f"{behaviour.cell}: all inputs asserted do not set {output}")
    return output


def _vector(behaviour: Behaviour, asserted) -> dict[str, int]:
    return {name: int(name in asserted) for name in behaviour.inputs}


def arc_runs(behaviour: Behaviour) -> list[ArcRun]:
    """Every pin with every side state that lets exactly that pin complete the threshold."""
    output = _require_threshold(behaviour)
    runs = []
    for pin in behaviour.inputs:
        others = [name for name in behaviour.inputs if name != pin]
        for count in range(len(others) + 1):
            for side in itertools.combinations(others, count):
                if behaviour.sets(_vector(behaviour, side)):
                    continue
                if behaviour.sets(_vector(behaviour, side + (pin,))):
                    runs.append(ArcRun(behaviour.cell, pin, output, side))
    missing = set(behaviour.inputs) - {run.pin for run in runs}
    if missing:
        raise ValueError(f"{behaviour.cell}: input {sorted(missing)[0]} never completes the threshold")
    return runs


def capacitance_runs(behaviour: Behaviour) -> list[CapacitanceRun]:
    """One run a pin, with the other inputs deasserted."""
    output = _require_threshold(behaviour)
    return [
        CapacitanceRun(behaviour.cell, pin, output, behaviour.sets(_vector(behaviour, (pin,))))
        for pin in behaviour.inputs
    ]


def stable_states(behaviour: Behaviour) -> list[StableState]:
    """Every input vector with each output value that it can hold."""
    output = _require_threshold(behaviour)
    states = []
    for vector in behaviour.vectors():
        values = sorted({behaviour.next_state(vector, 0), behaviour.next_state(vector, 1)})
        for state in values:
            states.append(StableState(behaviour.cell, tuple(vector.items()), output, state))
    return states


def route_to_state(behaviour: Behaviour, state: StableState) -> tuple[dict[str, int], dict[str, int]]:
    """Start vector and the inputs that move together to reach the state.

    A state at 0 starts from every input deasserted and raises its asserted
    inputs. A state at 1 starts from every input asserted and lowers the
    others. Either start has one solution, and the output keeps its value on
    the way to a held state.
    """
    if state.state == 0:
        start = {name: 0 for name in behaviour.inputs}
        moving = {name: +1 for name in state.asserted}
    else:
        start = {name: 1 for name in behaviour.inputs}
        moving = {name: -1 for name in behaviour.inputs if name not in state.asserted}
    return start, moving
