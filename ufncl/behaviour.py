"""Load, check and evaluate cell behaviour files."""

from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
FUNCTIONS = ("threshold", "combinational", "none")

COMMON_FIELDS = ("cell", "inputs", "outputs", "function")
FUNCTION_FIELDS = {
    "threshold": ("threshold", "weights", "set", "reset", "reset_pin"),
    "combinational": ("expression",),
    "none": (),
}
ALL_FIELDS = COMMON_FIELDS + tuple(
    name for names in FUNCTION_FIELDS.values() for name in names
)

PORT_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
CELL_NAME = re.compile(r"ufncl_[a-z0-9_]+\Z")


# Boolean expressions

@dataclass(frozen=True)
class Constant:
    value: int

    def evaluate(self, vector: dict[str, int]) -> int:
        return self.value

    def names(self) -> set[str]:
        return set()


@dataclass(frozen=True)
class Input:
    name: str

    def evaluate(self, vector: dict[str, int]) -> int:
        return vector[self.name]

    def names(self) -> set[str]:
        return {self.name}


@dataclass(frozen=True)
class Not:
    operand: "Expression"

    def evaluate(self, vector: dict[str, int]) -> int:
        return 1 - self.operand.evaluate(vector)

    def names(self) -> set[str]:
        return self.operand.names()


@dataclass(frozen=True)
class And:
    operands: tuple["Expression", ...]

    def evaluate(self, vector: dict[str, int]) -> int:
        return int(all(operand.evaluate(vector) for operand in self.operands))

    def names(self) -> set[str]:
        return set().union(*(operand.names() for operand in self.operands))


@dataclass(frozen=True)
class Or:
    operands: tuple["Expression", ...]

    def evaluate(self, vector: dict[str, int]) -> int:
        return int(any(operand.evaluate(vector) for operand in self.operands))

    def names(self) -> set[str]:
        return set().union(*(operand.names() for operand in self.operands))


Expression = Constant | Input | Not | And | Or

def expression_text(expression: Expression, negate: str = "!", conjunction: str = "&",
                    disjunction: str = "|", constants: tuple[str, str] = ("0", "1")) -> str:
    """Text of a parsed expression in one tool's operators, with an And or Or operand in parentheses."""
    def operand(inner: Expression) -> str:
        text = expression_text(inner, negate, conjunction, disjunction, constants)
        return f"({text})" if isinstance(inner, (And, Or)) else text

    if isinstance(expression, Constant):
        return constants[expression.value]
    if isinstance(expression, Input):
        return expression.name
    if isinstance(expression, Not):
        return f"{negate}{operand(expression.operand)}"
    if isinstance(expression, And):
        return conjunction.join(operand(inner) for inner in expression.operands)
    if isinstance(expression, Or):
        return disjunction.join(operand(inner) for inner in expression.operands)
    raise TypeError(f"not an expression: {expression!r}")


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([&|!()]))")


def parse_expression(text: str) -> Expression:
    """Parse a Boolean expression over & | ! ( ) names and 1/0.

    Precedence from highest is ! then & then |.
    """
    tokens = _tokenize(text)
    parser = _Parser(text, tokens)
    expression = parser.parse_or()
    if parser.position < len(tokens):
        raise ValueError(
            f"unexpected {tokens[parser.position]!r} in {text!r}"
        )
    return expression


def _tokenize(text: str) -> list[str]:
    tokens = []
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if match is None:
            character = text[position:].lstrip()[0]
            raise ValueError(f"unexpected character {character!r} in {text!r}")
        tokens.append(match.group(match.lastindex))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text: str, tokens: list[str]):
        self.text = text
        self.tokens = tokens
        self.position = 0

    def peek(self) -> str | None:
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self) -> str:
        token = self.peek()
        if token is None:
            raise ValueError(f"expression {self.text!r} ends too early")
        self.position += 1
        return token

    def parse_or(self) -> Expression:
        operands = [self.parse_and()]
        while self.peek() == "|":
            self.take()
            operands.append(self.parse_and())
        return operands[0] if len(operands) == 1 else Or(tuple(operands))

    def parse_and(self) -> Expression:
        operands = [self.parse_not()]
        while self.peek() == "&":
            self.take()
            operands.append(self.parse_not())
        return operands[0] if len(operands) == 1 else And(tuple(operands))

    def parse_not(self) -> Expression:
        token = self.take()
        if token == "!":
            return Not(self.parse_not())
        if token == "(":
            inner = self.parse_or()
            if self.take() != ")":
                raise ValueError(f"missing ')' in {self.text!r}")
            return inner
        if token in ("0", "1"):
            return Constant(int(token))
        if PORT_NAME.match(token):
            return Input(token)
        raise ValueError(f"unexpected {token!r} in {self.text!r}")


# Behaviour

@dataclass
class Behaviour:
    path: Path
    cell: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: str
    threshold: int | None = None
    weights: dict[str, int] = field(default_factory=dict)
    set_condition: Expression | None = None
    reset: str | None = None
    reset_pin: str | None = None
    expressions: dict[str, Expression] = field(default_factory=dict)

    @property
    def data_inputs(self) -> tuple[str, ...]:
        """The inputs that the threshold counts, without the reset pin."""
        return tuple(name for name in self.inputs if name != self.reset_pin)

    def vectors(self) -> list[dict[str, int]]:
        """Every input vector, first input most significant."""
        return [
            dict(zip(self.inputs, values))
            for values in itertools.product((0, 1), repeat=len(self.inputs))
        ]

    def sets(self, vector: dict[str, int]) -> bool:
        """The set condition of a threshold gate, whatever the reset pin is."""
        self._require("threshold")
        self._check_vector(vector)
        if self.set_condition is not None:
            return bool(self.set_condition.evaluate(vector))
        return self._weighted_sum(vector) >= self.threshold

    def next_state(self, vector: dict[str, int], state: int) -> int:
        """Output of a threshold gate after the vector, from the held state."""
        if state not in (0, 1):
            raise ValueError(f"{self.cell}: state must be 0 or 1, not {state!r}")
        self._check_vector(vector)
        if self.reset_pin is not None and vector[self.reset_pin]:
            return 0
        if self.sets(vector):
            return 1
        if not any(vector[name] for name in self.data_inputs):
            return 0
        return state

    def next_or_hold(self, vector: dict[str, int]) -> int | None:
        """Next output of a threshold gate, or None where it keeps its state."""
        from_0, from_1 = self.next_state(vector, 0), self.next_state(vector, 1)
        return from_0 if from_0 == from_1 else None

    def evaluate(self, vector: dict[str, int]) -> dict[str, int]:
        """Outputs of a combinational cell."""
        self._require("combinational")
        self._check_vector(vector)
        return {
            output: self.expressions[output].evaluate(vector)
            for output in self.outputs
        }

    def _weighted_sum(self, vector: dict[str, int]) -> int:
        return sum(self.weights[name] * vector[name] for name in self.data_inputs)

    def _require(self, function: str) -> None:
        if self.function != function:
            raise ValueError(
                f"{self.cell}: function is {self.function!r}, not {function!r}"
            )

    def _check_vector(self, vector: dict[str, int]) -> None:
        if set(vector) != set(self.inputs):
            raise ValueError(
                f"{self.cell}: vector names {sorted(vector)}, "
                f"expected {list(self.inputs)}"
            )
        for name, value in vector.items():
            if value not in (0, 1) or isinstance(value, bool):
                raise ValueError(
                    f"{self.cell}: input {name} is {value!r}, not 0 or 1"
                )


class TruthRow(NamedTuple):
    vector: dict[str, int]
    next_from_0: dict[str, int]
    next_from_1: dict[str, int]


def truth_rows(behaviour: Behaviour) -> list[TruthRow]:
    """Next outputs for every input vector, from state 0 and from state 1.

    Vectors come in binary counting order, first input most significant.
    A cell with no outputs has no rows.
    """
    if not behaviour.outputs:
        return []
    rows = []
    for vector in behaviour.vectors():
        if behaviour.function == "threshold":
            (output,) = behaviour.outputs
            from_0 = {output: behaviour.next_state(vector, 0)}
            from_1 = {output: behaviour.next_state(vector, 1)}
        else:
            from_0 = behaviour.evaluate(vector)
            from_1 = dict(from_0)
        rows.append(TruthRow(vector, from_0, from_1))
    return rows


# Loading

def load(path: str | Path) -> Behaviour:
    """Read and check one behaviour file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read file ({error})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML ({error})") from None
    return _Loader(path, data).load()


class _Loader:
    def __init__(self, path: Path, data: dict):
        self.path = path
        self.data = data

    def fail(self, name: str, message: str) -> ValueError:
        return ValueError(f"{self.path}: field {name!r} {message}")

    def load(self) -> Behaviour:
        for name in self.data:
            if name not in ALL_FIELDS:
                raise self.fail(name, "is unknown")
        for name in COMMON_FIELDS:
            if name not in self.data:
                raise self.fail(name, "is missing")

        function = self.data["function"]
        if function not in FUNCTIONS:
            raise self.fail(
                "function", f"is {function!r}, expected one of {list(FUNCTIONS)}"
            )
        for name in self.data:
            if name not in COMMON_FIELDS and name not in FUNCTION_FIELDS[function]:
                raise self.fail(name, f"is not used by function {function!r}")

        behaviour = Behaviour(
            path=self.path,
            cell=self.cell(),
            inputs=self.ports("inputs"),
            outputs=self.ports("outputs"),
            function=function,
        )
        overlap = set(behaviour.inputs) & set(behaviour.outputs)
        if overlap:
            raise self.fail("outputs", f"repeats input {sorted(overlap)[0]}")

        if function == "threshold":
            self.load_threshold(behaviour)
        elif function == "combinational":
            self.load_combinational(behaviour)
        elif behaviour.inputs or behaviour.outputs:
            name = "inputs" if behaviour.inputs else "outputs"
            raise self.fail(name, "must be empty for function 'none'")
        return behaviour

    def cell(self) -> str:
        cell = self.data["cell"]
        if not isinstance(cell, str) or not CELL_NAME.match(cell):
            raise self.fail("cell", f"is {cell!r}, expected a name like ufncl_th22_1")
        if self.path.name != f"{cell}.behaviour.toml":
            raise self.fail("cell", f"is {cell!r}, but the file is {self.path.name}")
        return cell

    def ports(self, name: str) -> tuple[str, ...]:
        ports = self.data[name]
        if not isinstance(ports, list):
            raise self.fail(name, "must be a list of port names")
        for port in ports:
            if not isinstance(port, str) or not PORT_NAME.match(port):
                raise self.fail(name, f"has {port!r}, which is not a port name")
            if port in SUPPLY_PORTS:
                raise self.fail(name, f"names the supply port {port}")
        if len(set(ports)) != len(ports):
            raise self.fail(name, "repeats a port")
        return tuple(ports)

    def expression(self, name: str, text, inputs: tuple[str, ...]) -> Expression:
        if not isinstance(text, str):
            raise self.fail(name, "must be a string")
        try:
            expression = parse_expression(text)
        except ValueError as error:
            raise self.fail(name, f"cannot be parsed ({error})") from None
        unknown = expression.names() - set(inputs)
        if unknown:
            raise self.fail(name, f"names {sorted(unknown)[0]}, which is not an input")
        return expression

    def load_threshold(self, behaviour: Behaviour) -> None:
        if not behaviour.inputs:
            raise self.fail("inputs", "must name at least one input")
        if len(behaviour.outputs) != 1:
            raise self.fail("outputs", "must name exactly one output")

        reset = self.data.get("reset", "all")
        if reset != "all":
            raise self.fail("reset", f"is {reset!r}, expected 'all'")
        behaviour.reset = reset
        if "reset_pin" in self.data:
            behaviour.reset_pin = self.reset_pin(behaviour.inputs)
        data_inputs = behaviour.data_inputs

        has_threshold = "threshold" in self.data
        has_set = "set" in self.data
        if not has_threshold and not has_set:
            raise self.fail("threshold", "is missing, and so is 'set'")
        if "weights" in self.data and not has_threshold:
            raise self.fail("weights", "needs a threshold")

        if has_threshold:
            behaviour.weights = self.weights(data_inputs)
            behaviour.threshold = self.threshold(sum(behaviour.weights.values()))
        if has_set:
            behaviour.set_condition = self.expression(
                "set", self.data["set"], behaviour.inputs
            )
            if behaviour.reset_pin in behaviour.set_condition.names():
                raise self.fail("set", f"names the reset pin {behaviour.reset_pin}")
        self.check_set(behaviour, has_threshold and has_set)

    def reset_pin(self, inputs: tuple[str, ...]) -> str:
        pin = self.data["reset_pin"]
        if not isinstance(pin, str) or pin not in inputs:
            raise self.fail("reset_pin", f"is {pin!r}, which is not an input")
        if len(inputs) < 2:
            raise self.fail("reset_pin", "leaves no input for the threshold")
        return pin

    def weights(self, inputs: tuple[str, ...]) -> dict[str, int]:
        given = self.data.get("weights", {})
        if not isinstance(given, dict):
            raise self.fail("weights", "must be a table of input weights")
        for name, weight in given.items():
            if name == self.data.get("reset_pin"):
                raise self.fail("weights", f"names the reset pin {name}")
            if name not in inputs:
                raise self.fail("weights", f"names {name}, which is not an input")
            if type(weight) is not int or weight < 1:
                raise self.fail(
                    "weights", f"gives {name} {weight!r}, expected an integer of at least 1"
                )
        return {name: given.get(name, 1) for name in inputs}

    def threshold(self, weight_sum: int) -> int:
        threshold = self.data["threshold"]
        if type(threshold) is not int:
            raise self.fail("threshold", f"is {threshold!r}, expected an integer")
        if threshold < 1:
            raise self.fail("threshold", f"is {threshold}, below 1")
        if threshold > weight_sum:
            raise self.fail("threshold", f"is {threshold}, above the weight sum {weight_sum}")
        return threshold

    def check_set(self, behaviour: Behaviour, both_forms: bool) -> None:
        vectors = [
            vector for vector in behaviour.vectors()
            if behaviour.reset_pin is None or not vector[behaviour.reset_pin]
        ]
        if both_forms:
            for vector in vectors:
                by_weights = behaviour._weighted_sum(vector) >= behaviour.threshold
                by_expression = bool(behaviour.set_condition.evaluate(vector))
                if by_weights != by_expression:
                    raise self.fail(
                        "set",
                        f"gives {int(by_expression)} for {_show(vector)}, "
                        f"but threshold and weights give {int(by_weights)}",
                    )
        if behaviour.sets(vectors[0]):
            raise self.fail("set", "holds with every input at 0")
        for vector in vectors:
            if not behaviour.sets(vector):
                continue
            for name in behaviour.data_inputs:
                if vector[name]:
                    continue
                raised = dict(vector, **{name: 1})
                if not behaviour.sets(raised):
                    raise self.fail(
                        "set",
                        f"is not monotonic, since it holds for {_show(vector)} "
                        f"but not for {_show(raised)}",
                    )

    def load_combinational(self, behaviour: Behaviour) -> None:
        if not behaviour.outputs:
            raise self.fail("outputs", "must name at least one output")
        given = self.data.get("expression")
        if not isinstance(given, dict):
            raise self.fail("expression", "must be a table with one entry per output")
        for name in given:
            if name not in behaviour.outputs:
                raise self.fail("expression", f"names {name}, which is not an output")
        for output in behaviour.outputs:
            if output not in given:
                raise self.fail("expression", f"has no entry for output {output}")
            behaviour.expressions[output] = self.expression(
                f"expression.{output}", given[output], behaviour.inputs
            )


def _show(vector: dict[str, int]) -> str:
    return " ".join(f"{name}={value}" for name, value in vector.items())
