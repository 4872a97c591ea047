"""The ngspice session of one corner: a fixture circuit per cell and the runs on it."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ufncl.behaviour import SUPPLY_PORTS, Behaviour
from ufncl.characterise.arcs import (
    COMBINATIONAL, RESET, RISE, THRESHOLD, ArcRun, CapacitanceRun, Edge, InputEnergyRun, PulseRun, StableState,
    arc_runs, capacitance_runs, input_energy_runs, pulse_runs, route_to_state, stable_states,
)
from ufncl.characterise.setup import Corner, Settings, kit_model_lines

GROUNDS = ("VGND", "VNB")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SUPPLY_NODE = "vdd"

# Values that each kind of run echoes, in order
FIRST_EDGE = ("y_before", "d_first", "t_first", "q_first")
SECOND_EDGE = ("y_hold", "d_second", "t_second", "q_second")
CAPACITANCE_FIELDS = ("q_rise", "q_fall", "y_end")
LEAKAGE_FIELDS = ("i_supply", "y_end")
PULSE_FIELDS = ("longest_failing", "shortest_working", "reference_delay", "reference_y")
ENERGY_FIELDS = ("y_before", "q_rise", "y_hold", "q_fall", "y_after")


@dataclass(frozen=True)
class Point:
    slew_index: int
    load_index: int


@dataclass(frozen=True)
class Timing:
    """One ArcRun at one grid point, with its window edges in ns.

    The first edge's window runs from first_start to first_stop, and the
    second's, where the run has one, from second_start to stop.
    """

    run: ArcRun
    point: Point
    slew_ns: float
    load_pf: float
    first_start: float
    first_stop: float
    second_start: float | None
    stop: float
    lower_start: float | None = None

    @property
    def fields(self) -> tuple[str, ...]:
        if self.second_start is None:
            return FIRST_EDGE + ("y_after",)
        return FIRST_EDGE + SECOND_EDGE + ("y_after",)


@dataclass
class Session:
    corner: Corner
    settings: Settings
    timings: list[Timing] = field(default_factory=list)
    capacitances: list[CapacitanceRun] = field(default_factory=list)
    leakages: list[StableState] = field(default_factory=list)
    pulses: list[PulseRun] = field(default_factory=list)
    energies: list["EnergyTiming"] = field(default_factory=list)
    lines: list[str] = field(default_factory=list)
    circuits: dict[str, str] = field(default_factory=dict)

    @property
    def transient_count(self) -> int:
        searches = len(self.pulses) * (1 + self.settings.pulse_steps)
        return len(self.timings) + len(self.capacitances) + len(self.leakages) + len(self.energies) + searches


def subcircuit_ports(netlist: Path, cell: str) -> list[str]:
    """Port order of the cell's .subckt line in an extracted netlist."""
    try:
        text = netlist.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ValueError(f"{netlist}: file not found (run signoff extract first)") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise ValueError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def spice_number(value: float) -> str:
    # Six digits would put the times of a run near 1 us on a 10 ps grid, coarser than the fastest ramp.
    return f"{value:.10g}"


def _pwl(points: list[tuple[float, float]]) -> str:
    """A PWL vector in seconds and volts, from points in ns."""
    return " ".join(f"{spice_number(time * 1e-9)} {spice_number(volts)}" for time, volts in points)


def fixture(behaviour: Behaviour, netlist: Path, corner: Corner, settings: Settings) -> str:
    """The circuit of one cell: kit models, extracted cell, sources and load."""
    lines = [f"* {behaviour.cell} characterisation fixture at {corner.name}"]
    lines += kit_model_lines(corner.process)
    lines += [f".include {netlist.resolve()}", f".temp {spice_number(corner.temp)}"]
    lines += circuit_lines(behaviour, netlist, corner.vdd, settings)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def circuit_lines(behaviour: Behaviour, netlist: Path, vdd: float, settings: Settings) -> list[str]:
    """The options, supply, input sources, output loads and instance of one cell."""
    ports = subcircuit_ports(netlist, behaviour.cell)
    expected = set(behaviour.inputs) | set(behaviour.outputs) | set(SUPPLY_PORTS)
    if set(ports) != expected:
        raise ValueError(f"{netlist}: ports {ports} differ from {sorted(expected)}")
    nodes = []
    for port in ports:
        if port in GROUNDS:
            nodes.append("0")
        elif port in SUPPLY_PORTS:
            nodes.append(SUPPLY_NODE)
        elif port in behaviour.inputs:
            nodes.append(f"in_{port.lower()}")
        else:
            nodes.append(f"out_{port.lower()}")
    lines = [f".options {settings.options}", f"v{SUPPLY_NODE} {SUPPLY_NODE} 0 {spice_number(vdd)}"]
    for pin in behaviour.inputs:
        name = pin.lower()
        lines.append(f"v_{name} in_{name} 0 pwl(0 0 1 0)")
    for output in behaviour.outputs:
        lines.append(f"c_{output.lower()} out_{output.lower()} 0 {spice_number(settings.loads_pf[0] * 1e-12)}")
    lines.append(f"xdut {' '.join(nodes)} {behaviour.cell}")
    return lines


def arc_timing(run: ArcRun, point: Point, settings: Settings) -> Timing:
    slew = settings.slews_ns[point.slew_index]
    load = settings.loads_pf[point.load_index]
    ramp = settings.ramp_ns(slew)
    settle = settings.settle_ns + ramp + settings.settle_ns_per_pf * load
    ready = settings.side_start_ns + settings.side_ramp_ns
    lower_start = None
    if run.kind == RESET:
        # Every data input rises and sets the output before the others fall.
        lower_start = ready + settings.settle_ns + settings.settle_ns_per_pf * load
        ready = lower_start + settings.side_ramp_ns
    first_start = ready + settings.lead_ns
    first_stop = first_start + ramp + settle
    if len(run.edges) == 1:
        return Timing(run, point, slew, load, first_start, first_stop, None, first_stop, lower_start)
    second_start = first_stop + settings.side_ramp_ns + settings.lead_ns
    stop = second_start + ramp + settle
    return Timing(run, point, slew, load, first_start, first_stop, second_start, stop, lower_start)


# ngspice's alter refuses a vector of some 450 points with no more than a message, and the
# source keeps its old waveform, so a longer wave is refused here.
MOST_POINTS = 200


def alter_inputs(behaviour: Behaviour, waves: dict[str, list[tuple[float, float]]]) -> list[str]:
    for pin in behaviour.inputs:
        if len(waves[pin]) > MOST_POINTS:
            raise ValueError(f"{behaviour.cell}: the wave of {pin} has {len(waves[pin])} points, "
                             f"more than the {MOST_POINTS} that one alter takes")
    return [f"alter @v_{pin.lower()}[pwl] = [ {_pwl(waves[pin])} ]" for pin in behaviour.inputs]


def _levels(corner: Corner, settings: Settings) -> tuple[str, str, str]:
    vdd = corner.vdd
    return (
        spice_number(vdd * settings.delay_pct / 100),
        spice_number(vdd * settings.slew_lower_pct / 100),
        spice_number(vdd * settings.slew_upper_pct / 100),
    )


def arc_waves(behaviour: Behaviour, timing: Timing, vdd: float, settings: Settings) -> dict[str, list[tuple[float, float]]]:
    """Each input's PWL points in ns and volts for one arc run."""
    run = timing.run
    ramp = settings.ramp_ns(timing.slew_ns)
    side_ramp, side_start = settings.side_ramp_ns, settings.side_start_ns
    end = timing.stop + settings.tail_ns
    pin_wave = [(0, 0)] + dense_edge(timing.first_start, 0, vdd, ramp, timing.first_stop, settings)
    if timing.second_start is not None:
        pin_wave += dense_edge(timing.second_start, vdd, 0, ramp, timing.stop, settings)
    waves = {}
    for pin in behaviour.inputs:
        if pin == run.pin:
            waves[pin] = pin_wave
        elif run.kind == THRESHOLD and pin in run.side:
            waves[pin] = [(0, 0), (side_start, 0), (side_start + side_ramp, vdd),
                          (timing.first_stop, vdd), (timing.first_stop + side_ramp, 0)]
        elif run.kind == COMBINATIONAL and pin in run.side:
            waves[pin] = [(0, vdd), (end, vdd)]
        elif run.kind == RESET and pin in run.side:
            waves[pin] = [(0, 0), (side_start, 0), (side_start + side_ramp, vdd)]
        elif run.kind == RESET and pin in behaviour.data_inputs:
            waves[pin] = [(0, 0), (side_start, 0), (side_start + side_ramp, vdd),
                          (timing.lower_start, vdd), (timing.lower_start + side_ramp, 0)]
        else:
            waves[pin] = [(0, 0), (end, 0)]
    return waves


def _edge_lines(suffix: str, edge: Edge, pin: str, out: str, start: float, stop: float,
                levels: tuple[str, str, str]) -> list[str]:
    middle, lower, upper = levels
    ns = lambda value: spice_number(value * 1e-9)
    first, second = (lower, upper) if edge.output == RISE else (upper, lower)
    at = f"td={ns(start)}"
    return [
        f"meas tran d_{suffix} trig v({pin}) val={middle} {edge.pin}=1 {at} targ v({out}) val={middle} {edge.output}=1 {at}",
        f"meas tran t_{suffix} trig v({out}) val={first} {edge.output}=1 {at} targ v({out}) val={second} {edge.output}=1 {at}",
        f"meas tran q_{suffix} integ i(v{SUPPLY_NODE}) from={ns(start)} to={ns(stop)}",
    ]


def arc_lines(behaviour: Behaviour, timing: Timing, index: int, corner: Corner, settings: Settings) -> list[str]:
    run = timing.run
    waves = arc_waves(behaviour, timing, corner.vdd, settings)
    pin, out = f"in_{run.pin.lower()}", f"out_{run.output.lower()}"
    levels = _levels(corner, settings)
    ns = lambda value: spice_number(value * 1e-9)
    end = timing.stop + settings.tail_ns
    lines = alter_inputs(behaviour, waves)
    lines += [
        f"alter c_{run.output.lower()} = {spice_number(timing.load_pf * 1e-12)}",
        f"tran {ns(end / settings.points_per_run)} {ns(end)}",
        f"meas tran y_before find v({out}) at={ns(timing.first_start)}",
    ]
    lines += _edge_lines("first", run.edges[0], pin, out, timing.first_start, timing.first_stop, levels)
    if timing.second_start is not None:
        lines.append(f"meas tran y_hold find v({out}) at={ns(timing.second_start)}")
        lines += _edge_lines("second", run.edges[1], pin, out, timing.second_start, timing.stop, levels)
    lines += [
        f"meas tran y_after find v({out}) at={ns(timing.stop)}",
        _echo("arc", index, timing.fields),
        "destroy all",
    ]
    return lines


def capacitance_lines(behaviour: Behaviour, run: CapacitanceRun, index: int, corner: Corner, settings: Settings) -> list[str]:
    vdd = corner.vdd
    ramp = settings.ramp_ns(settings.capacitance_slew_ns)
    window = settings.capacitance_window_ns
    rise = settings.lead_ns
    fall = rise + ramp + window
    stop = fall + ramp + window
    end = stop + settings.tail_ns
    waves = {pin: [(0, 0), (end, 0)] for pin in behaviour.inputs}
    waves[run.pin] = [(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0)]
    ns = lambda value: spice_number(value * 1e-9)
    source = f"v_{run.pin.lower()}"
    lines = alter_inputs(behaviour, waves)
    lines += [
        f"alter c_{run.output.lower()} = {spice_number(settings.loads_pf[0] * 1e-12)}",
        f"tran {ns(end / settings.points_per_run)} {ns(end)}",
        f"meas tran q_rise integ i({source}) from={ns(rise)} to={ns(fall)}",
        f"meas tran q_fall integ i({source}) from={ns(fall)} to={ns(stop)}",
        f"meas tran y_end find v(out_{run.output.lower()}) at={ns(stop)}",
        _echo("capacitance", index, CAPACITANCE_FIELDS),
        "destroy all",
    ]
    return lines


def leakage_lines(behaviour: Behaviour, state: StableState, index: int, corner: Corner, settings: Settings) -> list[str]:
    start, moving = route_to_state(behaviour, state)
    vdd, edge = corner.vdd, settings.lead_ns
    waves = {}
    for pin in behaviour.inputs:
        first = vdd * start[pin]
        last = vdd * (start[pin] + moving.get(pin, 0))
        waves[pin] = [(0, first), (edge, first), (edge + settings.side_ramp_ns, last)]
    ns = lambda value: spice_number(value * 1e-9)
    stop = settings.leakage_settle_ns
    lines = alter_inputs(behaviour, waves)
    lines += [
        f"tran {ns(stop / settings.points_per_run)} {ns(stop)}",
        f"meas tran i_supply find i(v{SUPPLY_NODE}) at={ns(stop * 0.999)}",
        f"meas tran y_end find v(out_{state.output.lower()}) at={ns(stop * 0.999)}",
        _echo("leakage", index, LEAKAGE_FIELDS),
        "destroy all",
    ]
    return lines


@dataclass(frozen=True)
class EnergyTiming:
    """One InputEnergyRun at one input slew, with its windows in ns.

    The inputs reach the side state at lead_ns, the pin rises at rise_start
    and falls at fall_start, and each window runs until the ramp and the
    settle time are over.
    """

    run: InputEnergyRun
    slew_index: int
    slew_ns: float
    rise_start: float
    rise_stop: float
    fall_start: float
    stop: float


def energy_timing(run: InputEnergyRun, slew_index: int, settings: Settings) -> EnergyTiming:
    slew = settings.slews_ns[slew_index]
    ramp = settings.ramp_ns(slew)
    settle = settings.settle_ns + ramp + settings.settle_ns_per_pf * settings.loads_pf[0]
    rise_start = 2 * settings.lead_ns + settings.side_ramp_ns
    rise_stop = rise_start + ramp + settle
    fall_start = rise_stop + settings.lead_ns
    return EnergyTiming(run, slew_index, slew, rise_start, rise_stop, fall_start, fall_start + ramp + settle)


def dense_edge(start: float, first: float, last: float, ramp: float, stop: float, settings: Settings) -> list[tuple[float, float]]:
    """A straight edge from start over ramp ns, drawn through collinear points, then held with breakpoints until stop."""
    points = [(start + ramp * k / settings.edge_points, first + (last - first) * k / settings.edge_points)
              for k in range(settings.edge_points + 1)]
    moment, spacing = start + ramp, ramp / settings.edge_points
    while moment + spacing < stop:
        moment += spacing
        points.append((moment, last))
        spacing *= settings.settle_growth
    return points


def energy_lines(behaviour: Behaviour, timing: EnergyTiming, index: int, corner: Corner, settings: Settings) -> list[str]:
    run, vdd = timing.run, corner.vdd
    state = StableState(run.cell, tuple((pin, run.vector(0)[pin]) for pin in behaviour.inputs), run.output, run.state,
                        run.output_in_when)
    start, moving = route_to_state(behaviour, state)
    ramp = settings.ramp_ns(timing.slew_ns)
    end = timing.stop + settings.tail_ns
    waves = {}
    for pin in behaviour.inputs:
        first = vdd * start[pin]
        settled = vdd * (start[pin] + moving.get(pin, 0))
        wave = [(0, first), (settings.lead_ns, first), (settings.lead_ns + settings.side_ramp_ns, settled)]
        if pin == run.pin:
            wave += dense_edge(timing.rise_start, 0, vdd, ramp, timing.rise_stop, settings)
            wave += dense_edge(timing.fall_start, vdd, 0, ramp, timing.stop, settings)
        waves[pin] = wave
    ns = lambda value: spice_number(value * 1e-9)
    out = f"v(out_{run.output.lower()})"
    lines = alter_inputs(behaviour, waves)
    lines += [
        f"alter c_{run.output.lower()} = {spice_number(settings.loads_pf[0] * 1e-12)}",
        f"tran {ns(end / settings.points_per_run)} {ns(end)}",
        f"meas tran y_before find {out} at={ns(timing.rise_start)}",
        f"meas tran q_rise integ i(v{SUPPLY_NODE}) from={ns(timing.rise_start)} to={ns(timing.rise_stop)}",
        f"meas tran y_hold find {out} at={ns(timing.fall_start)}",
        f"meas tran q_fall integ i(v{SUPPLY_NODE}) from={ns(timing.fall_start)} to={ns(timing.stop)}",
        f"meas tran y_after find {out} at={ns(timing.stop)}",
        _echo("energy", index, ENERGY_FIELDS),
        "destroy all",
    ]
    return lines


@dataclass(frozen=True)
class PulseTiming:
    """Times in ns of one reset pulse search: the data inputs settle, the pulse rises at start."""

    lower_start: float
    start: float
    ramp: float
    stop: float

    @property
    def middle(self) -> float:
        """Where the pulse's rising edge crosses half supply."""
        return self.start + self.ramp / 2


def pulse_timing(settings: Settings) -> PulseTiming:
    ready = settings.side_start_ns + settings.side_ramp_ns
    lower_start = ready + settings.settle_ns + settings.settle_ns_per_pf * settings.loads_pf[0]
    start = lower_start + settings.side_ramp_ns + settings.lead_ns
    ramp = settings.ramp_ns(settings.pulse_slew_ns)
    stop = start + settings.pulse_longest_ns + 2 * ramp + 10 * settings.settle_ns
    return PulseTiming(lower_start, start, ramp, stop)


def pulse_waves(behaviour: Behaviour, run: PulseRun, vdd: float, settings: Settings) -> dict[str, list[tuple[float, float]]]:
    """The data inputs' PWL points that reach the held state before the pulse, and a flat reset pin."""
    timing = pulse_timing(settings)
    waves = {}
    for pin in behaviour.inputs:
        if pin == run.pin:
            waves[pin] = [(0, 0), (timing.stop, 0)]
        elif pin in run.side:
            waves[pin] = [(0, 0), (settings.side_start_ns, 0), (settings.side_start_ns + settings.side_ramp_ns, vdd)]
        else:
            waves[pin] = [(0, 0), (settings.side_start_ns, 0), (settings.side_start_ns + settings.side_ramp_ns, vdd),
                          (timing.lower_start, vdd), (timing.lower_start + settings.side_ramp_ns, 0)]
    # The output's crossing decides each verdict to a fraction of a percent, so a held data input carries
    # breakpoints through the settle time after the pulse rises, which keeps ngspice's steps short there.
    guide = behaviour.data_inputs[0]
    level = waves[guide][-1][1]
    spacing = timing.ramp / settings.edge_points
    steps = min(int(settings.settle_ns / spacing), MOST_POINTS - len(waves[guide]) - 1)
    waves[guide] = waves[guide] + [(timing.start + spacing * k, level) for k in range(steps + 1)]
    return waves


def pulse_lines(behaviour: Behaviour, run: PulseRun, index: int, corner: Corner, settings: Settings) -> list[str]:
    """A reference run with the longest pulse, then a search that halves the widths between one ramp and it.

    The search keeps its bounds in the const plot, which outlives each run's
    `destroy all`. A width works when the output falls with no more than the
    stated push-out beyond the reference delay and stays at its low rail.
    """
    vdd, timing = corner.vdd, pulse_timing(settings)
    ns = lambda value: spice_number(value * 1e-9)
    waves = pulse_waves(behaviour, run, vdd, settings)
    out = f"v(out_{run.output.lower()})"
    middle, low = spice_number(vdd * settings.delay_pct / 100), spice_number(vdd * settings.settled_pct / 100)
    # Only the flat top is substituted, because $& gives six digits, a 10 ps grid on a time near 1 us.
    pulse = (f"alter @v_{run.pin.lower()}[pulse] = [ 0 $&p_vdd {ns(timing.start)} {ns(timing.ramp)} "
             f"{ns(timing.ramp)} $&p_flat {ns(timing.stop * 10)} ]")
    run_lines = [f"tran {ns(timing.stop / settings.points_per_run)} {ns(timing.stop)}",
                 f"meas tran p_y find {out} at={ns(timing.stop)}"]
    lines = alter_inputs(behaviour, waves)
    lines += [
        f"alter c_{run.output.lower()} = {spice_number(settings.loads_pf[0] * 1e-12)}",
        "setplot const",
        f"let p_ramp = {ns(timing.ramp)}",
        f"let p_vdd = {spice_number(vdd)}",
        f"let p_failing = {ns(timing.ramp)}",
        f"let p_working = {ns(settings.pulse_longest_ns)}",
        "let p_flat = p_working - p_ramp",
        pulse,
        *run_lines,
        f"meas tran p_fall when {out}={middle} fall=1 td={ns(timing.start)}",
        f"let p_delay = p_fall - {ns(timing.middle)}",
        'set p_reference = "$&p_delay"',
        'set p_reference_y = "$&p_y"',
        "destroy all",
        "setplot const",
        f"let p_limit = $p_reference * {spice_number(1 + settings.pulse_push_out_pct / 100)}",
        "let p_step = 0",
        f"while p_step < {settings.pulse_steps}",
        "  let p_width = (p_failing + p_working) / 2",
        "  let p_flat = p_width - p_ramp",
        "  " + pulse,
        *("  " + line for line in run_lines),
        "  let p_works = 0",
        f"  if p_y < {low}",
        f"    meas tran p_fall when {out}={middle} fall=1 td={ns(timing.start)}",
        f"    if p_fall - {ns(timing.middle)} <= p_limit",
        "      let p_works = 1",
        "    end",
        "  end",
        '  set p_verdict = "$&p_works"',
        "  destroy all",
        "  setplot const",
        "  if $p_verdict = 1",
        "    let p_working = p_width",
        "  else",
        "    let p_failing = p_width",
        "  end",
        "  let p_step = p_step + 1",
        "end",
        f'echo "@pulse {index} $&p_failing $&p_working $p_reference $p_reference_y"',
    ]
    return lines


def _echo(kind: str, index: int, fields: tuple[str, ...]) -> str:
    return f"echo \"@{kind} {index} " + " ".join(f"$&{name}" for name in fields) + "\""


def build_session(
    behaviours: list[Behaviour], netlists: dict[str, Path], corner: Corner, settings: Settings
) -> Session:
    """Every run of every cell at one corner, as one ngspice control script."""
    session = Session(corner, settings)
    lines = [
        f"* ufncl_thick characterisation at {corner.name}",
        f"* Tolerances: {settings.options}, output step a fiftieth of each run, leakage at {settings.leakage_option_text}",
        ".control",
        "set noaskquit",
    ]
    for behaviour in behaviours:
        circuit = f"{behaviour.cell}.cir"
        session.circuits[circuit] = fixture(behaviour, netlists[behaviour.cell], corner, settings)
        lines += ["", f"* {behaviour.cell}", f"source {circuit}"]
        for run in arc_runs(behaviour):
            for slew_index in range(len(settings.slews_ns)):
                for load_index in range(len(settings.loads_pf)):
                    timing = arc_timing(run, Point(slew_index, load_index), settings)
                    lines += arc_lines(behaviour, timing, len(session.timings), corner, settings)
                    session.timings.append(timing)
        for run in capacitance_runs(behaviour):
            lines += capacitance_lines(behaviour, run, len(session.capacitances), corner, settings)
            session.capacitances.append(run)
        for run in input_energy_runs(behaviour):
            for slew_index in range(len(settings.slews_ns)):
                timing = energy_timing(run, slew_index, settings)
                lines += energy_lines(behaviour, timing, len(session.energies), corner, settings)
                session.energies.append(timing)
        for run in pulse_runs(behaviour):
            lines += pulse_lines(behaviour, run, len(session.pulses), corner, settings)
            session.pulses.append(run)
        lines.append(f"option {settings.leakage_option_text}")
        for state in stable_states(behaviour):
            lines += leakage_lines(behaviour, state, len(session.leakages), corner, settings)
            session.leakages.append(state)
        lines.append("remcirc")
    lines += [".endc", ".end"]
    session.lines = lines
    return session


def write_session(session: Session, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in session.circuits.items():
        (folder / name).write_text(text, encoding="utf-8")
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="utf-8")
    deck = folder / "deck.sp"
    deck.write_text("\n".join(session.lines) + "\n", encoding="utf-8")
    return deck
