"""Holds every routed net of the block to the Liberty's max_capacitance and max_transition at each CI corner."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import libread

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt_025C_3v30", "ss_100C_3v00")
# A corner takes under a second on the block.
TIMEOUT = 120
MARK = "ufncl_loads"
PORT = "port"
# Directions of a driving pin, as OpenSTA names them
CELL_DRIVERS = ("output", "tristate", "bidirect")
PORT_DRIVERS = ("input", "bidirect")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
NUMBER = r"\d+(?:\.\d*)?(?:[eE][+-]?\d+)?"
DRIVER_KEYS = ("net", "pin", "kind", "cell", "lib_pin", "rise", "fall")

SCRIPT = """\
# Load check of the routed block at {corner}, written by ufncl/block/loads.py
read_liberty {{{liberty}}}
read_db {{{database}}}
read_sdc {{{sdc}}}
source {{{setrc}}}
# As OpenROAD-flow-scripts' final report gets its parasitics
estimate_parasitics -global_routing
# Times every pin before the listing
report_check_types -max_slew -max_capacitance
puts "{mark} units"
report_units
puts "{mark} begin {corner}"
set nets 0
set drivers 0
foreach net [get_nets *] {{
  set name [get_full_name $net]
  puts "{mark} net $name"
  report_net -digits 6 $name
  # A supply net gives a port NULL.
  foreach port [get_ports -quiet -of_objects $net] {{
    if {{$port ne "NULL" && [get_property $port direction] in {{{port_drivers}}}}} {{
      puts "{mark} driver net=$name pin=[get_full_name $port] kind=port cell=- lib_pin=-\\
 rise=[get_property $port slew_max_rise] fall=[get_property $port slew_max_fall]"
      incr drivers
    }}
  }}
  foreach pin [get_pins -quiet -of_objects $net] {{
    if {{[get_property $pin direction] in {{{cell_drivers}}}}} {{
      set cell [get_property [get_cells -of_objects $pin] ref_name]
      puts "{mark} driver net=$name pin=[get_full_name $pin] kind=cell cell=$cell\\
 lib_pin=[get_property $pin lib_pin_name] rise=[get_property $pin slew_max_rise] fall=[get_property $pin slew_max_fall]"
      incr drivers
    }}
  }}
  incr nets
}}
puts "{mark} end $nets $drivers"
"""


class LoadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Driver:
    """One driving pin with its net's worst load (pF) and its own worst slews (ns)."""

    net: str
    pin: str
    cell: str  # PORT for an input port
    lib_pin: str
    load: float
    rise: float | None
    fall: float | None

    @property
    def port(self):
        return self.cell == PORT

    @property
    def slew(self):
        """The worse edge, or None when either edge has no finite slew."""
        if self.rise is None or self.fall is None:
            return None
        return max(self.rise, self.fall)

    def named(self):
        return f"input port {self.pin}" if self.port else f"{self.pin} ({self.cell})"


@dataclass(frozen=True)
class Report:
    corner: str
    drivers: tuple
    undriven: tuple  # (net, loads) of each net with loads and no driver


@dataclass(frozen=True)
class Limits:
    """Each pin's max_capacitance (pF) and max_transition (ns), and the library's defaults."""

    source: str
    capacitance: dict
    transition: dict
    default_capacitance: float | None = None
    default_transition: float | None = None


@dataclass(frozen=True)
class Worst:
    net: str
    pin: str
    value: float
    limit: float

    @property
    def ratio(self):
        return self.value / self.limit


@dataclass
class Verdict:
    violations: list = field(default_factory=list)
    worst: dict = field(default_factory=dict)  # "capacitance" and "transition", each a Worst or None


@dataclass
class Result:
    corner: str
    seconds: float
    drivers: int
    verdict: Verdict


# Units

def scale(text, unit, base, where):
    """A unit such as 1pF or 1ns as a multiple of base seconds or farads."""
    match = re.fullmatch(rf"({NUMBER})?\s*([fpnumk]?){unit}", text.strip(), flags=re.IGNORECASE)
    if match is None:
        raise LoadError(f"{where}: cannot read the unit {text!r}")
    prefix = match.group(2)
    if prefix not in PREFIXES:
        prefix = prefix.lower()
    return float(match.group(1) or 1) * PREFIXES[prefix] / base


# Limits from the Liberty

def limits_from(library):
    """The pins' limits of a read Liberty, in pF and ns."""
    where = library.source
    unit = library.capacitive_load_unit
    if unit is None or len(unit) != 2:
        raise LoadError(f"{where}: no capacitive_load_unit")
    capacitance_scale = scale(unit[0] + unit[1], "f", 1e-12, where)
    # Liberty's own default time unit
    time_scale = scale(library.time_unit or "1ns", "s", 1e-9, where)

    def number(group, name, factor):
        text = group.attribute(name)
        if text is None:
            return None
        line = group.simple_lines.get(name, group.line)
        try:
            value = float(text) * factor
        except ValueError:
            raise LoadError(f"{where}:{line}: {name} {text!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise LoadError(f"{where}:{line}: {name} {text!r} is not a positive number")
        return value

    capacitance, transition = {}, {}
    for cell in library.cells():
        for pin in library.cell(cell).children("pin"):
            for name in pin.names:
                capacitance[cell, name] = number(pin, "max_capacitance", capacitance_scale)
                transition[cell, name] = number(pin, "max_transition", time_scale)
    return Limits(where, capacitance, transition, number(library.group, "default_max_capacitance", capacitance_scale),
                  number(library.group, "default_max_transition", time_scale))


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"the Liberty {path} is missing")
    try:
        return limits_from(libread.load(path))
    except libread.LibertyError as error:
        raise LoadError(f"cannot read the Liberty: {error}") from None


# The printout

def slew_value(text):
    """A slew, or None for a missing, infinite or unreadable one."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse(text, source="the printout"):
    """The driving pins of OpenSTA's printout of the script, or an error naming the line it cannot read."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if line.startswith("[ERROR"):
            raise LoadError(f"{source}:{number}: OpenSTA reports an error: {line}")
    starts = [number for number, line in enumerate(lines) if line == f"{MARK} units"]
    if len(starts) != 1:
        raise LoadError(f"{source}: {len(starts)} lines '{MARK} units' where one was expected, so OpenSTA stopped "
                        "early")
    units, position = {}, starts[0] + 1
    while position < len(lines) and not lines[position].startswith(f"{MARK} begin "):
        line = lines[position]
        position += 1
        if match := re.fullmatch(r"\s*(\w+)\s+(\S+)\s*", line):
            units[match.group(1)] = match.group(2)
        elif line.strip():
            raise LoadError(f"{source}:{position}: cannot parse the unit line {line!r}")
    if position == len(lines):
        raise LoadError(f"{source}: no line '{MARK} begin', so OpenSTA stopped early")
    for name in ("time", "capacitance"):
        if name not in units:
            raise LoadError(f"{source}: report_units gives no {name} unit")
    time_scale = scale(units["time"], "s", 1e-9, source)
    capacitance_scale = scale(units["capacitance"], "f", 1e-12, source)
    if (match := re.fullmatch(rf"{MARK} begin (\S+)", lines[position])) is None:
        raise LoadError(f"{source}:{position + 1}: cannot parse {lines[position]!r}")
    corner = match.group(1)

    drivers, undriven, nets, end = [], [], [], None
    net = None

    def close():
        if net is None:
            return
        name = net["name"]
        for key, says in (("report", "no report_net"), ("load", "no Total capacitance"),
                          ("drivers", "no Number of drivers"), ("loads", "no Number of loads")):
            if key not in net:
                raise LoadError(f"{source}: net {name} has {says}")
        if len(net["driver_lines"]) != net["drivers"]:
            raise LoadError(f"{source}: net {name} has {net['drivers']} drivers in report_net and "
                            f"{len(net['driver_lines'])} driver lines")
        for pin in net["driver_lines"]:
            drivers.append(Driver(name, pin["pin"], PORT if pin["kind"] == "port" else pin["cell"], pin["lib_pin"],
                                  net["load"], pin["rise"], pin["fall"]))
        if net["drivers"] == 0 and net["loads"] > 0:
            undriven.append((name, net["loads"]))
        nets.append(net)

    for number, line in enumerate(lines[position + 1:], position + 2):
        where = f"{source}:{number}"
        if line.startswith(f"{MARK} net "):
            close()
            net = {"name": line[len(MARK) + 5:].strip(), "driver_lines": [], "wire": 0.0}
        elif line.startswith(f"{MARK} driver "):
            rest = line[len(MARK) + 8:]
            fields = dict(re.findall(r"(\w+)=(\S*)", rest))
            if net is None or not re.fullmatch(r"\w+=\S*(?: \w+=\S*)*", rest) \
                    or tuple(sorted(fields)) != tuple(sorted(DRIVER_KEYS)) or fields["net"] != net["name"] \
                    or fields["kind"] not in ("port", "cell"):
                raise LoadError(f"{where}: cannot parse the driver line {line!r}")
            for key in ("rise", "fall"):
                value = slew_value(fields[key])
                fields[key] = None if value is None else value * time_scale
            net["driver_lines"].append(fields)
        elif line.startswith(f"{MARK} end "):
            close()
            net = None
            end = (number, line)
            break
        elif net is None:
            raise LoadError(f"{where}: cannot parse {line!r} before the first net")
        elif match := re.fullmatch(r"Net (\S+)", line):
            if match.group(1) != net["name"]:
                raise LoadError(f"{where}: report_net of {match.group(1)} under net {net['name']}")
            net["report"] = True
        elif match := re.fullmatch(rf" (Pin|Wire|Total) capacitance: ({NUMBER})(?:-({NUMBER}))?", line):
            value = max(float(match.group(2)), float(match.group(3) or 0)) * capacitance_scale
            if match.group(1) == "Total":
                net["load"] = value
            elif match.group(1) == "Wire":
                net["wire"] = value
        elif match := re.fullmatch(r" Number of (drivers|loads|pins): (\d+)", line):
            net[match.group(1)] = int(match.group(2))
        elif line in ("", "Driver pins", "Load pins") or re.fullmatch(r" \S+ .*\(\S+, \S+\)", line):
            pass
        else:
            raise LoadError(f"{where}: cannot parse {line!r}")
    if end is None:
        raise LoadError(f"{source}: the printout ends before its line '{MARK} end', so OpenSTA stopped early or the "
                        "printout is cut")
    match = re.fullmatch(rf"{MARK} end (\d+) (\d+)", end[1])
    if match is None:
        raise LoadError(f"{source}:{end[0]}: cannot parse {end[1]!r}")
    if (int(match.group(1)), int(match.group(2))) != (len(nets), len(drivers)):
        raise LoadError(f"{source}: OpenSTA listed {match.group(1)} nets and {match.group(2)} drivers, the printout "
                        f"holds {len(nets)} and {len(drivers)}")
    if not drivers:
        raise LoadError(f"{source}: the printout holds no driving pin")
    if not any(item["wire"] > 0 for item in nets):
        raise LoadError(f"{source}: no net has any wire capacitance, so the wire parasitics were not estimated")
    return Report(corner, tuple(drivers), tuple(undriven))


# Judging

def limit(limits, driver, name):
    """The pin's own limit, else the library's default, else None."""
    own = (limits.capacitance if name == "capacitance" else limits.transition).get((driver.cell, driver.lib_pin))
    if own is not None:
        return own
    return limits.default_capacitance if name == "capacitance" else limits.default_transition


def judge(corner, report, limits):
    """The violations of one corner and its worst net of each limit."""
    verdict = Verdict(worst={"capacitance": None, "transition": None})

    def record(name, driver, value, bound):
        worst = verdict.worst[name]
        found = Worst(driver.net, driver.pin, value, bound)
        if worst is None or (found.ratio, worst.net) > (worst.ratio, found.net):
            verdict.worst[name] = found

    for net, loads in report.undriven:
        verdict.violations.append(f"{corner}: net {net} has {loads} loads and no driver")
    for driver in report.drivers:
        if not driver.port and (driver.cell, driver.lib_pin) not in limits.capacitance:
            raise LoadError(f"{limits.source} has no pin {driver.lib_pin} of cell {driver.cell}, which drives net "
                            f"{driver.net} at {driver.pin}")
        # Input ports have no Liberty pin, so only their slew is judged.
        if not driver.port:
            bound = limit(limits, driver, "capacitance")
            if bound is None:
                verdict.violations.append(f"{corner}: {driver.named()} has no max_capacitance and the Liberty no "
                                          "default_max_capacitance")
            else:
                record("capacitance", driver, driver.load, bound)
                if driver.load > bound:
                    verdict.violations.append(f"{corner}: net {driver.net}, driven by {driver.named()}, loads it "
                                              f"with {driver.load * 1e3:.6g} fF, over its max_capacitance of "
                                              f"{bound * 1e3:.6g} fF")
        slew = driver.slew
        if slew is None:
            verdict.violations.append(f"{corner}: {driver.named()}, driving net {driver.net}, has no finite slew "
                                      f"(rise {driver.rise}, fall {driver.fall})")
            continue
        # OpenSTA gives a cell output that no timing arc reaches a slew of 0.
        if not driver.port and slew <= 0:
            verdict.violations.append(f"{corner}: {driver.named()}, driving net {driver.net}, has a slew of 0, so no "
                                      "timing arc reaches it")
            continue
        bound = limit(limits, driver, "transition")
        if bound is None:
            verdict.violations.append(f"{corner}: {driver.named()} has no max_transition and the Liberty no "
                                      "default_max_transition")
            continue
        record("transition", driver, slew, bound)
        if slew > bound:
            verdict.violations.append(f"{corner}: net {driver.net}, driven by {driver.named()}, has a slew of "
                                      f"{slew:.6g} ns, over its max_transition of {bound:.6g} ns")
    return verdict


def table(result):
    """The worst net of each limit at one corner, as lines of a table."""
    rows = [("limit", "net", "driving pin", "value", "limit", "ratio")]
    for name, unit, factor in (("capacitance", "fF", 1e3), ("transition", "ns", 1.0)):
        worst = result.verdict.worst.get(name)
        if worst is None:
            rows.append((f"max_{name}", "none", "", "", "", ""))
        else:
            digits = 2 if unit == "fF" else 3
            rows.append((f"max_{name}", worst.net, worst.pin, f"{worst.value * factor:.{digits}f} {unit}",
                         f"{worst.limit * factor:.{digits}f} {unit}", f"{worst.ratio:.3f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  " + "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def figures(result):
    """The corner's worst nets for figures.json."""
    found = {"sta_seconds": round(result.seconds, 1), "driving_pins": result.drivers}
    for name, key, unit, factor in (("capacitance", "load", "ff", 1e3), ("transition", "slew", "ns", 1.0)):
        worst = result.verdict.worst.get(name)
        if worst is not None:
            found |= {f"max_{key}_ratio": round(worst.ratio, 4), f"max_{key}_net": worst.net,
                      f"max_{key}_pin": worst.pin, f"max_{key}_{unit}": round(worst.value * factor, 4),
                      f"max_{key}_limit_{unit}": round(worst.limit * factor, 4)}
    return found


# Running OpenSTA

def script(corner, liberty, database, sdc, setrc):
    return SCRIPT.format(corner=corner, liberty=liberty, database=database, sdc=sdc, setrc=setrc, mark=MARK,
                         port_drivers=" ".join(PORT_DRIVERS), cell_drivers=" ".join(CELL_DRIVERS))


def run_openroad(command, log, cwd, timeout):
    """Runs OpenSTA into the log and returns its exit code. The block tests replace this one function."""
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise LoadError(f"OpenSTA did not finish within {timeout} s at {log.stem} (printout in {log})") from None
    return result.returncode


def liberty_path(root, corner):
    return Path(root) / "build" / "lib" / f"ufncl_thick__{corner}.lib"


def inputs(root, database):
    """The SDC, setRC.tcl and openroad, once the routed database and they are found."""
    root, database = Path(root), Path(database)
    if not database.is_file():
        raise LoadError(f"the routed database {database} is missing")
    sdc, setrc = root / "block" / "fa_stage.sdc", root / "platform" / "ufncl" / "setRC.tcl"
    for path in (sdc, setrc):
        if not path.is_file():
            raise LoadError(f"{path} is missing")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise LoadError("openroad is not on PATH, and the load check needs it")
    return sdc, setrc, openroad


def check_corner(root, corner, database, folder, timeout=TIMEOUT, limits=None):
    """Runs OpenSTA on the routed database at one corner and judges its printout."""
    root, folder, database = Path(root), Path(folder), Path(database)
    liberty = liberty_path(root, corner)
    limits = read_limits(liberty) if limits is None else limits
    sdc, setrc, openroad = inputs(root, database)
    folder.mkdir(parents=True, exist_ok=True)
    tcl, log = folder / f"{corner}.tcl", folder / f"{corner}.log"
    tcl.write_text(script(corner, liberty.resolve(), database.resolve(), sdc.resolve(), setrc.resolve()))
    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)]
    start = time.monotonic()
    code = run_openroad(command, log, folder, timeout)
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace") if log.is_file() else ""
    if code != 0:
        tail = text.splitlines()[-15:]
        raise LoadError(f"OpenSTA stopped with exit code {code} at {corner}\nlast lines of {log}:\n"
                        + "\n".join("  " + line for line in tail))
    report = parse(text, str(log))
    if report.corner != corner:
        raise LoadError(f"{log} is the printout of corner {report.corner}, not {corner}")
    return Result(corner, seconds, len(report.drivers), judge(corner, report, limits))


def check(root, database, folder, timeout=TIMEOUT):
    """Every CI corner's result, each in its own OpenSTA session with its own Liberty, once every input is found."""
    limits = {corner: read_limits(liberty_path(root, corner)) for corner in CORNERS}
    inputs(root, database)
    return [check_corner(root, corner, database, folder, timeout, limits[corner]) for corner in CORNERS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ufncl.block.loads",
                                     description="the load check of make block, run by hand on a routed database")
    parser.add_argument("--root", default=str(ROOT),
                        help="the project folder whose block/, platform/ and build/lib are used")
    parser.add_argument("--database", help="the routed database, build/block/6_final.odb unless given")
    parser.add_argument("--out", help="the folder for the scripts and printouts, build/block/flow/loads unless given")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    database = Path(args.database) if args.database else root / "build" / "block" / "6_final.odb"
    folder = Path(args.out) if args.out else root / "build" / "block" / "flow" / "loads"
    try:
        results = check(root, database, folder)
    except LoadError as error:
        print(f"loads: {error}", file=sys.stderr)
        return 1
    violations = []
    for result in results:
        print(f"loads: {result.corner}, {result.drivers} driving pins, OpenSTA {result.seconds:.1f} s")
        print("\n".join(table(result)))
        violations += result.verdict.violations
    if violations:
        print("loads: the routed block breaks the Liberty's limits:\n" + "\n".join("  " + item for item in violations),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
