import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, spice
from .spice import Deck

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"

SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

FAST_NS = 0.05
STEP_NS = 1.0
# settle time after a measured ramp: 1 ns plus 45 ns/pF of load, enough for a
# full output swing of dfxtp_1 into 346 fF at 125 C
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 45.0
# ideal source edge feeding the shaping stage of the effort and tau benches
SOURCE_RAMP_NS = 0.02


class BenchError(ValueError):
    pass


def models_path():
    return kit.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def inputs_of(cell):
    return [pin["name"] for pin in cell["pin"] if pin["direction"] == "input"]


@dataclass
class Step:
    changes: dict
    measured: bool = False
    target: tuple = None
    # what a measured step's side state holds beyond the input levels, from the text after " # "
    note: str = ""


def parse_vectors(vectors, inputs):
    steps = []
    for number, text in enumerate(vectors):
        text, marked, note = text.partition(" # ")
        step = Step({}, note=note.strip())
        if marked and not step.note:
            raise BenchError(f"vector {number} '{text}': an empty note after #")
        for token in text.split():
            if token == "@":
                step.measured = True
                continue
            measured = token.startswith("@")
            name, _, level = token.lstrip("@").partition("=")
            if level not in ("0", "1"):
                raise BenchError(f"vector {number} '{text}': level of {name} must be 0 or 1")
            if measured:
                step.measured = True
                step.target = (name, int(level))
            else:
                if name not in inputs:
                    raise BenchError(f"vector {number} '{text}': {name} is not an input")
                step.changes[name] = int(level)
        if step.note and not step.measured:
            raise BenchError(f"vector {number} '{text}': only a measured vector names its side state")
        steps.append(step)
    if not steps or set(steps[0].changes) != set(inputs):
        raise BenchError(f"first vector must set every input ({', '.join(inputs)})")
    if steps[0].measured:
        raise BenchError("the first vector only sets levels")
    levels = dict(steps[0].changes)
    for number, step in enumerate(steps[1:], 1):
        moved = [name for name, level in step.changes.items() if levels[name] != level]
        if step.measured and len(moved) != 1:
            raise BenchError(f"measured vector {number} must move exactly one input, moves {moved}")
        levels.update(step.changes)
    return steps


@dataclass
class Time:
    ns: float = 0.0
    ramps: int = 0
    settles: int = 0

    def __add__(self, other):
        return Time(self.ns + other.ns, self.ramps + other.ramps, self.settles + other.settles)

    def expression(self):
        return "{%.6g + %d*ramp + %d*settle}" % (self.ns * 1e-9, self.ramps, self.settles)

    def value(self, ramp, settle):
        return self.ns * 1e-9 + self.ramps * ramp + self.settles * settle


@dataclass
class Edge:
    pin: str
    rising: bool
    start: Time
    end: Time
    target: tuple = None
    # the levels of the other inputs while the edge moves and the vector's note, e.g. "CLK=0 D=1" or
    # "CLK=1 D=1, Q held at the CLK edge": its side state
    state: str = ""


@dataclass
class Timeline:
    waves: dict
    measured: list
    stop: Time


def timeline(steps):
    levels = dict(steps[0].changes)
    waves = {name: [(Time(), level)] for name, level in levels.items()}
    measured = []
    now = Time(STEP_NS, 0, 1) if len(steps) > 1 and steps[1].measured else Time(STEP_NS)
    for number, step in enumerate(steps[1:], 1):
        following = steps[number + 1] if number + 1 < len(steps) else None
        duration = Time(0, 1, 0) if step.measured else Time(FAST_NS)
        for name, level in step.changes.items():
            if levels[name] == level:
                continue
            waves[name].append((now, levels[name]))
            waves[name].append((now + duration, level))
            if step.measured:
                state = " ".join(f"{other}={levels[other]}" for other in levels if other != name)
                if step.note:
                    state += f", {step.note}"
                measured.append(Edge(name, level == 1, now, None, step.target, state))
            levels[name] = level
        if step.measured:
            end = now + duration + Time(0, 0, 1)
            measured[-1].end = end
            now = end + Time(0.2)
        elif following is not None and following.measured:
            now = now + Time(STEP_NS, 0, 1)
        else:
            now = now + Time(STEP_NS)
    return Timeline(waves, measured, now)


def pwl(node, wave):
    points = " ".join(f"{time.expression()} {'{vdd}' if level else '0'}" for time, level in wave)
    return f"v{node} {node} 0 pwl({points})"


@dataclass(frozen=True)
class ErrorControl:
    """ngspice's linear solver, charge and truncation tolerances of a bench, and the step limit kept as a
    guard (s)."""
    chgtol: float
    trtol: float
    guard: float
    solver: str
    source: str = ""

    def option(self):
        return spice.option_line(self.solver, chgtol=self.chgtol, trtol=self.trtol)

    def halved(self):
        return ErrorControl(self.chgtol / 2, self.trtol / 2, self.guard / 2, self.solver, self.source)

    def check(self, load_pf, vdd, where):
        """The truncation error of an output node is only checked where its charge is above chgtol."""
        charge = load_pf * 1e-12 * vdd
        if not self.chgtol < charge:
            raise BenchError(f"{self.source}: chgtol {self.chgtol:g} C is not below the {charge:.3g} C of the "
                             f"smallest load of {where} ({load_pf:g} pF at {vdd:g} V)")
        return self


ERROR_CONTROL = DECKS / "error_control.toml"
BENCH_KINDS = ("capacitance", "grid", "heldout", "tau", "effort", "mismatch", "constraint")
# decks that keep ngspice's default tolerances and name only their solver
SOLVER_KINDS = ("playback", "second")


def _table(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    for kind in BENCH_KINDS + SOLVER_KINDS:
        if not isinstance(table.get(kind), dict):
            raise BenchError(f"{path}: no [{kind}] settings")
    extra = sorted(set(table) - set(BENCH_KINDS) - set(SOLVER_KINDS))
    if extra:
        raise BenchError(f"{path}: unknown bench kinds {', '.join(extra)}")
    for kind in SOLVER_KINDS:
        unknown = sorted(set(table[kind]) - {"solver"})
        if unknown:
            raise BenchError(f"{path}: [{kind}] has unknown keys {', '.join(unknown)}")
        _solver(path, kind, table[kind])
    return table


def _solver(path, kind, entry):
    solver = entry.get("solver")
    if solver not in spice.SOLVERS:
        raise BenchError(f"{path}: [{kind}] solver is {solver!r}, not one of {', '.join(spice.SOLVERS)}")
    return solver


def read_error_control(path=ERROR_CONTROL):
    return _bench_settings(path, _table(path))


def _bench_settings(path, table):
    settings = {}
    for kind in BENCH_KINDS:
        entry = table[kind]
        unknown = sorted(set(entry) - {"solver", "chgtol", "trtol", "guard_ps"})
        if unknown:
            raise BenchError(f"{path}: [{kind}] has unknown keys {', '.join(unknown)}")
        values = {}
        for key in ("chgtol", "trtol", "guard_ps"):
            value = entry.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < math.inf:
                raise BenchError(f"{path}: [{kind}] {key} is {value!r}, not a positive number")
            values[key] = float(value)
        settings[kind] = ErrorControl(values["chgtol"], values["trtol"], values["guard_ps"] * 1e-12,
                                      _solver(path, kind, entry), str(path))
    return settings


def solver_option(kind, path=ERROR_CONTROL):
    """The .option line of a deck kind that keeps ngspice's default tolerances."""
    if kind not in SOLVER_KINDS:
        raise BenchError(f"{path}: {kind} is not a solver-only deck kind; its bench has error control")
    table = _table(path)
    _bench_settings(path, table)
    return spice.option_line(table[kind]["solver"])


def error_control(kind, path=ERROR_CONTROL):
    return read_error_control(path)[kind]


def settle_for(cload_pf, per_pf=SETTLE_NS_PER_PF, base=SETTLE_NS):
    return (base + per_pf * cload_pf) * 1e-9


def _positive(cell, key, default):
    value = cell.get(key, default)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < math.inf:
        raise BenchError(f"{cell['cell']}: {key} is {value!r}, not a positive number")
    return float(value)


def settle_rate(cell):
    """ns of settle a pF of load: the cell's own where its description sets one (a stronger output swings
    sooner), else the rate set on dfxtp_1."""
    return _positive(cell, "settle_ns_per_pf", SETTLE_NS_PER_PF)


def settle_base(cell):
    """ns of settle at no load: the cell's own where its description sets one (a slower clock to output
    needs more), else the time set on dfxtp_1."""
    return _positive(cell, "settle_ns", SETTLE_NS)


def cell_settle(cell, cload_pf):
    return settle_for(cload_pf, settle_rate(cell), settle_base(cell))


def render(template, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace("{{%s}}" % key, str(value))
    if "{{" in text:
        start = text.index("{{")
        raise BenchError(f"{template}: unfilled field {text[start:text.index('}}', start) + 2]}")
    return text


@dataclass
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float

    @classmethod
    def from_header(cls, header):
        value = lambda name: header.number(name) / 100.0
        # one ramp parameter serves both edges of a deck
        if (value("slew_lower_threshold_pct_rise"), value("slew_upper_threshold_pct_rise")) != \
                (value("slew_lower_threshold_pct_fall"), value("slew_upper_threshold_pct_fall")):
            raise BenchError(f"{header.path}: rise and fall slew thresholds differ")
        return cls(value("input_threshold_pct_rise"), value("input_threshold_pct_fall"),
                   value("output_threshold_pct_rise"), value("output_threshold_pct_fall"),
                   value("slew_lower_threshold_pct_rise"), value("slew_upper_threshold_pct_rise"),
                   value("slew_lower_threshold_pct_fall"), value("slew_upper_threshold_pct_fall"))


def delay_measures(point, index, edge, input_node, output_node, rising_out, times, vdd, thresholds):
    start, end = times
    direction_in = "rise" if edge.rising else "fall"
    direction_out = "rise" if rising_out else "fall"
    level_in = (thresholds.input_rise if edge.rising else thresholds.input_fall) * vdd
    level_out = (thresholds.output_rise if rising_out else thresholds.output_fall) * vdd
    if rising_out:
        first, second = thresholds.lower_rise * vdd, thresholds.upper_rise * vdd
    else:
        first, second = thresholds.upper_fall * vdd, thresholds.lower_fall * vdd
    tag = f"{index}"
    lines = [
        f"meas tran d{tag} trig v({input_node}) val={level_in:.6g} {direction_in}=1 td={start:.6g} "
        f"targ v({output_node}) val={level_out:.6g} {direction_out}=1 td={start:.6g}",
        f"meas tran s{tag} trig v({output_node}) val={first:.6g} {direction_out}=1 td={start:.6g} "
        f"targ v({output_node}) val={second:.6g} {direction_out}=1 td={start:.6g}",
        f"meas tran b{tag} find v({output_node}) at={start:.6g}",
        f"meas tran a{tag} find v({output_node}) at={end:.6g}",
    ]
    names = [f"d{tag}", f"s{tag}", f"b{tag}", f"a{tag}"]
    lines += [f'echo "nw {point} {name} = $&{name}"' for name in names]
    return lines, names


@dataclass
class Sweep:
    decks: list = field(default_factory=list)
    expected: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)


def bench_netlist(netlists, cell_name):
    """The netlist that a bench includes for a cell: the very file that sign-off simulates."""
    return (Path(netlists) / f"{cell_name}.sp").resolve()


def _header_values(corner, netlists, cell_names, title, control):
    names = list(dict.fromkeys(cell_names))
    includes = "\n".join(f'.include "{bench_netlist(netlists, name)}"' for name in names)
    return {"title": title, "models": models_path(), "process": corner.process, "includes": includes,
            "temp": corner.temp, "options": control.option(), "vdd": corner.vdd}


def _instance(cell, name="xdut", overrides=None):
    overrides = overrides or {}
    nodes = [overrides.get(port, SUPPLY_NODES.get(port, port.lower())) for port in cell["ports"]]
    return f"{name} {' '.join(nodes)} {cell['cell']}"


def _sweep_block(point, params, stop, control):
    lines = [f"alterparam {key}={value:.6g}" for key, value in params.items()]
    lines += ["reset", f"tran 1p {stop:.6g} 0 {control.guard:.6g}"]
    return lines


def _split(points, decks):
    return [points[number::decks] for number in range(decks) if points[number::decks]]


def grid_sweep(cell, arc, corner, header, netlists, slews, loads, decks=3, name=None, control=None):
    """Ideal ramp on the related pin, a capacitor on the output, every index point."""
    points = [(f"p{i}_{j}", slews[i], loads[j], {"i": i, "j": j}) for i in range(len(slews))
              for j in range(len(loads))]
    name = name or f"grid_{cell['cell']}_{arc['related_pin']}_{arc['pin']}_{corner.name}"
    return point_sweep(cell, arc, corner, header, netlists, points, decks, name, control or error_control("grid"))


def point_sweep(cell, arc, corner, header, netlists, points, decks, name, control):
    """Ideal ramp and capacitor at listed points (tag, slew in ns, load in pF, extra info)."""
    thresholds = Thresholds.from_header(header)
    control.check(min(load for _, _, load, _ in points), corner.vdd, name)
    steps = parse_vectors(arc["vectors"], inputs_of(cell))
    line = timeline(steps)
    if not line.measured or any(edge.pin != arc["related_pin"] for edge in line.measured):
        raise BenchError(f"{cell['cell']}: measured edges of {arc['related_pin']} to {arc['pin']} must all move "
                         f"{arc['related_pin']}")
    output = arc["pin"].lower()
    sweep = Sweep()
    for number, chunk in enumerate(_split(points, decks)):
        deck_name = f"{name}_{number}"
        script = []
        expected = {}
        for point, slew, load, info in chunk:
            ramp = slew * 1e-9 / (thresholds.upper_rise - thresholds.lower_rise)
            settle = cell_settle(cell, load)
            script += _sweep_block(point, {"ramp": ramp, "settle": settle, "cload": load * 1e-12},
                                   line.stop.value(ramp, settle), control)
            names = []
            for index, edge in enumerate(line.measured):
                rising_out = edge.target[1] == 1
                times = (edge.start.value(ramp, settle), edge.end.value(ramp, settle))
                lines, measured = delay_measures(point, index, edge, edge.pin.lower(), output, rising_out, times,
                                                 corner.vdd, thresholds)
                script += lines
                names += measured
            expected[point] = names
            sweep.points[point] = {"slew": slew, "load": load, **info, "deck": deck_name}
        sources = "\n".join(pwl(pin.lower(), wave) for pin, wave in line.waves.items())
        text = render("grid.sp", {**_header_values(corner, netlists, [cell["cell"]], deck_name, control),
                                  "sources": sources, "instance": _instance(cell), "output": output,
                                  "control": "\n".join(script)})
        sweep.decks.append(Deck(deck_name, text, corner.name, [point for point, *_ in chunk]))
        sweep.expected[deck_name] = expected
    return sweep, line


def reachable(pairs, c_inverter_pf, c_pin_pf, what):
    """The (tag, h, h_in) pairs whose input effort an inv_1 driver can work at: a pin larger than inv_1's
    input already loads the driver past h_in = 1, and the driver is never scaled below the kit's sizes."""
    kept = [pair for pair in pairs if pair[2] * c_inverter_pf >= c_pin_pf]
    if not kept:
        raise BenchError(f"{what}: pin load {c_pin_pf} pF puts every input effort "
                         f"{sorted({pair[2] for pair in pairs})} out of reach of inv_1")
    return kept


def effort_sweep(cell, arc, corner, header, netlists, inverter, c_inverter_pf, c_pin_pf, efforts, name,
                 control=None):
    """Related pin driven by two inv_1 stages at effort h, output loaded with h * C_pin; an effort that a
    large pin puts out of inv_1's reach is left out."""
    pairs = reachable([(f"h{effort:g}", effort, effort) for effort in efforts], c_inverter_pf, c_pin_pf,
                      f"{cell['cell']} {arc['related_pin']}")
    return driven_sweep(cell, arc, corner, header, netlists, inverter, c_inverter_pf, c_pin_pf, pairs, name,
                        control or error_control("effort"))


def mismatch_sweep(cell, arc, corner, header, netlists, inverter, c_inverter_pf, c_pin_pf, efforts, input_efforts,
                   name, decks=2, control=None):
    """As the effort bench, with the driving stages at input effort h_in against output effort h."""
    pairs = reachable([(f"h{effort:g}_i{effort_in:g}", effort, effort_in) for effort in efforts
                       for effort_in in input_efforts], c_inverter_pf, c_pin_pf, f"{cell['cell']} {arc['related_pin']}")
    control = control or error_control("mismatch")
    sweeps = [driven_sweep(cell, arc, corner, header, netlists, inverter, c_inverter_pf, c_pin_pf, chunk,
                           f"{name}_{number}", control)
              for number, chunk in enumerate(_split(pairs, decks))]
    merged = Sweep()
    for sweep, line in sweeps:
        merged.decks += sweep.decks
        merged.expected.update(sweep.expected)
        merged.points.update(sweep.points)
    return merged, sweeps[0][1]


def driven_sweep(cell, arc, corner, header, netlists, inverter, c_inverter_pf, c_pin_pf, pairs, name, control):
    """pairs are (tag, output effort h, input effort h_in); the shaping and driving stages both work at h_in."""
    thresholds = Thresholds.from_header(header)
    control.check(min(effort for _, effort, _ in pairs) * c_pin_pf, corner.vdd, name)
    steps = parse_vectors(arc["vectors"], inputs_of(cell))
    line = timeline(steps)
    related = arc["related_pin"]
    output = arc["pin"].lower()
    node = related.lower()
    waves = dict(line.waves)
    wave = waves.pop(related)
    sources = [pwl(pin.lower(), item) for pin, item in waves.items()]
    sources.append(pwl(f"{node}_src", wave))
    chain = [
        _instance(inverter, "xshape", {"A": f"{node}_src", "Y": f"{node}_b"}),
        _instance(inverter, "xdrive", {"A": f"{node}_b", "Y": node}),
        f"cside1 {node}_b 0 {{cside1}}",
        f"cside2 {node} 0 {{cside2}}",
    ]
    script = []
    expected = {}
    points = {}
    ramp = SOURCE_RAMP_NS * 1e-9 / (thresholds.upper_rise - thresholds.lower_rise)
    for point, effort, effort_in in pairs:
        side_drive = effort_in * c_inverter_pf - c_pin_pf
        if side_drive < 0:
            raise BenchError(f"{cell['cell']} {related}: pin load {c_pin_pf} pF exceeds h={effort_in} times inv_1")
        load = effort * c_pin_pf
        settle = cell_settle(cell, load) + 1e-9
        params = {"ramp": ramp, "settle": settle, "cload": load * 1e-12,
                  "cside1": (effort_in - 1) * c_inverter_pf * 1e-12, "cside2": side_drive * 1e-12}
        script += _sweep_block(point, params, line.stop.value(ramp, settle), control)
        names = []
        for index, edge in enumerate(line.measured):
            times = (edge.start.value(ramp, settle), edge.end.value(ramp, settle))
            lines, measured = delay_measures(point, index, edge, node, output, edge.target[1] == 1, times,
                                             corner.vdd, thresholds)
            script += lines
            names += measured
        expected[point] = names
        points[point] = {"h": effort, "h_in": effort_in, "load": load}
    text = render("effort.sp", {**_header_values(corner, netlists, [inverter["cell"], cell["cell"]], name, control),
                                "sources": "\n".join(sources), "chain": "\n".join(chain),
                                "instance": _instance(cell), "output": output, "control": "\n".join(script)})
    return Sweep([Deck(name, text, corner.name, list(points))], {name: expected}, points), line


def tau_sweep(inverter, corner, header, netlists, c_inverter_pf, efforts, name, control=None):
    """inv_1 driven by an inv_1 shaping stage, both at effort h."""
    arc = {"pin": "Y", "related_pin": "A", "vectors": ["A=1", "A=0 @Y=1", "A=1 @Y=0"]}
    return effort_sweep(inverter, arc, corner, header, netlists, inverter, c_inverter_pf, c_inverter_pf, efforts, name,
                        control or error_control("tau"))


def capacitance_sweep(cell, pin, corner, header, netlists, slew_ns, name, load_pf, control=None):
    """Charge drawn from an ideal ramp on the pin over each marked edge. The output is unloaded, so the
    charge tolerance is held below the charge of load_pf, the cell's smallest index load."""
    thresholds = Thresholds.from_header(header)
    control = (control or error_control("capacitance")).check(load_pf, corner.vdd, name)
    steps = parse_vectors(pin["capacitance"], inputs_of(cell))
    line = timeline(steps)
    if any(edge.pin != pin["name"] for edge in line.measured):
        raise BenchError(f"{cell['cell']} {pin['name']}: capacitance vectors must move only {pin['name']}")
    ramp = slew_ns * 1e-9 / (thresholds.upper_rise - thresholds.lower_rise)
    settle = cell_settle(cell, 0.0)
    script = _sweep_block("c", {"ramp": ramp, "settle": settle, "cload": 0.0}, line.stop.value(ramp, settle), control)
    names = []
    for index, edge in enumerate(line.measured):
        start, end = edge.start.value(ramp, settle), edge.end.value(ramp, settle)
        script.append(f"meas tran q{index} integ i(v{pin['name'].lower()}) from={start:.6g} to={end:.6g}")
        script.append(f'echo "nw c q{index} = $&q{index}"')
        names.append(f"q{index}")
    sources = "\n".join(pwl(name_.lower(), wave) for name_, wave in line.waves.items())
    text = render("capacitance.sp", {**_header_values(corner, netlists, [cell["cell"]], name, control),
                                     "sources": sources, "instance": _instance(cell),
                                     "control": "\n".join(script)})
    return Sweep([Deck(name, text, corner.name, ["c"])], {name: {"c": names}}, {"c": {}}), line
