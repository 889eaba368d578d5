import math
from dataclasses import dataclass, field

from . import benches, criteria, liberty
from .spice import Deck

# whether the constrained edge comes before the related one
TIMING_TYPES = {name: "before" if name.startswith(("setup", "recovery")) else "after"
                for name in liberty.CONSTRAINT_TYPES}
TABLES = liberty.CONSTRAINT_TABLES
# the edge a mode's delay rule is timed from
TIMED = {"flop": "related", "latch": "constrained", "gate_enable": "related", "gate_hold": "related"}
NEEDS_REFERENCE = tuple(mode for mode, criterion in criteria.MODES.items() if criterion.reference)
SEARCHED = ("flop", "pulse")

# A 250 MHz bench clock: the first point of a table starts from plus and minus half its period.
CLOCK_PERIOD_NS = 4.0
NEIGHBOUR_NS = 0.5
WIDENINGS = 2
STEPS = 10
PULSE_FLOOR_NS = 0.02
STOP_LIMIT_NS = 20.0

PREFIX_START_NS = 0.5
PREFIX_STEP_NS = 1.0
# after the later ramp ends, and after the timed edge for the output to settle
EDGE_SETTLE_NS = 0.3
OUTPUT_WINDOW_NS = 2.0
# the reference edges lie this far apart beyond touching, and at least half a clock period apart
REFERENCE_GAP_NS = 0.1
# print precision of ngspice's echo is six digits
PRINTED = 2e-5
KEPT = ("dead", "prev", "ref", "dq", "k", "x", "lo", "hi", "ok", "moved", "oklo", "okhi", "nwid", "wid", "w",
        "step", "half1", "half2", "t1v", "tstop", "tedge", "tend", "r1v", "r2v", "hmax")


class ConstraintError(RuntimeError):
    """deck is the failed search's deck, where one is known."""

    def __init__(self, message, deck=None):
        super().__init__(message)
        self.deck = deck


@dataclass
class Edge:
    pin: str
    level: int


@dataclass
class TableSpec:
    prefix: list
    first: Edge
    second: Edge
    output: str
    rising: bool


@dataclass
class Spec:
    pin: str
    related_pin: str
    timing_type: str
    mode: str
    tables: dict

    @property
    def pulse(self):
        return self.timing_type == "min_pulse_width"

    def tag(self):
        return f"{self.timing_type}_{self.pin}"


def _edge(text, inputs, where):
    name, _, level = text.strip().partition("=")
    if name not in inputs or level not in ("0", "1"):
        raise ConstraintError(f"{where}: edge '{text}' must be INPUT=0 or INPUT=1")
    return Edge(name, int(level))


def load_specs(cell):
    """The [[constraint]] entries of a cell description."""
    inputs = benches.inputs_of(cell)
    outputs = [pin["name"] for pin in cell["pin"] if pin["direction"] == "output"]
    specs = []
    for number, entry in enumerate(cell.get("constraint", [])):
        where = f"{cell['cell']} constraint {number}"
        for key in ("pin", "related_pin", "timing_type", "mode"):
            if key not in entry:
                raise ConstraintError(f"{where}: no {key}")
        where = f"{cell['cell']} {entry['timing_type']} {entry['related_pin']} to {entry['pin']}"
        if entry["timing_type"] not in TIMING_TYPES:
            raise ConstraintError(f"{where}: unknown timing_type")
        if entry["mode"] not in criteria.MODES:
            raise ConstraintError(f"{where}: unknown mode {entry['mode']}")
        if entry["mode"] not in SEARCHED:
            raise ConstraintError(f"{where}: the bench does not measure mode {entry['mode']} yet")
        if (entry["timing_type"] == "min_pulse_width") != (entry["mode"] == "pulse"):
            raise ConstraintError(f"{where}: min_pulse_width goes with mode pulse")
        tables = {}
        for table in TABLES:
            if table not in entry:
                continue
            states = entry[table] if isinstance(entry[table], list) else [entry[table]]
            if not states:
                raise ConstraintError(f"{where}: no state")
            tables[table] = [_table_spec(body, entry, inputs, outputs, f"{where}") for body in states]
        if not tables:
            raise ConstraintError(f"{where}: no rise_constraint or fall_constraint")
        specs.append(Spec(entry["pin"], entry["related_pin"], entry["timing_type"], entry["mode"], tables))
    return specs


def _table_spec(body, entry, inputs, outputs, where):
    """One data state of one table: a prefix, two edges in time order and the new output value."""
    if not isinstance(body, dict):
        raise ConstraintError(f"{where}: a state is a table of prefix, edges and output")
    prefix = body.get("prefix")
    edges = body.get("edges")
    output = body.get("output", "")
    if not prefix or not edges or len(edges) != 2:
        raise ConstraintError(f"{where}: needs a prefix and two edges")
    try:
        steps = benches.parse_vectors(prefix, inputs)
    except benches.BenchError as error:
        raise ConstraintError(f"{where}: {error}") from None
    if any(step.measured for step in steps):
        raise ConstraintError(f"{where}: the prefix marks no edge")
    first, second = (_edge(text, inputs, f"{where}") for text in edges)
    name, _, level = output.partition("=")
    if name not in outputs or level not in ("0", "1"):
        raise ConstraintError(f"{where}: output '{output}' must be OUTPUT=0 or OUTPUT=1")
    levels = {}
    for step in steps:
        levels.update(step.changes)
    if levels[first.pin] == first.level:
        raise ConstraintError(f"{where}: {first.pin} is already {first.level} after the prefix")
    after = dict(levels, **{first.pin: first.level})
    if after[second.pin] == second.level:
        raise ConstraintError(f"{where}: {second.pin} is already {second.level} before its edge")
    related, constrained = (first, second) if TIMING_TYPES[entry["timing_type"]] == "after" else (second, first)
    if related.pin != entry["related_pin"] or constrained.pin != entry["pin"]:
        raise ConstraintError(f"{where}: edges must be {entry['related_pin']} and {entry['pin']} in "
                              f"the order of a {entry['timing_type']} check")
    return TableSpec(prefix, first, second, name, level == "1")


class Search:
    """Bracket, widening and bisection of one table point, as the deck runs it.

    The pass end is the larger offset. The deck's control script follows the same
    steps, and replay() walks them again from the recorded probes."""

    def __init__(self, low, high, pulse=False):
        if not low < high:
            raise ConstraintError(f"bracket [{low}, {high}] is empty")
        self.low, self.high = low, high
        self.pulse = pulse
        self.low_passed = None
        self.high_passed = None
        self.widened = 0
        self.steps = 0
        self.failed = False
        self.done = False
        self.probes = 0

    def offset(self):
        if self.low_passed is None:
            return self.low
        if self.high_passed is None:
            return self.high
        return 0.5 * (self.low + self.high)

    def _widen(self):
        width = self.high - self.low
        if self.low_passed:
            self.high, self.high_passed = self.low, True
            self.low = self.low / 4 if self.pulse else self.low - 2 * width
            self.low_passed = None
        else:
            self.low, self.low_passed = self.high, False
            self.high = self.high + 2 * width
            self.high_passed = None
        self.widened += 1

    def record(self, passed):
        if self.done:
            raise ConstraintError("probe recorded after the search ended")
        passed = bool(passed)
        self.probes += 1
        bisecting = self.low_passed is not None and self.high_passed is not None \
            and self.low_passed != self.high_passed
        if bisecting:
            middle = 0.5 * (self.low + self.high)
            if passed:
                self.high = middle
            else:
                self.low = middle
            self.steps += 1
            if self.steps == STEPS:
                self.done = True
            return
        if self.low_passed is None:
            self.low_passed = passed
        else:
            self.high_passed = passed
        if self.low_passed is None or self.high_passed is None:
            return
        if self.low_passed == self.high_passed:
            if self.widened == WIDENINGS:
                self.failed = True
                self.done = True
                return
            self._widen()
            return
        if self.low_passed and not self.high_passed:
            raise ConstraintError(f"the smaller offset {self.low:.6g} passes and the larger {self.high:.6g} fails")

    @property
    def result(self):
        if not self.done or self.failed:
            raise ConstraintError("the search has no result")
        return self.high


def start_bracket(previous, pulse):
    """The first bracket of a point (ns), from the neighbouring point's result or, first, the clock period."""
    if previous is None:
        if pulse:
            return PULSE_FLOOR_NS, CLOCK_PERIOD_NS / 2
        return -CLOCK_PERIOD_NS / 2, CLOCK_PERIOD_NS / 2
    low, high = previous - NEIGHBOUR_NS, previous + NEIGHBOUR_NS
    if pulse and low < PULSE_FLOOR_NS:
        low = PULSE_FLOOR_NS
    return low, high


def reference_offset(ramp_1, ramp_2):
    """The large offset of the reference probe (s), from the full ramps of the two edges (s)."""
    return max((ramp_1 + ramp_2) / 2 + REFERENCE_GAP_NS * 1e-9, CLOCK_PERIOD_NS / 2 * 1e-9)


def walk(rows, columns):
    """Table points in an order where each follows a neighbour (a snake through the rows)."""
    order = []
    for i in range(rows):
        line = range(columns) if i % 2 == 0 else range(columns - 1, -1, -1)
        order += [(i, j) for j in line]
    return order


def point_name(i, j):
    return f"c{i}_{j}"


@dataclass
class Bench:
    deck: Deck
    spec: Spec
    table: str
    index_1: list
    index_2: list
    load_pf: float
    start_ns: float
    state: int = 0
    order: list = field(default_factory=list)


def _prefix_waves(table_spec, inputs):
    steps = benches.parse_vectors(table_spec.prefix, inputs)
    levels = dict(steps[0].changes)
    waves = {name: [("0", level)] for name, level in levels.items()}
    now = PREFIX_START_NS
    for step in steps[1:]:
        for name, level in step.changes.items():
            if levels[name] == level:
                continue
            waves[name].append((f"{now * 1e-9:.6g}", levels[name]))
            waves[name].append((f"{(now + benches.FAST_NS) * 1e-9:.6g}", level))
            levels[name] = level
        now += PREFIX_STEP_NS
    return waves, levels, now


def _level(level):
    return "{vdd}" if level else "0"


def sources(spec, table_spec, inputs):
    """PWL sources: the prefix at fixed times, then the two edges placed by the parameters t1, x, r1 and r2."""
    waves, levels, start = _prefix_waves(table_spec, inputs)
    first, second = table_spec.first, table_spec.second
    lines = []
    for name in inputs:
        points = [f"{time} {_level(level)}" for time, level in waves[name]]
        old = levels[name]
        if spec.pulse and name == first.pin:
            # a pulse narrower than its ramp is a triangle that stops short of the rail
            share = "(0.5 + min(x, r1)/(2*r1))" if first.level else "(0.5 - min(x, r1)/(2*r1))"
            points += [f"{{t1 - r1/2}} {_level(old)}", f"{{t1 + min(x, r1)/2}} {{vdd*{share}}}",
                       f"{{max(t1 + x - min(x, r1)/2, t1 + min(x, r1)/2 + 0.1p)}} {{vdd*{share}}}",
                       f"{{t1 + x + r1/2}} {_level(old)}"]
        elif name == first.pin:
            points += [f"{{t1 - r1/2}} {_level(old)}", f"{{t1 + r1/2}} {_level(first.level)}"]
        elif name == second.pin:
            points += [f"{{t1 + x - r2/2}} {_level(old)}", f"{{t1 + x + r2/2}} {_level(second.level)}"]
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl({' '.join(points)})")
    return "\n".join(lines), start


def step_limit_ns(ramp_1, ramp_2):
    return min(0.02, max(0.002, min(ramp_1, ramp_2) / 4))


class Script:
    """The control lines of one deck."""

    def __init__(self, spec, table_spec, vdd, start_ns):
        self.spec = spec
        self.table = table_spec
        self.vdd = vdd
        self.start = start_ns * 1e-9
        self.lines = []
        self.output = table_spec.output.lower()
        self.rising = table_spec.rising
        self.timed = TIMED.get(spec.mode)
        related_first = TIMING_TYPES[spec.timing_type] == "after"
        if self.timed is None:
            self.timed_expression = None
        elif (self.timed == "related") == related_first:
            self.timed_expression = "t1v"
        else:
            self.timed_expression = "t1v + x"

    def add(self, *lines):
        self.lines.extend(lines)

    def probe(self, point, name, reference=False):
        """One transient at offset x; sets ok (and dq when the output moved)."""
        vdd = self.vdd
        self.add("let half1 = r1v/2",
                 "let half2 = r2v/2 - x",
                 "let t1v = half1",
                 "if half2 > half1",
                 "  let t1v = half2",
                 "end",
                 f"let t1v = t1v + {self.start:.6g}",
                 "alterparam x = $&x",
                 "alterparam t1 = $&t1v",
                 "reset")
        # every edge gets its ramp plus a short settle, and its 50 % point plus the output window
        edges = [("t1v", "r1v")]
        # a far constrained edge after the related one cannot move the reference
        if not (reference and TIMING_TYPES[self.spec.timing_type] == "after"):
            edges.append(("t1v + x", "r2v"))
        self.add("let tstop = 0")
        for middle, ramp in edges:
            self.add(f"let tedge = {middle} + {ramp}/2 + {EDGE_SETTLE_NS * 1e-9:.6g}",
                     "if tedge > tstop", "  let tstop = tedge", "end",
                     f"let tedge = {middle} + {OUTPUT_WINDOW_NS * 1e-9:.6g}",
                     "if tedge > tstop", "  let tstop = tedge", "end")
        self.add("tran 1p $&tstop 0 $&hmax",
                 "let tend = tstop - 1p",
                 f"meas tran lev find v({self.output}) at=$&tend",
                 f"meas tran pre find v({self.output}) at={self.start:.6g}",
                 "let ok = 0",
                 "let moved = 0")
        if self.rising:
            self.add(f"if lev >= {criteria.HIGH * vdd:.6g}", "  let moved = 1", "end")
        else:
            self.add(f"if lev <= {criteria.LOW * vdd:.6g}", "  let moved = 1", "end")
        self.add(f'echo "nw {point} x{name} = $&x"',
                 f'echo "nw {point} l{name} = $&lev"',
                 f'echo "nw {point} p{name} = $&pre"',
                 f'echo "nw {point} e{name} = $&tstop"')
        self.add("if moved > 0.5")
        if self.timed_expression is not None:
            direction = "rise" if self.rising else "fall"
            self.add(f"  meas tran tq when v({self.output})={0.5 * vdd:.6g} {direction}=last",
                     f"  let dq = tq - ({self.timed_expression})",
                     f'  echo "nw {point} d{name} = $&dq"')
        if reference:
            self.add("  let ok = 1")
        elif self.spec.mode == "pulse":
            self.add("  let ok = 1")
        else:
            self.add(f"  if dq <= {1 + criteria.PUSH_OUT:.6g}*ref", "    let ok = 1", "  end")
        self.add("end")
        if not reference:
            self.add(f'echo "nw {point} v{name} = $&ok"')
        self.add("destroy all")

    def counted_probe(self, point):
        self.add("let k = k + 1")
        self.probe(point, "$&k")

    def point(self, point, ramp_1, ramp_2, first):
        pulse = self.spec.pulse
        self.add(f"* point {point}", "if dead < 0.5",
                 f"let r1v = {ramp_1:.6g}", f"let r2v = {ramp_2:.6g}",
                 "alterparam r1 = $&r1v", "alterparam r2 = $&r2v",
                 f"let hmax = {step_limit_ns(ramp_1 * 1e9, ramp_2 * 1e9) * 1e-9:.6g}",
                 "let k = -1")
        if first:
            low, high = start_bracket(None, pulse)
            self.add(f"let lo = {low * 1e-9:.6g}", f"let hi = {high * 1e-9:.6g}")
        else:
            self.add(f"let lo = prev - {NEIGHBOUR_NS * 1e-9:.6g}", f"let hi = prev + {NEIGHBOUR_NS * 1e-9:.6g}")
            if pulse:
                self.add(f"if lo < {PULSE_FLOOR_NS * 1e-9:.6g}", f"  let lo = {PULSE_FLOOR_NS * 1e-9:.6g}", "end")
        if self.spec.mode in NEEDS_REFERENCE:
            self.add(f"let x = {reference_offset(ramp_1, ramp_2):.6g}")
            self.probe(point, "r", reference=True)
            self.add("if moved < 0.5", f'  echo "nw {point} unmoved = 1"', "  let dead = 1", "end",
                     "let ref = dq")
        self.add("if dead < 0.5",
                 "let x = lo")
        self.counted_probe(point)
        self.add("let oklo = ok", "let x = hi")
        self.counted_probe(point)
        self.add("let okhi = ok",
                 "let nwid = 0",
                 "let wid = 0",
                 f"while wid < {WIDENINGS}",
                 "  if oklo eq okhi",
                 "    let w = hi - lo",
                 "    if oklo > 0.5",
                 "      let hi = lo")
        self.add("      let lo = lo/4" if pulse else "      let lo = lo - 2*w")
        self.add("      let x = lo")
        self.counted_probe(point)
        self.add("      let oklo = ok",
                 "    else",
                 "      let lo = hi",
                 "      let hi = hi + 2*w",
                 "      let x = hi")
        self.counted_probe(point)
        self.add("      let okhi = ok",
                 "    end",
                 "    let nwid = nwid + 1",
                 "  end",
                 "  let wid = wid + 1",
                 "end",
                 "if oklo eq okhi",
                 f'  echo "nw {point} nobracket = $&nwid"',
                 "  let dead = 1",
                 "else",
                 "  let step = 0",
                 f"  while step < {STEPS}",
                 "    let x = (lo + hi)/2")
        self.counted_probe(point)
        self.add("    if ok > 0.5",
                 "      let hi = x",
                 "    else",
                 "      let lo = x",
                 "    end",
                 "    let step = step + 1",
                 "  end",
                 f'  echo "nw {point} res = $&hi"',
                 f'  echo "nw {point} low = $&lo"',
                 f'  echo "nw {point} widened = $&nwid"',
                 "  let prev = hi",
                 "end",
                 "end",
                 "end")


def constraint_bench(cell, spec, table, corner, header, netlists, index_1, index_2, load_pf, name, state=0):
    """One deck that searches every point of one constraint table in one data state."""
    table_spec = spec.tables[table][state]
    thresholds = benches.Thresholds.from_header(header)
    if (thresholds.input_rise, thresholds.input_fall) != (0.5, 0.5) or \
            (thresholds.output_rise, thresholds.output_fall) != (0.5, 0.5):
        raise ConstraintError(f"{header.path}: the constraint bench times edges at 50 %")
    full = 1.0 / (thresholds.upper_rise - thresholds.lower_rise)
    inputs = benches.inputs_of(cell)
    text_sources, start = sources(spec, table_spec, inputs)
    script = Script(spec, table_spec, corner.vdd, start)
    # vectors made after the first transient would go with its plot at each destroy
    script.add(*(f"let {name} = 0" for name in KEPT))
    related_first = TIMING_TYPES[spec.timing_type] == "after"
    columns = 1 if spec.pulse else len(index_2)
    order = walk(len(index_1), columns)
    for number, (i, j) in enumerate(order):
        related = index_1[i] * full * 1e-9
        constrained = related if spec.pulse else index_2[j] * full * 1e-9
        ramp_1, ramp_2 = (related, constrained) if related_first else (constrained, related)
        script.point(point_name(i, j), ramp_1, ramp_2, number == 0)
    values = {**benches._header_values(corner, netlists, [cell["cell"]], name),
              "sources": text_sources, "instance": benches._instance(cell), "output": table_spec.output.lower(),
              "cload": f"{load_pf * 1e-12:.6g}", "control": "\n".join(script.lines)}
    text = benches.render("constraint.sp", values)
    deck = Deck(name, text, corner.name, [point_name(i, j) for i, j in order])
    return Bench(deck, spec, table, list(index_1), [] if spec.pulse else list(index_2), load_pf, start, state,
                 order)


def _number(values, key, where):
    if key not in values:
        raise ConstraintError(f"{where}: no {key}")
    value = values[key]
    if not isinstance(value, float) or not math.isfinite(value):
        raise ConstraintError(f"{where}: {key} is not a number")
    return value


def _close(printed, exact):
    """Offsets in ns; the deck carries its own doubles, Python the six printed digits."""
    return abs(printed - exact) <= PRINTED * max(abs(exact), 1.0)


def replay(bench, results, vdd):
    """Walk every point's search again from the deck's printed probes and judge each probe in Python.

    Returns (values in ns by point, search facts). Any disagreement with the deck fails, and the error
    carries the deck."""
    try:
        return _replay(bench, results, vdd)
    except (ConstraintError, criteria.CriterionError) as error:
        raise ConstraintError(str(error), bench.deck) from None


def _replay(bench, results, vdd):
    spec = bench.spec
    table_spec = spec.tables[bench.table][bench.state]
    deck = bench.deck.name
    previous = None
    values = {}
    facts = {}
    old_rail = 0.0 if table_spec.rising else vdd
    for number, (i, j) in enumerate(bench.order):
        point = point_name(i, j)
        where = f"{deck}: point {point}"
        found = results.get(point, {})
        if "nobracket" in found:
            raise ConstraintError(f"{where}: the bracket held no change of outcome after {WIDENINGS} widenings")
        if "unmoved" in found:
            raise ConstraintError(f"{where}: {table_spec.output} did not move at the large reference offset")
        reference = criteria.Reference()
        if spec.mode in NEEDS_REFERENCE:
            reference = criteria.Reference(delay_ns=_number(found, "dr", where) * 1e9)
            _probe_checks(found, "r", where, old_rail, vdd)
        low, high = start_bracket(None if previous is None else previous * 1e9, spec.pulse)
        search = Search(low, high, spec.pulse)
        k = 0
        while not search.done:
            offset = _number(found, f"x{k}", where) * 1e9
            if not _close(offset, search.offset()):
                raise ConstraintError(f"{where}: probe {k} ran at {offset:.6g} ns, the search gives "
                                      f"{search.offset():.6g} ns")
            _probe_checks(found, str(k), where, old_rail, vdd)
            delay = found.get(f"d{k}")
            probe = criteria.Probe(offset_ns=offset, level_v=_number(found, f"l{k}", where),
                                   delay_ns=None if delay is None else delay * 1e9)
            verdict = criteria.judge(spec.mode, probe, reference, vdd, table_spec.rising)
            ran = _number(found, f"v{k}", where)
            if ran not in (0.0, 1.0):
                raise ConstraintError(f"{where}: probe {k} verdict {ran} is neither 0 nor 1")
            if bool(ran) != verdict.passed and not _borderline(probe, reference, spec.mode, vdd):
                raise ConstraintError(f"{where}: probe {k} at {offset:.6g} ns: the deck says "
                                      f"{'pass' if ran else 'fail'}, the criterion says {verdict.reason}")
            search.record(bool(ran))
            k += 1
        if f"x{k}" in found:
            raise ConstraintError(f"{where}: probe {k} runs past the end of the search")
        if search.failed:
            raise ConstraintError(f"{where}: the bracket held no change of outcome after {WIDENINGS} widenings")
        result = _number(found, "res", where) * 1e9
        if not _close(result, search.result):
            raise ConstraintError(f"{where}: the deck's result {result:.6g} ns differs from the search's "
                                  f"{search.result:.6g} ns")
        if _number(found, "widened", where) != search.widened:
            raise ConstraintError(f"{where}: the deck widened {found['widened']:g} times, the search "
                                  f"{search.widened}")
        # the six digits the deck printed, without the noise of the change of unit
        values[(i, j)] = float(f"{result:.6g}")
        facts[(i, j)] = {"probes": k + (1 if spec.mode in NEEDS_REFERENCE else 0), "widened": search.widened,
                         "bracket_ns": [search.low, search.high],
                         "reference_ns": reference.delay_ns}
        previous = found["res"]
    return values, facts


def _probe_checks(found, name, where, old_rail, vdd):
    before = _number(found, f"p{name}", where)
    if abs(before - old_rail) > criteria.LOW * vdd:
        raise ConstraintError(f"{where}: probe {name}: the prefix left the output at {before:.3f} V, not at "
                              f"{old_rail:g} V")
    stop = _number(found, f"e{name}", where) * 1e9
    if stop > STOP_LIMIT_NS:
        raise ConstraintError(f"{where}: probe {name} needs a {stop:.3f} ns transient, over {STOP_LIMIT_NS:g} ns")


def _borderline(probe, reference, mode, vdd):
    """A level or delay within print precision of its limit may be judged either way."""
    if any(abs(probe.level_v - share * vdd) <= PRINTED * vdd for share in (criteria.HIGH, criteria.LOW)):
        return True
    if mode not in NEEDS_REFERENCE or probe.delay_ns is None or reference.delay_ns is None:
        return False
    limit = (1 + criteria.PUSH_OUT) * reference.delay_ns
    return abs(probe.delay_ns - limit) <= PRINTED * limit


def table_values(bench, values):
    if bench.spec.pulse:
        return [values[(i, 0)] for i in range(len(bench.index_1))]
    return [[values[(i, j)] for j in range(len(bench.index_2))] for i in range(len(bench.index_1))]


def table_facts(bench, facts, key):
    if bench.spec.pulse:
        return [facts[(i, 0)][key] for i in range(len(bench.index_1))]
    return [[facts[(i, j)][key] for j in range(len(bench.index_2))] for i in range(len(bench.index_1))]


def worst(tables):
    """The greatest value at each point over the data states, with the state that gave it.

    tables holds one table (a list of rows, or one row for a pulse width) a state; a tie goes to the
    first state."""
    if not tables:
        raise ConstraintError("no state to take the worst of")

    def pick(values):
        best = max(range(len(values)), key=lambda state: (values[state], -state))
        return values[best], best

    first = tables[0]
    if first and isinstance(first[0], list):
        picked = [[pick([table[i][j] for table in tables]) for j in range(len(first[i]))] for i in range(len(first))]
        return [[value for value, _ in row] for row in picked], [[state for _, state in row] for row in picked]
    picked = [pick([table[i] for table in tables]) for i in range(len(first))]
    return [value for value, _ in picked], [state for _, state in picked]
