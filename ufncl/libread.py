"""Read Liberty files and the values of their timing tables."""

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ufncl.behaviour import Expression, parse_expression


class LibertyError(ValueError):
    """A Liberty file that cannot be read, or a value that it does not hold."""


# Tokens

PUNCTUATION = "(){}:;,"
WORD = re.compile(r'(?:[^\s(){}:;,"\\/]|/(?!\*))+')
SPACE = re.compile(r"[ \t\r\f\v]+")
CONTINUATION = re.compile(r"\\[ \t\r]*\n")


@dataclass(frozen=True)
class Token:
    kind: str  # word, string or one punctuation character
    text: str
    line: int


def tokens(text: str, source: str) -> list[Token]:
    """Split Liberty text into words, strings and punctuation."""
    found = []
    position = 0
    line = 1
    while position < len(text):
        character = text[position]
        if character == "\n":
            line += 1
            position += 1
            continue
        match = SPACE.match(text, position)
        if match:
            position = match.end()
            continue
        match = CONTINUATION.match(text, position)
        if match:
            line += 1
            position = match.end()
            continue
        if text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{source}:{line}: comment is never closed")
            line += text.count("\n", position, end)
            position = end + 2
            continue
        if character == '"':
            start_line = line
            value, position, line = _string(text, position, line, source)
            found.append(Token("string", value, start_line))
            continue
        if character in PUNCTUATION:
            found.append(Token(character, character, line))
            position += 1
            continue
        match = WORD.match(text, position)
        if match is None:
            raise LibertyError(f"{source}:{line}: unexpected character {character!r}")
        found.append(Token("word", match.group(), line))
        position = match.end()
    return found


def _string(text: str, position: int, line: int, source: str) -> tuple[str, int, int]:
    """A quoted string from its opening quote, with line continuations removed."""
    start_line = line
    parts = []
    position += 1
    while True:
        if position >= len(text):
            raise LibertyError(f"{source}:{start_line}: string is never closed")
        character = text[position]
        if character == '"':
            return "".join(parts), position + 1, line
        match = CONTINUATION.match(text, position)
        if match:
            line += 1
            position = match.end()
            continue
        if character == "\n":
            line += 1
        parts.append(character)
        position += 1


# Groups

@dataclass
class Group:
    """One Liberty group with its attributes and inner groups."""

    kind: str
    names: tuple[str, ...]
    line: int
    simple: dict[str, str] = field(default_factory=dict)
    simple_lines: dict[str, int] = field(default_factory=dict)
    complex: list[tuple[str, tuple[str, ...]]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    def __str__(self) -> str:
        names = ", ".join(f'"{name}"' for name in self.names)
        return f"{self.kind} ({names})"

    def attribute(self, name: str) -> str | None:
        """The value of a simple attribute."""
        return self.simple.get(name)

    def values(self, name: str) -> tuple[str, ...] | None:
        """The arguments of the first complex attribute of that name."""
        for attribute, arguments in self.complex:
            if attribute == name:
                return arguments
        return None

    def children(self, kind: str, name: str | None = None) -> list["Group"]:
        """Inner groups of one kind, by first name when one is given."""
        return [
            group for group in self.groups
            if group.kind == kind and (name is None or group.names[:1] == (name,))
        ]


class _Parser:
    def __init__(self, found: list[Token], source: str):
        self.tokens = found
        self.source = source
        self.position = 0

    def fail(self, message: str, token: Token | None = None) -> LibertyError:
        if token is None:
            token = self.peek()
        if token is None:
            return LibertyError(f"{self.source}: file ends early, {message}")
        return LibertyError(f"{self.source}:{token.line}: {message}, found {token.text!r}")

    def peek(self) -> Token | None:
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self, kind: str, message: str) -> Token:
        token = self.peek()
        if token is None or token.kind != kind:
            raise self.fail(message)
        self.position += 1
        return token

    def accept(self, kind: str) -> bool:
        token = self.peek()
        if token is not None and token.kind == kind:
            self.position += 1
            return True
        return False

    def library(self) -> Group:
        name = self.take("word", "expected the library group")
        following = self.peek()
        if name.text != "library" or following is None or following.kind != "(":
            raise self.fail("expected the library group", name)
        group = self.statement(None, name)
        if self.peek() is not None:
            raise self.fail("expected nothing after the library group")
        return group

    def statement(self, parent: Group | None, name: Token):
        """One attribute or group after its name, added to the parent."""
        if self.accept(":"):
            value = self.peek()
            if value is None or value.kind not in ("word", "string"):
                raise self.fail(f"expected a value for {name.text} on line {name.line}")
            self.position += 1
            self.take(";", f"expected ';' after {name.text} : {value.text} on line {name.line}")
            parent.simple[name.text] = value.text
            parent.simple_lines[name.text] = name.line
            return None
        self.take("(", f"expected ':' or '(' after {name.text}")
        arguments = self.arguments(name.text)
        if self.accept("{"):
            group = Group(name.text, arguments, name.line)
            while not self.accept("}"):
                inner = self.peek()
                if inner is None:
                    raise LibertyError(
                        f"{self.source}: file ends inside {group} opened at line {group.line}"
                    )
                self.take("word", f"expected an attribute or group in {group}")
                self.statement(group, inner)
            self.accept(";")
            if parent is not None:
                parent.groups.append(group)
            return group
        if parent is None:
            raise self.fail(f"expected '{{' after {name.text} (...)")
        if not self.accept(";"):
            following = self.peek()
            if following is not None and following.kind not in ("word", "}"):
                raise self.fail(f"expected ';' after {name.text} (...)")
        parent.complex.append((name.text, arguments))
        return None

    def arguments(self, name: str) -> tuple[str, ...]:
        arguments = []
        if self.accept(")"):
            return ()
        while True:
            words = []
            while self.peek() is not None and self.peek().kind in ("word", "string"):
                words.append(self.tokens[self.position].text)
                self.position += 1
            if not words:
                raise self.fail(f"expected a value in {name} (...)")
            arguments.append(" ".join(words))
            if self.accept(")"):
                return tuple(arguments)
            self.take(",", f"expected ',' or ')' in {name} (...)")


def parse(text: str, source: str = "<text>") -> Group:
    """The library group of Liberty text."""
    return _Parser(tokens(text, source), source).library()


# Tables

@dataclass(frozen=True)
class Table:
    """One lookup table, with the indices that it carries or inherits."""

    where: str
    variables: tuple[str, ...]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]  # rows follow index_1, columns index_2

    def value(self, index_1: float, index_2: float) -> float:
        """The value at one grid point."""
        row = _position(self.index_1, index_1, f"index_1 of {self.where}")
        column = _position(self.index_2, index_2, f"index_2 of {self.where}")
        return self.values[row][column]


def _position(points: tuple[float, ...], point: float, where: str) -> int:
    for position, value in enumerate(points):
        if math.isclose(value, point, rel_tol=1e-9, abs_tol=1e-12):
            return position
    listed = ", ".join(f"{value:g}" for value in points)
    raise LibertyError(f"{point:g} is not a point of the {where} ({listed})")


def _numbers(text: str, where: str) -> tuple[float, ...]:
    try:
        return tuple(float(item) for item in text.split(","))
    except ValueError:
        raise LibertyError(f"{where} holds {text!r}, which is not a list of numbers") from None


# Timing groups

@dataclass(frozen=True)
class Timing:
    """One timing group of an output pin for one of its related pins."""

    related_pin: str
    group: Group
    when: str | None
    condition: Expression | None  # the parsed when
    sdf_cond: str | None

    @property
    def line(self) -> int:
        return self.group.line

    def shown(self) -> str:
        """The related pin and when, as messages give them."""
        if self.when is None:
            return f"related_pin {self.related_pin} and no when"
        return f"related_pin {self.related_pin} and when {self.when!r}"


def same_condition(first: Expression | None, second: Expression | None) -> bool:
    """Whether two whens hold for the same pin values, None being no when."""
    if first is None or second is None:
        return first is None and second is None
    names = sorted(first.names() | second.names())
    for values in itertools.product((0, 1), repeat=len(names)):
        vector = dict(zip(names, values))
        if first.evaluate(vector) != second.evaluate(vector):
            return False
    return True


# Library

class Library:
    """A read Liberty library."""

    def __init__(self, group: Group, source: str):
        self.group = group
        self.source = source
        self.name = group.names[0] if group.names else ""

    @property
    def time_unit(self) -> str | None:
        return self.group.attribute("time_unit")

    @property
    def capacitive_load_unit(self) -> tuple[str, ...] | None:
        return self.group.values("capacitive_load_unit")

    def cell(self, name: str) -> Group:
        found = self.group.children("cell", name)
        if not found:
            raise LibertyError(f"{self.source}: no cell {name}")
        if len(found) > 1:
            raise LibertyError(f"{self.source}: cell {name} is given {len(found)} times")
        return found[0]

    def cells(self) -> list[str]:
        return [group.names[0] for group in self.group.children("cell") if group.names]

    def pin(self, cell: str, pin: str) -> Group:
        found = self.cell(cell).children("pin", pin)
        if not found:
            raise LibertyError(f"{self.source}: cell {cell} has no pin {pin}")
        return found[0]

    def pins(self, cell: str) -> list[str]:
        """The names of a cell's pin groups, without its pg_pins."""
        return [name for group in self.cell(cell).children("pin") for name in group.names]

    def pulse_widths(self, cell: str) -> dict[str, float]:
        """Each input pin's min_pulse_width of a high pulse, in the library's time unit."""
        found = {}
        for group in self.cell(cell).children("pin"):
            for timing in group.children("timing"):
                if timing.attribute("timing_type") != "min_pulse_width":
                    continue
                (pin,) = group.names
                where = f"{self.source}:{timing.line}: min_pulse_width of {cell} pin {pin}"
                if timing.attribute("related_pin") != pin:
                    raise LibertyError(f"{where} is related to {timing.attribute('related_pin')}, not to the pin itself")
                constraints = timing.children("rise_constraint")
                if len(constraints) != 1 or constraints[0].names != ("scalar",):
                    raise LibertyError(f"{where} needs one scalar rise_constraint")
                values = constraints[0].values("values")
                numbers = _numbers(values[0], where) if values and len(values) == 1 else ()
                if len(numbers) != 1 or not math.isfinite(numbers[0]) or numbers[0] <= 0:
                    raise LibertyError(f"{where} gives {values}, not one positive width")
                if pin in found:
                    raise LibertyError(f"{where} is given twice")
                found[pin] = numbers[0]
        return found

    def timing_groups(self, cell: str, pin: str) -> list[Timing]:
        """Each timing group of a pin with each of its related pins, in file order.

        Two groups with one related pin may not share a when, nor both lack one.
        """
        pins = self.pins(cell)
        found = []
        for group in self.pin(cell, pin).children("timing"):
            related = group.attribute("related_pin")
            if related is None:
                raise LibertyError(
                    f"{self.source}:{group.line}: a timing group of {cell} pin {pin} "
                    "has no related_pin"
                )
            when = group.attribute("when")
            condition = None if when is None else self._condition(group, when, cell, pin, pins)
            sdf_cond = group.attribute("sdf_cond")
            found += [
                Timing(name, group, when, condition, sdf_cond) for name in related.split()
            ]
        for first, second in itertools.combinations(found, 2):
            if first.related_pin == second.related_pin \
                    and same_condition(first.condition, second.condition):
                raise LibertyError(
                    f"{self.source}: cell {cell} pin {pin} has two timing groups with "
                    f"{first.shown()} (lines {first.line} and {second.line})"
                )
        return found

    def _condition(
        self, group: Group, when: str, cell: str, pin: str, pins: list[str]
    ) -> Expression:
        line = group.simple_lines.get("when", group.line)
        where = f"{self.source}:{line}: when {when!r} of a timing group of {cell} pin {pin}"
        try:
            condition = parse_expression(when)
        except ValueError as error:
            raise LibertyError(f"{where} cannot be parsed ({error})") from None
        unknown = sorted(condition.names() - set(pins))
        if unknown:
            raise LibertyError(f"{where} names {unknown[0]}, which is not a pin of the cell")
        return condition

    def timing(
        self, cell: str, pin: str, related_pin: str, when: str | None = None
    ) -> Timing:
        """The timing group of a pin for a related pin and when, None for no when."""
        wanted = None
        if when is not None:
            try:
                wanted = parse_expression(when)
            except ValueError as error:
                raise LibertyError(f"when {when!r} cannot be parsed ({error})") from None
        for timing in self.timing_groups(cell, pin):
            if timing.related_pin == related_pin and same_condition(timing.condition, wanted):
                return timing
        shown = "no when" if when is None else f"when {when!r}"
        raise LibertyError(
            f"{self.source}: cell {cell} pin {pin} has no timing group "
            f"with related_pin {related_pin} and {shown}"
        )

    def table(
        self, cell: str, pin: str, related_pin: str, name: str, when: str | None = None
    ) -> Table:
        """One table of a timing group, such as cell_rise."""
        return self.timing_table(cell, pin, self.timing(cell, pin, related_pin, when), name)

    def timing_table(self, cell: str, pin: str, timing: Timing, name: str) -> Table:
        """One table of a timing group already found."""
        where = f"{name} of {cell} pin {pin} related to {timing.related_pin}"
        if timing.when is not None:
            where += f" when {timing.when!r}"
        found = timing.group.children(name)
        if not found:
            raise LibertyError(f"{self.source}:{timing.line}: no {where}")
        group = found[0]
        where = f"{where} (line {group.line})"
        if len(group.names) != 1:
            raise LibertyError(f"{self.source}: {where} names no single template")
        template = self.template(group.names[0], where)
        variables = tuple(
            template.attribute(f"variable_{number}") or "" for number in (1, 2)
        )
        index_1 = self.index(group, template, "index_1", where)
        index_2 = self.index(group, template, "index_2", where)
        values = group.values("values")
        if values is None:
            raise LibertyError(f"{self.source}: {where} has no values")
        rows = tuple(_numbers(row, f"values of {where}") for row in values)
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            shape = " and ".join(str(len(row)) for row in rows)
            raise LibertyError(
                f"{self.source}: {where} has {len(rows)} rows of {shape} values "
                f"for {len(index_1)} by {len(index_2)} index points"
            )
        return Table(f"{where} in {self.source}", variables, index_1, index_2, rows)

    def template(self, name: str, where: str) -> Group:
        found = self.group.children("lu_table_template", name)
        if not found:
            raise LibertyError(f"{self.source}: no lu_table_template {name} for {where}")
        return found[0]

    def index(self, table: Group, template: Group, name: str, where: str) -> tuple[float, ...]:
        """A table's own index, or else its template's."""
        for group in (table, template):
            given = group.values(name)
            if given is not None:
                if len(given) != 1:
                    raise LibertyError(f"{self.source}: {name} of {where} is not one list")
                return _numbers(given[0], f"{name} of {where}")
        raise LibertyError(f"{self.source}: {where} and its template have no {name}")

    def value(
        self, cell: str, pin: str, related_pin: str, name: str, index_1: float, index_2: float,
        when: str | None = None,
    ) -> float:
        """The value of a table at one grid point."""
        return self.table(cell, pin, related_pin, name, when).value(index_1, index_2)


def load(path: str | Path) -> Library:
    """Read one Liberty file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read file ({error})") from None
    return Library(parse(text, str(path)), str(path))
