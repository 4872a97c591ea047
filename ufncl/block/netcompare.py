"""Compares two flat structural Verilog netlists by ports, instances and pin connections."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

LEFT_OUT_CLASSES = ("CORE WELLTAP", "CORE SPACER")
DIRECTIONS = ("input", "output", "inout")
NET_KINDS = ("wire", "tri")
# Reserved words that may not start a statement or name a cell
KEYWORDS = {
    "module", "endmodule", "macromodule", "input", "output", "inout", "wire", "tri", "assign",
    "reg", "logic", "integer", "real", "supply0", "supply1", "wand", "wor", "triand", "trior",
    "tri0", "tri1", "trireg", "uwire", "parameter", "localparam", "defparam", "always",
    "always_comb", "always_ff", "initial", "final", "generate", "endgenerate", "genvar", "for",
    "if", "else", "case", "endcase", "begin", "end", "function", "endfunction", "task",
    "endtask", "specify", "endspecify", "primitive", "endprimitive", "table", "endtable",
    "and", "or", "nand", "nor", "xor", "xnor", "not", "buf", "bufif0", "bufif1", "notif0",
    "notif1", "pullup", "pulldown", "force", "release", "event", "time", "realtime", "signed",
}
ACCEPTED_DIRECTIVES = ("timescale", "default_nettype")


class NetlistError(ValueError):
    """A netlist or LEF that cannot be read, or that names what the LEF does not hold."""


# Verilog tokens

@dataclass(frozen=True)
class Token:
    kind: str  # name, keyword, number, constant, operator or one punctuation character
    text: str
    line: int


PUNCTUATION = "(),;.[]{}:=#"
OPERATORS = "~!&|^+-*/%<>?@"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
CONSTANT = re.compile(r"(?:[0-9][0-9_]*)?'[sS]?(?:[bB][01xXzZ_?]+|[oO][0-7xXzZ_?]+|[dD][0-9_]+|[hH][0-9a-fA-FxXzZ_?]+)")
NUMBER = re.compile(r"[0-9][0-9_]*")
DIRECTIVE = re.compile(r"`([A-Za-z_][A-Za-z0-9_]*)")
BIT_NAME = re.compile(r"(.+)\[([0-9]+)\]")


def tokens(text: str, source: str) -> list[Token]:
    """Split Verilog text into tokens, leaving out comments and the accepted directives."""
    found = []
    position = 0
    line = 1
    while position < len(text):
        character = text[position]
        if character == "\n":
            line += 1
            position += 1
        elif character in " \t\r\f\v":
            position += 1
        elif text.startswith("//", position):
            end = text.find("\n", position)
            position = len(text) if end < 0 else end
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise NetlistError(f"{source}:{line}: comment is never closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif text.startswith("(*", position) and not text.startswith("(*)", position):
            raise NetlistError(f"{source}:{line}: attributes (* ... *) are not supported")
        elif character == "`":
            match = DIRECTIVE.match(text, position)
            if match is None or match.group(1) not in ACCEPTED_DIRECTIVES:
                word = match.group(0) if match else "`"
                raise NetlistError(f"{source}:{line}: directive {word} is not supported")
            end = text.find("\n", position)
            position = len(text) if end < 0 else end
        elif character == "\\":
            end = position + 1
            while end < len(text) and not text[end].isspace():
                end += 1
            if end == position + 1:
                raise NetlistError(f"{source}:{line}: escaped name is empty")
            found.append(Token("name", text[position + 1:end], line))
            position = end
        elif character == '"':
            raise NetlistError(f"{source}:{line}: strings are not supported")
        else:
            match = CONSTANT.match(text, position)
            if match:
                found.append(Token("constant", match.group().lower(), line))
                position = match.end()
                continue
            match = NUMBER.match(text, position)
            if match:
                found.append(Token("number", match.group(), line))
                position = match.end()
                continue
            match = IDENTIFIER.match(text, position)
            if match:
                word = match.group()
                found.append(Token("keyword" if word in KEYWORDS else "name", word, line))
                position = match.end()
                continue
            if character in PUNCTUATION:
                found.append(Token(character, character, line))
            elif character in OPERATORS:
                found.append(Token("operator", character, line))
            else:
                raise NetlistError(f"{source}:{line}: unexpected character {character!r}")
            position += 1
    return found


# Netlist

@dataclass
class Instance:
    master: str
    line: int
    # Pin to ("net", name) or ("constant", value), None where the pin is written unconnected
    pins: dict[str, tuple[str, str] | None] = field(default_factory=dict)


@dataclass
class Netlist:
    source: str
    module: str
    directions: dict[str, str]  # port bit to direction
    instances: dict[str, Instance]
    aliases: list[tuple[str, str]]
    assigns: list[str]  # every assign that is not a plain alias, as written
    vectors: dict[str, tuple[int, int]]  # declared range of each vector, most significant first
    scalars: set[str]


@dataclass(frozen=True)
class Reference:
    """A net as written: a name, or a bit of a vector."""
    name: str
    index: int | None = None


class Parser:
    def __init__(self, text: str, source: str):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    # Token access

    def peek(self, offset: int = 0) -> Token | None:
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else None

    def fail(self, message: str, token: Token | None = None):
        token = token or self.peek()
        where = f"line {token.line}" if token else "the end of the file"
        raise NetlistError(f"{self.source}: {message} at {where}")

    def take(self) -> Token:
        token = self.peek()
        if token is None:
            raise NetlistError(f"{self.source}: file ends inside module {self.module}, before endmodule")
        self.position += 1
        return token

    def expect(self, kind: str, what: str) -> Token:
        token = self.take()
        if token.kind != kind:
            self.fail(f"expected {what}, found {token.text!r}", token)
        return token

    def next_is(self, kind: str) -> bool:
        token = self.peek()
        return token is not None and token.kind == kind

    # Grammar

    def netlist(self) -> Netlist:
        self.module = "(none)"
        token = self.peek()
        if token is None:
            raise NetlistError(f"{self.source}: holds no module")
        if not (token.kind == "keyword" and token.text == "module"):
            self.fail(f"expected module, found {token.text!r}")
        self.take()
        self.module = self.expect("name", "a module name").text
        header = self.header()
        self.directions: dict[str, str] = {}
        self.declared_directions: dict[str, str] = {}
        self.vectors: dict[str, tuple[int, int]] = {}
        self.scalars: set[str] = set()
        self.wires: set[str] = set()
        self.instances: dict[str, Instance] = {}
        self.aliases: list[tuple[str, str]] = []
        self.assigns: list[str] = []
        self.references: list[tuple[Reference, Token]] = []
        while True:
            token = self.take()
            if token.kind == "keyword" and token.text == "endmodule":
                break
            if token.kind == "keyword" and token.text in DIRECTIONS:
                self.declaration(token, direction=token.text)
            elif token.kind == "keyword" and token.text in NET_KINDS:
                self.declaration(token, direction=None)
            elif token.kind == "keyword" and token.text == "assign":
                self.assign(token)
            elif token.kind == "name":
                self.instance(token)
            else:
                self.fail(f"unknown statement {token.text!r}", token)
        extra = self.peek()
        if extra is not None:
            if extra.kind == "keyword" and extra.text == "module":
                self.fail("a second module is not supported, one module a file", extra)
            self.fail(f"unexpected {extra.text!r} after endmodule", extra)
        self.check_ports(header)
        for reference, token in self.references:
            self.check_reference(reference, token)
        return Netlist(self.source, self.module, self.port_bits(header), self.instances, self.aliases,
                       self.assigns, self.vectors, self.scalars)

    def header(self) -> list[tuple[str, Token]]:
        names = []
        if self.next_is(";"):
            self.take()
            return names
        self.expect("(", "'(' or ';' after the module name")
        if self.next_is(")"):
            self.take()
        else:
            while True:
                token = self.take()
                if token.kind == "keyword" and token.text in DIRECTIONS:
                    self.fail("ANSI port declarations in the module header are not supported", token)
                if token.kind != "name":
                    self.fail(f"expected a port name, found {token.text!r}", token)
                names.append((token.text, token))
                separator = self.take()
                if separator.kind == ")":
                    break
                if separator.kind != ",":
                    self.fail(f"expected ',' or ')' in the port list, found {separator.text!r}", separator)
        self.expect(";", "';' after the port list")
        return names

    def range(self) -> tuple[int, int] | None:
        if not self.next_is("["):
            return None
        self.take()
        most = int(self.expect("number", "a range bound").text.replace("_", ""))
        self.expect(":", "':' in a range")
        least = int(self.expect("number", "a range bound").text.replace("_", ""))
        self.expect("]", "']' after a range")
        return most, least

    def declaration(self, keyword: Token, direction: str | None):
        if direction and self.peek() and self.peek().kind == "keyword" and self.peek().text in NET_KINDS:
            self.take()
        bits = self.range()
        while True:
            token = self.expect("name", "a declared name")
            name = token.text
            if direction:
                if name in self.declared_directions:
                    self.fail(f"port {name} has two directions", token)
                self.declared_directions[name] = direction
            else:
                if name in self.wires:
                    self.fail(f"net {name} is declared twice", token)
                self.wires.add(name)
            self.shape(name, bits, token)
            separator = self.take()
            if separator.kind == ";":
                return
            if separator.kind == "=":
                self.fail("a declaration with an assignment is not supported", separator)
            if separator.kind != ",":
                self.fail(f"expected ',' or ';' in a declaration, found {separator.text!r}", separator)

    def shape(self, name: str, bits: tuple[int, int] | None, token: Token):
        """Record a name as scalar or vector, the same in every declaration."""
        if bits is None:
            if name in self.vectors:
                self.fail(f"{name} is declared as a vector and as a scalar", token)
            self.scalars.add(name)
        else:
            if name in self.scalars or self.vectors.get(name, bits) != bits:
                self.fail(f"{name} is declared with two shapes", token)
            self.vectors[name] = bits

    def reference(self) -> Reference:
        token = self.expect("name", "a net name")
        index = None
        if self.next_is("["):
            self.take()
            index = int(self.expect("number", "a bit index").text.replace("_", ""))
            if self.next_is(":"):
                self.fail("part selects are not supported")
            self.expect("]", "']' after a bit index")
        reference = Reference(token.text, index)
        self.references.append((reference, token))
        return reference

    def check_reference(self, reference: Reference, token: Token):
        if reference.index is None:
            if reference.name in self.vectors:
                self.fail(f"vector {reference.name} is connected whole, only single bits are supported", token)
            bit = BIT_NAME.fullmatch(reference.name)
            if bit and bit.group(1) in self.vectors:
                self.fail(f"escaped name {reference.name} is also a bit of vector {bit.group(1)}", token)
            return
        bits = self.vectors.get(reference.name)
        if bits is None:
            self.fail(f"bit {reference.index} of {reference.name}, which is not declared as a vector", token)
        if not min(bits) <= reference.index <= max(bits):
            self.fail(f"bit {reference.index} of {reference.name} lies outside [{bits[0]}:{bits[1]}]", token)

    def assign(self, keyword: Token):
        start = self.position
        while not self.next_is("="):
            if self.take().kind == ";":
                self.fail("assign without '='", keyword)
        target = self.tokens[start:self.position]
        self.take()
        start = self.position
        depth = 0
        while True:
            token = self.take()
            if token.kind in ("(", "{", "["):
                depth += 1
            elif token.kind in (")", "}", "]"):
                depth -= 1
            elif token.kind == ";" and depth == 0:
                break
            elif token.kind == "keyword":
                self.fail(f"unexpected {token.text!r} in an assign", token)
        value = self.tokens[start:self.position - 1]
        plain_target = self.plain(target)
        plain_value = self.plain(value)
        if plain_target and plain_value:
            for reference in (plain_target, plain_value):
                self.references.append((reference, keyword))
            self.aliases.append((net_name(plain_target), net_name(plain_value)))
        else:
            text = " ".join(token.text for token in target) + " = " + " ".join(token.text for token in value)
            self.assigns.append(text)

    @staticmethod
    def plain(written: list[Token]) -> Reference | None:
        """A single net, or None for anything else."""
        if len(written) == 1 and written[0].kind == "name":
            return Reference(written[0].text)
        if (len(written) == 4 and written[0].kind == "name" and written[1].kind == "["
                and written[2].kind == "number" and written[3].kind == "]"):
            return Reference(written[0].text, int(written[2].text.replace("_", "")))
        return None

    def instance(self, master: Token):
        if self.next_is("#"):
            self.fail(f"parameter values on instance of {master.text} are not supported")
        name = self.expect("name", f"an instance name after {master.text}")
        if name.text in self.instances:
            self.fail(f"instance {name.text} is written twice", name)
        if self.next_is("["):
            self.fail(f"instance arrays ({name.text}) are not supported")
        instance = Instance(master.text, master.line)
        self.expect("(", f"'(' after instance {name.text}")
        if self.next_is(")"):
            self.take()
        else:
            while True:
                dot = self.take()
                if dot.kind != ".":
                    self.fail(f"instance {name.text} has a positional connection, only named ones are supported", dot)
                pin = self.expect("name", "a pin name")
                if pin.text in instance.pins:
                    self.fail(f"pin {pin.text} of instance {name.text} is connected twice", pin)
                self.expect("(", f"'(' after .{pin.text}")
                if self.next_is(")"):
                    instance.pins[pin.text] = None
                elif self.next_is("{"):
                    self.fail(f"concatenation on {name.text}.{pin.text} is not supported")
                elif self.next_is("constant"):
                    instance.pins[pin.text] = ("constant", self.take().text)
                else:
                    instance.pins[pin.text] = ("net", net_name(self.reference()))
                self.expect(")", f"')' after the net of {name.text}.{pin.text}")
                separator = self.take()
                if separator.kind == ")":
                    break
                if separator.kind != ",":
                    self.fail(f"expected ',' or ')' after {name.text}.{pin.text}, found {separator.text!r}", separator)
        end = self.take()
        if end.kind == ",":
            self.fail("several instances in one statement are not supported", end)
        if end.kind != ";":
            self.fail(f"expected ';' after instance {name.text}, found {end.text!r}", end)
        self.instances[name.text] = instance

    def check_ports(self, header: list[tuple[str, Token]]):
        listed = set()
        for name, token in header:
            if name in listed:
                self.fail(f"port {name} is listed twice", token)
            listed.add(name)
            if name not in self.declared_directions:
                self.fail(f"port {name} has no direction", token)
        for name in self.declared_directions:
            if name not in listed:
                raise NetlistError(f"{self.source}: {name} has a direction but is not in the port list")

    def port_bits(self, header: list[tuple[str, Token]]) -> dict[str, str]:
        bits = {}
        for name, _ in header:
            direction = self.declared_directions[name]
            if name in self.vectors:
                most, least = self.vectors[name]
                step = -1 if most >= least else 1
                for index in range(most, least + step, step):
                    bits[f"{name}[{index}]"] = direction
            else:
                bits[name] = direction
        return bits


def net_name(reference: Reference) -> str:
    return reference.name if reference.index is None else f"{reference.name}[{reference.index}]"


def read_netlist(path: Path | str) -> Netlist:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None
    return Parser(text, str(path)).netlist()


# LEF

@dataclass(frozen=True)
class Macro:
    name: str
    lef_class: str  # the words of CLASS, or "" where the macro gives none
    pins: frozenset[str]
    source: str


LEF_NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "SITE", "NONDEFAULTRULE", "MACRO"}
LEF_KEYWORD_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}


def lef_words(text: str) -> list[tuple[str, int]]:
    words = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].replace(";", " ; ")
        words += [(word, number) for word in line.split()]
    return words


def read_lef(path: Path | str) -> dict[str, Macro]:
    """The macros of one LEF file with their class and pins. A file must end with END LIBRARY."""
    path = Path(path)
    try:
        words = lef_words(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None
    macros = {}
    position = 0

    def fail(message):
        line = words[min(position, len(words) - 1)][1] if words else 0
        raise NetlistError(f"{path}:{line}: {message}")

    def skip_to(*ending):
        nonlocal position
        size = len(ending)
        while position < len(words):
            if tuple(word for word, _ in words[position:position + size]) == ending:
                position += size
                return
            position += 1
        fail(f"file ends before {' '.join(ending)}")

    def statement():
        nonlocal position
        while position < len(words) and words[position][0] != ";":
            position += 1
        if position >= len(words):
            fail("file ends inside a statement")
        position += 1

    ended = False
    while position < len(words):
        word = words[position][0]
        if word == "END" and position + 1 < len(words) and words[position + 1][0] == "LIBRARY":
            position += 2
            ended = True
            break
        if word == "MACRO":
            if position + 1 >= len(words):
                fail("MACRO without a name")
            name = words[position + 1][0]
            position += 2
            macro = read_macro(words, position, name, str(path))
            position = macro[1]
            if name in macros:
                fail(f"macro {name} is defined twice")
            macros[name] = macro[0]
        elif word in LEF_NAMED_BLOCKS:
            if position + 1 >= len(words):
                fail(f"{word} without a name")
            name = words[position + 1][0]
            position += 2
            skip_to("END", name)
        elif word in LEF_KEYWORD_BLOCKS:
            position += 1
            skip_to("END", word)
        elif word == "END":
            fail(f"unexpected END {words[position + 1][0] if position + 1 < len(words) else ''}".rstrip())
        else:
            statement()
    if not ended:
        raise NetlistError(f"{path}: file ends without END LIBRARY")
    if position < len(words):
        fail(f"unexpected {words[position][0]!r} after END LIBRARY")
    return macros


LEF_CLASSES = {
    "COVER": {"", "BUMP"},
    "RING": {""},
    "BLOCK": {"", "BLACKBOX", "SOFT"},
    "PAD": {"", "INPUT", "OUTPUT", "INOUT", "POWER", "SPACER", "AREAIO"},
    "CORE": {"", "FEEDTHRU", "TIEHIGH", "TIELOW", "SPACER", "ANTENNACELL", "WELLTAP"},
    "ENDCAP": {"PRE", "POST", "TOPLEFT", "TOPRIGHT", "BOTTOMLEFT", "BOTTOMRIGHT"},
}
# Words that open a statement of a macro, so that a statement missing its ';' is caught
LEF_MACRO_OPENERS = {"CLASS", "PIN", "OBS", "END", "MACRO", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE",
                     "PROPERTY", "EEQ", "LEQ", "SOURCE", "FIXEDMASK", "DENSITY"}


def read_macro(words: list[tuple[str, int]], position: int, name: str, source: str) -> tuple[Macro, int]:
    lef_class = ""
    pins = set()

    def fail(message):
        line = words[min(position, len(words) - 1)][1]
        raise NetlistError(f"{source}:{line}: macro {name}: {message}")

    def until(*ending):
        nonlocal position
        size = len(ending)
        while position < len(words):
            if tuple(word for word, _ in words[position:position + size]) == ending:
                position += size
                return
            position += 1
        fail(f"file ends before {' '.join(ending)}")

    def statement() -> list[str]:
        """The words of one statement up to its ';'."""
        nonlocal position
        keyword = words[position][0]
        position += 1
        start = position
        while position < len(words) and words[position][0] != ";":
            if words[position][0] in LEF_MACRO_OPENERS:
                fail(f"statement {keyword} has no ';'")
            position += 1
        if position >= len(words):
            fail(f"file ends inside statement {keyword}")
        position += 1
        return [word for word, _ in words[start:position - 1]]

    while True:
        if position >= len(words):
            fail(f"file ends before END {name}")
        word = words[position][0]
        if word == "END":
            if position + 1 < len(words) and words[position + 1][0] == name:
                return Macro(name, lef_class, frozenset(pins), source), position + 2
            fail(f"unexpected END {words[position + 1][0] if position + 1 < len(words) else ''}".rstrip())
        if word == "PIN":
            if position + 1 >= len(words):
                fail("PIN without a name")
            pin = words[position + 1][0]
            pins.add(pin)
            position += 2
            until("END", pin)
        elif word == "OBS":
            position += 1
            until("END")
        elif word == "CLASS":
            value = statement()
            lef_class = " ".join(value)
            kind, subtype = (value + ["", ""])[:2]
            if len(value) not in (1, 2) or kind not in LEF_CLASSES or subtype not in LEF_CLASSES[kind]:
                fail(f"CLASS {lef_class} is not a LEF class")
        else:
            statement()


def read_lefs(paths: list[Path | str]) -> dict[str, Macro]:
    macros: dict[str, Macro] = {}
    for path in paths:
        for name, macro in read_lef(path).items():
            if name in macros and (macros[name].lef_class, macros[name].pins) != (macro.lef_class, macro.pins):
                raise NetlistError(f"macro {name} differs between {macros[name].source} and {macro.source}")
            macros.setdefault(name, macro)
    return macros


# Comparison

@dataclass(frozen=True)
class Difference:
    kind: str  # port, instance, pin or assign
    subject: str
    first: str | None  # the value in the first netlist, None where it is absent
    second: str | None

    def swapped(self) -> Difference:
        return Difference(self.kind, self.subject, self.second, self.first)

    def describe(self, first_label: str, second_label: str) -> str:
        return (f"{self.kind} {self.subject}: {self.first or 'absent'} in {first_label}, "
                f"{self.second or 'absent'} in {second_label}")


KIND_ORDER = {"port": 0, "instance": 1, "pin": 2, "assign": 3}


@dataclass
class Comparison:
    differences: list[Difference]
    ports: int
    instances: int
    connections: int
    left_out: tuple[int, int]  # taps and fill in each netlist


def net_names(netlist: Netlist) -> dict[str, str]:
    """Each net name to the name that it is compared by, after the aliases join nets."""
    parent: dict[str, str] = {}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for first, second in netlist.aliases:
        parent[root(first)] = root(second)
    groups: dict[str, set[str]] = {}
    for name in list(parent):
        groups.setdefault(root(name), set()).add(name)
    named = {}
    for members in groups.values():
        ports = sorted(member for member in members if member in netlist.directions)
        label = " and ".join(ports) if ports else min(members)
        for member in members:
            named[member] = label
    return named


def kept_instances(netlist: Netlist, macros: dict[str, Macro]) -> tuple[dict[str, Instance], int]:
    """The instances that are compared, after checking every master and pin against the LEF."""
    kept = {}
    left_out = 0
    for name, instance in netlist.instances.items():
        macro = macros.get(instance.master)
        if macro is None:
            raise NetlistError(f"{netlist.source}:{instance.line}: instance {name}: master {instance.master} has no LEF")
        for pin in instance.pins:
            if pin not in macro.pins:
                raise NetlistError(f"{netlist.source}:{instance.line}: instance {name}: "
                                   f"master {instance.master} has no pin {pin} in {macro.source}")
        if macro.lef_class in LEFT_OUT_CLASSES:
            left_out += 1
        else:
            kept[name] = instance
    return kept, left_out


def natural(text: str):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def compare(first: Netlist, second: Netlist, macros: dict[str, Macro]) -> Comparison:
    differences = []
    for name in sorted(set(first.directions) | set(second.directions), key=natural):
        one, other = first.directions.get(name), second.directions.get(name)
        if one != other:
            differences.append(Difference("port", name, one, other))

    first_kept, first_left_out = kept_instances(first, macros)
    second_kept, second_left_out = kept_instances(second, macros)
    first_nets, second_nets = net_names(first), net_names(second)
    connections = 0
    for name in sorted(set(first_kept) | set(second_kept), key=natural):
        one, other = first_kept.get(name), second_kept.get(name)
        if one is None or other is None or one.master != other.master:
            differences.append(Difference("instance", name, one and one.master, other and other.master))
        if one is None or other is None:
            continue
        for pin in sorted(set(one.pins) | set(other.pins), key=natural):
            one_net = describe_net(one.pins.get(pin), first_nets)
            other_net = describe_net(other.pins.get(pin), second_nets)
            connections += 1
            if one_net != other_net:
                differences.append(Difference("pin", f"{name}.{pin}", one_net, other_net))

    for text in sorted(set(first.assigns) | set(second.assigns)):
        differences.append(Difference("assign", text, "not a plain alias" if text in first.assigns else None,
                                      "not a plain alias" if text in second.assigns else None))
    differences.sort(key=lambda difference: (KIND_ORDER[difference.kind], natural(difference.subject)))
    return Comparison(differences, len(set(first.directions) | set(second.directions)),
                      len(set(first_kept) | set(second_kept)), connections,
                      (first_left_out, second_left_out))


def describe_net(connection: tuple[str, str] | None, names: dict[str, str]) -> str:
    if connection is None:
        return "unconnected"
    kind, value = connection
    return f"constant {value}" if kind == "constant" else f"net {names.get(value, value)}"


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ufncl.block.netcompare",
                                     description="Compare two structural Verilog netlists.")
    parser.add_argument("hand", help="the hand netlist")
    parser.add_argument("routed", help="the netlist written after routing")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files that hold every master")
    options = parser.parse_args(arguments)
    try:
        macros = read_lefs(options.lef)
        hand = read_netlist(options.hand)
        routed = read_netlist(options.routed)
        result = compare(hand, routed, macros)
    except NetlistError as error:
        print(f"netcompare: error: {error}", file=sys.stderr)
        return 2
    for difference in result.differences:
        print(difference.describe(options.hand, options.routed))
    if result.differences:
        print(f"netcompare: {len(result.differences)} differences")
        return 1
    print(f"netcompare: equal, {result.ports} ports, {result.instances} instances and "
          f"{result.connections} pin connections compared, {result.left_out[0]} tap and fill instances "
          f"left out of {options.hand} and {result.left_out[1]} of {options.routed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
