"""Arcs, side states and stable states of a logic cell, from its behaviour file."""

from __future__ import annotations

import itertools
from dataclasses import dataclass

from ufncl.behaviour import Behaviour

RISE, FALL = "rise", "fall"
POSITIVE, NEGATIVE = "positive_unate", "negative_unate"

# Kinds of arc run
THRESHOLD = "threshold"
COMBINATIONAL = "combinational"
RESET = "reset"


def when_text(vector: tuple[tuple[str, int], ...], output: str, state: int, output_in_when: bool) -> str:
    """A Liberty when of the inputs' values, and of the output's where it is not decided by them."""
    terms = [name if value else f"!{name}" for name, value in vector]
    if output_in_when:
        terms.append(output if state else f"!{output}")
    return "&".join(terms)


@dataclass(frozen=True)
class Edge:
    """One measured edge, as the related pin and the output move."""

    pin: str
    output: str


@dataclass(frozen=True)
class ArcRun:
    """The measured edges of one related pin with the inputs in one side state.

    threshold: the side inputs rise, the pin rises and completes the threshold
    (set), the side inputs fall while the output holds, and the pin falls last
    (reset).
    combinational: the side inputs are held, and the pin rises then falls.
    reset: every data input rises, those outside the side state fall, and the
    reset pin rises. Where the side state sets the output, the reset pin then
    falls again (release).
    """

    cell: str
    pin: str
    output: str
    side: tuple[str, ...]
    kind: str
    sense: str
    edges: tuple[Edge, ...]

    @property
    def side_name(self) -> str:
        return "+".join(self.side) if self.side else "none"


@dataclass(frozen=True)
class CapacitanceRun:
    """The pin rises and falls alone, with the other inputs deasserted.

    rest is the output's level with every input deasserted, where the run
    starts and ends.
    """

    cell: str
    pin: str
    output: str
    output_switches: bool
    rest: int


@dataclass(frozen=True)
class InputEnergyRun:
    """The pin rises and falls in one side state of the other inputs, and the output keeps its value.

    side holds the other inputs' values. state is the output's value, which
    a threshold gate's when names and a combinational cell's follows from
    the inputs.
    """

    cell: str
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    state: int
    output_in_when: bool = True

    def vector(self, level: int) -> dict[str, int]:
        return dict(self.side) | {self.pin: level}

    def when(self) -> str:
        return when_text(self.side, self.output, self.state, self.output_in_when)


@dataclass(frozen=True)
class PulseRun:
    """Pulses of the reset pin from one held state in which the output is 1, which the reset must leave at 0."""

    cell: str
    pin: str
    output: str
    side: tuple[str, ...]

    @property
    def side_name(self) -> str:
        return "+".join(self.side) if self.side else "none"


@dataclass(frozen=True)
class StableState:
    """Inputs and the held output of one leakage state."""

    cell: str
    vector: tuple[tuple[str, int], ...]
    output: str
    state: int
    output_in_when: bool = True

    @property
    def asserted(self) -> tuple[str, ...]:
        return tuple(name for name, value in self.vector if value)

    def when(self) -> str:
        return when_text(self.vector, self.output, self.state, self.output_in_when)


def _output(behaviour: Behaviour) -> str:
    if behaviour.function == "threshold":
        (output,) = behaviour.outputs
        everything = {name: int(name != behaviour.reset_pin) for name in behaviour.inputs}
        if not behaviour.sets(everything):
            raise ValueError(f"{behaviour.cell}: all inputs asserted do not set {output}")
        return output
    if behaviour.function == "combinational":
        if len(behaviour.outputs) != 1:
            raise ValueError(
                f"{behaviour.cell}: {len(behaviour.outputs)} outputs, "
                "and a combinational cell is characterised with one output only"
            )
        return behaviour.outputs[0]
    raise ValueError(f"{behaviour.cell}: function {behaviour.function!r} has no characterisation")


def _vector(behaviour: Behaviour, asserted) -> dict[str, int]:
    return {name: int(name in asserted) for name in behaviour.inputs}


def arc_runs(behaviour: Behaviour) -> list[ArcRun]:
    """Every run of the cell's arcs, in the order of its inputs."""
    output = _output(behaviour)
    if behaviour.function == "combinational":
        return _combinational_runs(behaviour, output)
    runs = _threshold_runs(behaviour, output)
    if behaviour.reset_pin is not None:
        runs += _reset_runs(behaviour, output)
    return runs


def _threshold_runs(behaviour: Behaviour, output: str) -> list[ArcRun]:
    """Every data pin with every side state that lets exactly that pin complete the threshold.

    The reset pin stays deasserted in every such run.
    """
    edges = (Edge(RISE, RISE), Edge(FALL, FALL))
    runs = []
    for pin in behaviour.data_inputs:
        others = [name for name in behaviour.data_inputs if name != pin]
        for count in range(len(others) + 1):
            for side in itertools.combinations(others, count):
                if behaviour.sets(_vector(behaviour, side)):
                    continue
                if behaviour.sets(_vector(behaviour, side + (pin,))):
                    runs.append(ArcRun(behaviour.cell, pin, output, side, THRESHOLD, POSITIVE, edges))
    missing = set(behaviour.data_inputs) - {run.pin for run in runs}
    if missing:
        raise ValueError(f"{behaviour.cell}: input {sorted(missing)[0]} never completes the threshold")
    return runs


def _reset_runs(behaviour: Behaviour, output: str) -> list[ArcRun]:
    """The reset pin from every held state of the data inputs in which the output is 1."""
    pin = behaviour.reset_pin
    runs = []
    for vector in behaviour.vectors():
        if vector[pin] or behaviour.next_state(vector, 1) != 1:
            continue
        side = tuple(name for name in behaviour.data_inputs if vector[name])
        edges = (Edge(RISE, FALL),)
        if behaviour.sets(vector):
            edges += (Edge(FALL, RISE),)
        runs.append(ArcRun(behaviour.cell, pin, output, side, RESET, NEGATIVE, edges))
    return runs


def input_energy_runs(behaviour: Behaviour) -> list[InputEnergyRun]:
    """Every input with every side state in which both its edges leave the output as it is."""
    output = _output(behaviour)
    combinational = behaviour.function == "combinational"
    runs = []
    for pin in behaviour.inputs:
        others = [name for name in behaviour.inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, values))
            low, high = dict(side) | {pin: 0}, dict(side) | {pin: 1}
            if combinational:
                level = behaviour.evaluate(low)[output]
                if behaviour.evaluate(high)[output] == level:
                    runs.append(InputEnergyRun(behaviour.cell, pin, output, side, level, False))
                continue
            for state in (0, 1):
                # Both ends must hold the output, so neither edge moves it.
                if behaviour.next_state(low, state) == state and behaviour.next_state(high, state) == state:
                    runs.append(InputEnergyRun(behaviour.cell, pin, output, side, state))
    return runs


def pulse_runs(behaviour: Behaviour) -> list[PulseRun]:
    """The reset pin's pulses from every held state of the data inputs in which the output is 1."""
    if behaviour.function != "threshold" or behaviour.reset_pin is None:
        return []
    output, pin = _output(behaviour), behaviour.reset_pin
    runs = []
    for vector in behaviour.vectors():
        if vector[pin] or behaviour.next_or_hold(vector) is not None:
            continue
        side = tuple(name for name in behaviour.data_inputs if vector[name])
        runs.append(PulseRun(behaviour.cell, pin, output, side))
    return runs


def sense(behaviour: Behaviour, pin: str) -> str:
    """Unateness of a combinational cell's output in one input; a non-unate input is refused."""
    output = _output(behaviour)
    rising = falling = False
    for side in side_states(behaviour, pin):
        low = behaviour.evaluate(_vector(behaviour, side))[output]
        high = behaviour.evaluate(_vector(behaviour, side + (pin,)))[output]
        rising |= high > low
        falling |= high < low
    if not rising and not falling:
        raise ValueError(f"{behaviour.cell}: input {pin} never changes {output}")
    if rising and falling:
        raise ValueError(
            f"{behaviour.cell}: {output} is not unate in {pin} (it rises with {pin} "
            f"in one side state and falls in another), which has no characterisation"
        )
    return POSITIVE if rising else NEGATIVE


def side_states(behaviour: Behaviour, pin: str) -> list[tuple[str, ...]]:
    """The asserted other inputs of each side state in which the pin moves the output."""
    output = _output(behaviour)
    others = [name for name in behaviour.inputs if name != pin]
    states = []
    for count in range(len(others) + 1):
        for side in itertools.combinations(others, count):
            low = behaviour.evaluate(_vector(behaviour, side))[output]
            high = behaviour.evaluate(_vector(behaviour, side + (pin,)))[output]
            if low != high:
                states.append(side)
    return states


def _combinational_runs(behaviour: Behaviour, output: str) -> list[ArcRun]:
    runs = []
    for pin in behaviour.inputs:
        unate = sense(behaviour, pin)
        states = side_states(behaviour, pin)
        if unate == POSITIVE:
            edges = (Edge(RISE, RISE), Edge(FALL, FALL))
        else:
            edges = (Edge(RISE, FALL), Edge(FALL, RISE))
        runs += [ArcRun(behaviour.cell, pin, output, side, COMBINATIONAL, unate, edges) for side in states]
    return runs


def capacitance_runs(behaviour: Behaviour) -> list[CapacitanceRun]:
    """One run a pin, with the other inputs deasserted."""
    output = _output(behaviour)
    rest = _level(behaviour, output, _vector(behaviour, ()))
    return [
        CapacitanceRun(
            behaviour.cell, pin, output,
            _level(behaviour, output, _vector(behaviour, (pin,))) != rest, rest,
        )
        for pin in behaviour.inputs
    ]


def _level(behaviour: Behaviour, output: str, vector: dict[str, int]) -> int:
    """The output after the vector, from the level that all inputs deasserted give."""
    if behaviour.function == "combinational":
        return behaviour.evaluate(vector)[output]
    return behaviour.next_state(vector, 0)


def stable_states(behaviour: Behaviour) -> list[StableState]:
    """Every input vector with each output value that it can hold."""
    output = _output(behaviour)
    states = []
    for vector in behaviour.vectors():
        if behaviour.function == "combinational":
            value = behaviour.evaluate(vector)[output]
            states.append(StableState(behaviour.cell, tuple(vector.items()), output, value, False))
            continue
        values = sorted({behaviour.next_state(vector, 0), behaviour.next_state(vector, 1)})
        for state in values:
            states.append(StableState(behaviour.cell, tuple(vector.items()), output, state))
    return states


def route_to_state(behaviour: Behaviour, state: StableState) -> tuple[dict[str, int], dict[str, int]]:
    """Start vector and the inputs that move together to reach the state.

    A combinational cell starts in the state. A threshold gate's state at 0
    starts from every input deasserted and raises its asserted inputs. A state
    at 1 starts from every data input asserted and the reset pin deasserted,
    and lowers the other data inputs. Either start has one solution, and the
    output keeps its value on the way to a held state.
    """
    if behaviour.function == "combinational":
        return dict(state.vector), {}
    if state.state == 0:
        start = {name: 0 for name in behaviour.inputs}
        moving = {name: +1 for name in state.asserted}
        return start, moving
    if behaviour.reset_pin in state.asserted:
        raise ValueError(f"{behaviour.cell}: state {state.when()} holds 1 with the reset pin asserted")
    start = {name: int(name != behaviour.reset_pin) for name in behaviour.inputs}
    moving = {name: -1 for name in behaviour.data_inputs if name not in state.asserted}
    return start, moving
