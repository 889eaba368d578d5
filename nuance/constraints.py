import math
from dataclasses import dataclass, field

from . import benches, criteria, liberty
from .spice import Deck

# whether the constrained edge comes before the related one
TIMING_TYPES = {name: "before" if name.startswith(("setup", "recovery")) else "after"
                for name in liberty.CONSTRAINT_TYPES}
TABLES = liberty.CONSTRAINT_TABLES

# Offsets, ramps, delays and brackets are whole ticks of 0.1 ps, in the deck and in replay alike.
# Six printed digits then carry every value exactly, so replay repeats each step to the last bit.
TICK_NS = 1e-4

# the first point starts from plus and minus half of a 4 ns bench clock period
FIRST_HALF = 20000
PULSE_FLOOR = 200
# a later point's half-width: 0.1 ns, plus 5 % of the change of the full ramps from its neighbour where
# no parallel pair has shown that change, set on the bisection's dfxtp_1 tables so that none of their
# points needs a second widening
HALF_MIN = 1000
HALF_PER_RAMP = 0.05
WIDEN = 4
WIDENINGS = 4
RESOLUTION = 10
# a secant step lands at least 0.5 ps inside each end, so a good estimate closes the bracket
INSIDE = 5
MAX_STEPS = 40
STOP_LIMIT_NS = 20.0

PREFIX_START_NS = 0.5
PREFIX_STEP_NS = 1.0
# after the later ramp ends, and after the timed edge for the output to settle
EDGE_SETTLE = 3000
OUTPUT_WINDOW = 20000
# the reference edges lie this far apart beyond touching, and at least 2 ns apart
REFERENCE_GAP = 1000
REFERENCE_FLOOR = 20000

# levels are printed to six digits, so a level that close to its bound may be judged either way
PRINTED = 2e-5
KEPT = ("dead", "ref", "dqt", "hasd", "k", "x", "xs", "xp", "dp", "lo", "hi", "ok", "moved", "lev", "pre", "tq",
        "oklo", "okhi", "dlo", "dhi", "wlo", "whi", "f", "c", "num", "den", "nwid", "agree",
        "stuck", "w", "step", "last", "t1t", "t2t", "t1s", "tstop", "stops", "tedge", "tend", "r1t", "r2t",
        "hmax", "resp", "lowp")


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
        if criteria.MODES[entry["mode"]].measures is None:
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
            mode = criteria.MODES[entry["mode"]]
            for state in tables[table]:
                if mode.rising is not None and state.rising != mode.rising:
                    raise ConstraintError(f"{where}: output {state.output}={int(state.rising)} does not suit mode "
                                          f"{mode.mode}, whose {mode.output} must end "
                                          f"{'high' if mode.rising else 'low'}")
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


def ticks(value_ns):
    return int(round(value_ns / TICK_NS))


def edge_start(x, ramp_1, ramp_2):
    """The 50 % point of the first edge after the prefix (ticks), so that neither ramp starts before it."""
    return math.ceil(max(ramp_1, ramp_2 - 2 * x) / 2)


def probe_stop(x, ramp_1, ramp_2, start, far_edge=True):
    """The stop time of a probe at offset x (ticks): each edge's ramp plus a settle, and its 50 % point
    plus the output window. A reference probe leaves out a constrained edge that comes after the related one."""
    first = start + edge_start(x, ramp_1, ramp_2)
    edges = [(first, ramp_1)] + ([(first + x, ramp_2)] if far_edge else [])
    return max(max(middle + ramp / 2 + EDGE_SETTLE, middle + OUTPUT_WINDOW) for middle, ramp in edges)


def offset_limits(ramp_1, ramp_2, start, pulse, where):
    """The least and greatest offset (ticks) whose probe stops within the 20 ns limit.

    The stop time falls with the offset up to (ramp_2 - ramp_1) / 2 and rises after it."""
    limit = STOP_LIMIT_NS / TICK_NS
    turn = math.ceil((ramp_2 - ramp_1) / 2)
    if probe_stop(turn, ramp_1, ramp_2, start) > limit:
        raise ConstraintError(f"{where}: no offset fits a probe within {STOP_LIMIT_NS:g} ns")

    def edge(inside, outside):
        while abs(outside - inside) > 1:
            middle = (inside + outside) // 2
            if probe_stop(middle, ramp_1, ramp_2, start) <= limit:
                inside = middle
            else:
                outside = middle
        return inside

    reach = int(2 * limit)
    low, high = edge(turn, turn - reach), edge(turn, turn + reach)
    if pulse:
        low = max(low, 1)
    if high - low < 2 * RESOLUTION:
        raise ConstraintError(f"{where}: the offsets that fit within {STOP_LIMIT_NS:g} ns span "
                              f"{(high - low) * TICK_NS:g} ns")
    return low, high


def walk(rows, columns):
    """Table points in an order where each follows a neighbour (a snake through the rows)."""
    order = []
    for i in range(rows):
        line = range(columns) if i % 2 == 0 else range(columns - 1, -1, -1)
        order += [(i, j) for j in line]
    return order


def point_name(i, j):
    return f"c{i}_{j}"


def prediction(order, number):
    """The value of point `number` of the walk from finished neighbours, as (coefficient, point) terms.

    The step from the previous point is repeated from a parallel pair one line over where both are
    finished, else from the pair behind the previous point, else the previous value stands alone."""
    point, previous = order[number], order[number - 1]
    done = set(order[:number])
    step = (point[0] - previous[0], point[1] - previous[1])
    across = [(0, 1), (0, -1)] if step[0] else [(1, 0), (-1, 0)]
    for shift in across:
        beside = (point[0] - shift[0], point[1] - shift[1])
        behind = (previous[0] - shift[0], previous[1] - shift[1])
        if beside in done and behind in done:
            return ((1, previous), (1, beside), (-1, behind))
    behind = (previous[0] - step[0], previous[1] - step[1])
    if behind in done:
        return ((2, previous), (-1, behind))
    return ((1, previous),)


def half_width(ramps, point, previous, terms):
    """A step repeated from a parallel pair has seen the change of the ramps already; the others widen with it."""
    if len(terms) == 3:
        return HALF_MIN
    change = abs(ramps[point][0] - ramps[previous][0]) + abs(ramps[point][1] - ramps[previous][1])
    return HALF_MIN + int(round(HALF_PER_RAMP * change))


def start_bracket(centre, half, low_limit, high_limit):
    """A bracket of half-width `half` about `centre`, shifted to lie inside the limits (ticks)."""
    low, high = centre - half, centre + half
    if high > high_limit:
        low, high = low - (high - high_limit), high_limit
    if low < low_limit:
        low, high = low_limit, high + (low_limit - low)
    if high > high_limit:
        high = high_limit
    return low, high


@dataclass
class PointPlan:
    """What the deck and replay both need to know of one point before it runs; offsets in ticks."""
    i: int
    j: int
    ramp_1: int
    ramp_2: int
    step_s: float
    low_limit: int
    high_limit: int
    floor: int
    start: tuple = (-FIRST_HALF, FIRST_HALF)
    terms: tuple = ()
    half: int = FIRST_HALF
    line: int | None = None
    reference_here: bool = False
    reference_offset: int = 0

    @property
    def name(self):
        return point_name(self.i, self.j)


def plan(spec, index_1, index_2, full, start, guard_s, where):
    if RESOLUTION < 2 * INSIDE:
        raise ConstraintError(f"a {RESOLUTION}-tick resolution leaves no room for steps {INSIDE} ticks inside "
                              f"each end")
    mode = criteria.MODES[spec.mode]
    columns = 1 if spec.pulse else len(index_2)
    order = walk(len(index_1), columns)
    related_first = TIMING_TYPES[spec.timing_type] == "after"
    ramps = {}
    for i, j in order:
        related = ticks(index_1[i] * full)
        constrained = related if spec.pulse else ticks(index_2[j] * full)
        ramps[(i, j)] = (related, constrained) if related_first else (constrained, related)

    lines = {}
    for point in order:
        key = mode.reference_line(*point)
        if key is not None:
            lines.setdefault(key, []).append(point)
    offsets = {key: max(REFERENCE_FLOOR, max(math.ceil(sum(ramps[point]) / 2) + REFERENCE_GAP for point in points))
               for key, points in lines.items()}
    numbers = {key: number for number, key in enumerate(lines)}

    plans = []
    for number, (i, j) in enumerate(order):
        ramp_1, ramp_2 = ramps[(i, j)]
        here = f"{where} point {point_name(i, j)}"
        low_limit, high_limit = offset_limits(ramp_1, ramp_2, start, spec.pulse, here)
        floor = max(low_limit, PULSE_FLOOR) if spec.pulse else low_limit
        entry = PointPlan(i, j, ramp_1, ramp_2, float(f"{guard_s:.6g}"), low_limit, high_limit, floor)
        if spec.pulse:
            entry.start = (PULSE_FLOOR, FIRST_HALF)
        if number:
            entry.terms = prediction(order, number)
            entry.half = half_width(ramps, (i, j), order[number - 1], entry.terms)
        key = mode.reference_line(i, j)
        if key is not None:
            entry.line = numbers[key]
            entry.reference_here = lines[key][0] == (i, j)
            entry.reference_offset = offsets[key]
            if entry.reference_here:
                stop = probe_stop(entry.reference_offset, ramp_1, ramp_2, start, far_edge=not related_first)
                if stop * TICK_NS > STOP_LIMIT_NS:
                    raise ConstraintError(f"{here}: the reference probe needs a {stop * TICK_NS:.3f} ns transient, "
                                          f"over {STOP_LIMIT_NS:g} ns")
        plans.append(entry)
    return plans


def first_bracket(entry, values):
    """The start bracket of a point from its plan and the finished points' values (ticks)."""
    if not entry.terms:
        return max(entry.start[0], entry.floor), min(entry.start[1], entry.high_limit)
    centre = sum(coefficient * values[point_name(*point)] for coefficient, point in entry.terms)
    return start_bracket(centre, entry.half, entry.floor, entry.high_limit)


# f of a secant step: the timed delay minus this many references
PUSH_LIMIT = float(f"{1 + criteria.PUSH_OUT:.6g}")


class Search:
    """The search of one point in ticks, step for step as the deck's control script runs it.

    offset() gives the next probe and record() takes its outcome, with the timed delay in ticks
    where the mode times one and the output moved. The pass end is the larger offset."""

    def __init__(self, low, high, low_limit, high_limit, pulse=False, secant=False, reference=None):
        if not low < high:
            raise ConstraintError(f"bracket [{low}, {high}] is empty")
        if secant and reference is None:
            raise ConstraintError("a secant search needs a reference delay")
        self.low, self.high = low, high
        self.start = (low, high)
        self.low_limit, self.high_limit = low_limit, high_limit
        self.pulse, self.secant, self.reference = pulse, secant, reference
        self.low_passed = self.high_passed = None
        self.low_weight = self.high_weight = None
        self.last = None
        self.widened = 0
        self.steps = 0
        self.probes = 0
        self.failure = None
        self.done = False
        self.phase = "low"
        self.next = low

    def offset(self):
        if self.done:
            raise ConstraintError("the search has ended")
        return self.next

    @property
    def result(self):
        if not self.done or self.failure:
            raise ConstraintError("the search has no result")
        return self.high

    def _fail(self, reason):
        self.failure = reason
        self.done = True

    def record(self, passed, delay=None):
        if self.done:
            raise ConstraintError("probe recorded after the search ended")
        passed = bool(passed)
        self.probes += 1
        weight = delay - PUSH_LIMIT * self.reference if self.secant and delay is not None else None
        if self.phase == "low":
            self.low_passed, self.low_weight = passed, weight
            self.phase, self.next = "high", self.high
            return
        if self.phase in ("high", "widen-high"):
            self.high_passed, self.high_weight = passed, weight
            self._bracket()
            return
        if self.phase == "widen-low":
            self.low_passed, self.low_weight = passed, weight
            self._bracket()
            return

        # steps
        self.steps += 1
        if passed:
            self.high, self.high_passed, self.high_weight = self.next, True, weight
            if self.last == "high" and self.low_weight is not None:
                self.low_weight /= 2
            self.last = "high"
        else:
            self.low, self.low_passed, self.low_weight = self.next, False, weight
            if self.last == "low" and self.high_weight is not None:
                self.high_weight /= 2
            self.last = "low"
        self._advance()

    def _bracket(self):
        """After both ends are known: widen, refuse a reversed bracket, or start the steps."""
        if self.low_passed == self.high_passed:
            if self.widened == WIDENINGS:
                self._fail("nobracket")
                return
            width = self.high - self.low
            if self.low_passed:
                self.high, self.high_passed, self.high_weight = self.low, True, self.low_weight
                low = self.low - WIDEN * width
                if self.pulse:
                    low = max(low, math.ceil(self.high / 4))
                low = max(low, self.low_limit)
                if low >= self.high:
                    self._fail("limit")
                    return
                self.low, self.next = low, low
                self.phase = "widen-low"
            else:
                self.low, self.low_passed, self.low_weight = self.high, False, self.high_weight
                high = min(self.high + WIDEN * width, self.high_limit)
                if high <= self.low:
                    self._fail("limit")
                    return
                self.high, self.next = high, high
                self.phase = "widen-high"
            self.widened += 1
            return
        if self.low_passed:
            self._fail("reversed")
            return
        self.phase = "step"
        self._advance()

    def _advance(self):
        low, high = self.low, self.high
        if high - low <= RESOLUTION:
            self.done = True
            return
        if self.steps == MAX_STEPS:
            self._fail("nosteps")
            return
        if self.secant and self.low_weight is not None and self.high_weight is not None:
            numerator = self.high_weight * (high - low)
            denominator = self.high_weight - self.low_weight
            offset = high - numerator / denominator
            offset = math.floor(offset + 0.5)
            if offset < low + INSIDE:
                offset = low + INSIDE
            if offset > high - INSIDE:
                offset = high - INSIDE
        else:
            offset = (low + high) // 2
        self.next = offset


@dataclass
class Bench:
    deck: Deck
    spec: Spec
    table: str
    index_1: list
    index_2: list
    load_pf: float
    start: int
    state: int = 0
    plans: list = field(default_factory=list)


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


@dataclass(frozen=True)
class Lines:
    """What a mode's measure statements need of one probe."""
    output: str
    rising: bool
    vdd: float
    start_s: float
    timed: str | None
    reference: bool


class Script:
    """The control lines of one deck: every point's search, as Search runs it in Python."""

    def __init__(self, spec, table_spec, vdd, start):
        self.spec = spec
        self.mode = criteria.MODES[spec.mode]
        self.table = table_spec
        self.vdd = vdd
        self.start = start
        self.lines = []
        self.output = table_spec.output.lower()
        self.rising = table_spec.rising
        self.related_first = TIMING_TYPES[spec.timing_type] == "after"
        self.timed = None
        if self.mode.timed_from is not None:
            self.timed = "t1s" if (self.mode.timed_from == "related") == self.related_first else "t1s + xs"
        self.secant = self.mode.secant

    def add(self, *lines):
        self.lines.extend(lines)

    def _keep_larger(self, name, expression):
        self.add(f"let tedge = {expression}", f"if tedge > {name}", f"  let {name} = tedge", "end")

    def probe(self, point, name, reference=False):
        """One transient at offset x (ticks); sets ok, and f for a secant step."""
        self.add("let t1t = r1t",
                 "let t2t = r2t - 2*x",
                 "if t2t > t1t",
                 "  let t1t = t2t",
                 "end",
                 f"let t1t = ceil(t1t/2) + {self.start}",
                 "let t1s = t1t*1e-13",
                 "let xs = x*1e-13",
                 "alterparam x = $&xs",
                 "alterparam t1 = $&t1s",
                 "reset",
                 "let tstop = 0")
        edges = [("t1t", "r1t")]
        # a far constrained edge after the related one cannot move the reference
        if not (reference and self.related_first):
            edges.append(("t1t + x", "r2t"))
        for middle, ramp in edges:
            self._keep_larger("tstop", f"{middle} + {ramp}/2 + {EDGE_SETTLE}")
            self._keep_larger("tstop", f"{middle} + {OUTPUT_WINDOW}")
        self.add("let stops = tstop*1e-13",
                 "tran 1p $&stops 0 $&hmax",
                 "let tend = stops - 1e-12")
        self.add(*self.mode.measures(Lines(self.output, self.rising, self.vdd, self.start * TICK_NS * 1e-9,
                                           self.timed, reference)))
        self.add("let xp = x/10",
                 f'echo "nw {point} x{name} = $&xp"',
                 f'echo "nw {point} l{name} = $&lev"',
                 f'echo "nw {point} p{name} = $&pre"',
                 f'echo "nw {point} e{name} = $&stops"')
        if self.timed is not None:
            self.add("if hasd > 0.5", "  let dp = dqt/10", f'  echo "nw {point} d{name} = $&dp"', "end")
        if "high_v" in self.mode.probe:
            self.add(f'echo "nw {point} h{name} = $&top"')
        if not reference:
            self.add(f'echo "nw {point} v{name} = $&ok"')
            if self.secant:
                self.add("let f = 0", "if hasd > 0.5", f"  let f = dqt - {PUSH_LIMIT!r}*ref", "end")
        self.add("destroy all")

    def counted_probe(self, point):
        self.add("let k = k + 1")
        self.probe(point, "$&k")

    def _take(self, end):
        """Keep the last probe's outcome as the low or high end."""
        self.add(f"let ok{end} = ok")
        if self.secant:
            self.add(f"let d{end} = hasd", f"let w{end} = f")

    def _move(self, target, source):
        self.add(f"let ok{target} = ok{source}")
        if self.secant:
            self.add(f"let d{target} = d{source}", f"let w{target} = w{source}")

    def point(self, entry):
        point = entry.name
        self.add(f"* point {point}", "if dead < 0.5",
                 f"alterparam r1 = {entry.ramp_1 * 1e-13:.6g}", f"alterparam r2 = {entry.ramp_2 * 1e-13:.6g}",
                 f"let r1t = {entry.ramp_1}", f"let r2t = {entry.ramp_2}",
                 f"let hmax = {entry.step_s:.6g}",
                 "let k = -1")
        if entry.reference_here:
            self.add(f"let x = {entry.reference_offset}")
            self.probe(point, "r", reference=True)
            self.add("if moved < 0.5", f'  echo "nw {point} unmoved = 1"', "  let dead = 1", "end",
                     f"let ref{entry.line} = dqt")
        self.add("end", "if dead < 0.5")
        if entry.line is not None:
            self.add(f"let ref = ref{entry.line}")

        # start bracket
        if not entry.terms:
            low, high = first_bracket(entry, {})
            self.add(f"let lo = {low}", f"let hi = {high}")
        else:
            centre = " + ".join(f"{coefficient}*v{i}_{j}" for coefficient, (i, j) in entry.terms)
            self.add(f"let c = {centre}",
                     f"let lo = c - {entry.half}",
                     f"let hi = c + {entry.half}",
                     f"if hi > {entry.high_limit}",
                     f"  let lo = lo - (hi - {entry.high_limit})",
                     f"  let hi = {entry.high_limit}",
                     "end",
                     f"if lo < {entry.floor}",
                     f"  let hi = hi + ({entry.floor} - lo)",
                     f"  let lo = {entry.floor}",
                     "end",
                     f"if hi > {entry.high_limit}",
                     f"  let hi = {entry.high_limit}",
                     "end")
        self.add("let x = lo")
        self.counted_probe(point)
        self._take("lo")
        self.add("let x = hi")
        self.counted_probe(point)
        self._take("hi")

        # widenings
        self.add("let nwid = 0",
                 "let stuck = 0",
                 "let agree = 0",
                 "if oklo eq okhi",
                 "  let agree = 1",
                 "end",
                 f"while agree > 0.5 and nwid < {WIDENINGS} and stuck < 0.5",
                 "  let w = hi - lo",
                 "  if oklo > 0.5")
        self._move("hi", "lo")
        self.add("    let hi = lo",
                 f"    let lo = lo - {WIDEN}*w")
        if self.spec.pulse:
            self.add("    let c = ceil(hi/4)", "    if lo < c", "      let lo = c", "    end")
        self.add(f"    if lo < {entry.low_limit}",
                 f"      let lo = {entry.low_limit}",
                 "    end",
                 "    if lo >= hi",
                 "      let stuck = 1",
                 "    else",
                 "      let x = lo")
        self.counted_probe(point)
        self._take("lo")
        self.add("      let nwid = nwid + 1",
                 "    end",
                 "  else")
        self._move("lo", "hi")
        self.add("    let lo = hi",
                 f"    let hi = hi + {WIDEN}*w",
                 f"    if hi > {entry.high_limit}",
                 f"      let hi = {entry.high_limit}",
                 "    end",
                 "    if hi <= lo",
                 "      let stuck = 1",
                 "    else",
                 "      let x = hi")
        self.counted_probe(point)
        self._take("hi")
        self.add("      let nwid = nwid + 1",
                 "    end",
                 "  end",
                 "  let agree = 0",
                 "  if oklo eq okhi",
                 "    let agree = 1",
                 "  end",
                 "end",
                 "if stuck > 0.5",
                 f'  echo "nw {point} limit = $&nwid"',
                 "  let dead = 1",
                 "end",
                 "if agree > 0.5 and stuck < 0.5",
                 f'  echo "nw {point} nobracket = $&nwid"',
                 "  let dead = 1",
                 "end",
                 "if agree < 0.5 and oklo > 0.5",
                 f'  echo "nw {point} reversed = 1"',
                 "  let dead = 1",
                 "end",
                 "end")

        # steps
        self.add("if dead < 0.5",
                 "let step = 0",
                 "let last = 0",
                 f"while hi - lo > {RESOLUTION} and step < {MAX_STEPS}",
                 "  let c = floor((lo + hi)/2)")
        if self.secant:
            self.add("  if dlo > 0.5 and dhi > 0.5",
                     "    let num = whi*(hi - lo)",
                     "    let den = whi - wlo",
                     "    let c = hi - num/den",
                     "    let c = floor(c + 0.5)",
                     f"    if c < lo + {INSIDE}",
                     f"      let c = lo + {INSIDE}",
                     "    end",
                     f"    if c > hi - {INSIDE}",
                     f"      let c = hi - {INSIDE}",
                     "    end",
                     "  end")
        self.add("  let x = c")
        self.counted_probe(point)
        self.add("  if ok > 0.5",
                 "    let hi = x")
        if self.secant:
            self.add("    let dhi = hasd", "    let whi = f", "    if last > 1.5", "      let wlo = wlo/2", "    end")
        self.add("    let last = 2",
                 "  else",
                 "    let lo = x")
        if self.secant:
            self.add("    let dlo = hasd", "    let wlo = f", "    if last > 0.5 and last < 1.5",
                     "      let whi = whi/2", "    end")
        self.add("    let last = 1",
                 "  end",
                 "  let step = step + 1",
                 "end",
                 f"if hi - lo > {RESOLUTION}",
                 f'  echo "nw {point} nosteps = $&step"',
                 "  let dead = 1",
                 "else",
                 "  let resp = hi/10",
                 "  let lowp = lo/10",
                 f'  echo "nw {point} res = $&resp"',
                 f'  echo "nw {point} low = $&lowp"',
                 f'  echo "nw {point} widened = $&nwid"',
                 f"  let v{entry.i}_{entry.j} = hi",
                 "end",
                 "end")


def constraint_bench(cell, spec, table, corner, header, netlists, index_1, index_2, load_pf, name, state=0,
                     control=None):
    """One deck that searches every point of one constraint table in one data state."""
    control = (control or benches.error_control("constraint")).check(load_pf, corner.vdd, name)
    table_spec = spec.tables[table][state]
    thresholds = benches.Thresholds.from_header(header)
    if (thresholds.input_rise, thresholds.input_fall) != (0.5, 0.5) or \
            (thresholds.output_rise, thresholds.output_fall) != (0.5, 0.5):
        raise ConstraintError(f"{header.path}: the constraint bench times edges at 50 %")
    full = 1.0 / (thresholds.upper_rise - thresholds.lower_rise)
    inputs = benches.inputs_of(cell)
    text_sources, start_ns = sources(spec, table_spec, inputs)
    start = ticks(start_ns)
    plans = plan(spec, index_1, index_2, full, start, control.guard, name)
    script = Script(spec, table_spec, corner.vdd, start)
    # vectors made after the first transient would go with its plot at each destroy
    kept = list(KEPT) + (["top"] if "high_v" in script.mode.probe else []) + \
        [f"v{entry.i}_{entry.j}" for entry in plans] + \
        [f"ref{line}" for line in sorted({entry.line for entry in plans if entry.line is not None})]
    script.add(*(f"let {vector} = 0" for vector in kept))
    for entry in plans:
        script.point(entry)
    values = {**benches._header_values(corner, netlists, [cell["cell"]], name, control),
              "sources": text_sources, "instance": benches._instance(cell), "output": table_spec.output.lower(),
              "cload": f"{load_pf * 1e-12:.6g}", "control": "\n".join(script.lines)}
    text = benches.render("constraint.sp", values)
    deck = Deck(name, text, corner.name, [entry.name for entry in plans])
    return Bench(deck, spec, table, list(index_1), [] if spec.pulse else list(index_2), load_pf, start, state,
                 plans)


def _number(values, key, where):
    if key not in values:
        raise ConstraintError(f"{where}: no {key}")
    value = values[key]
    if not isinstance(value, float) or not math.isfinite(value):
        raise ConstraintError(f"{where}: {key} is not a number")
    return value


def _ticks(values, key, where):
    """A printed time in ps as whole ticks; anything else is garbled."""
    value = _number(values, key, where) * 10
    whole = round(value)
    if abs(value - whole) > 1e-6:
        raise ConstraintError(f"{where}: {key} = {value / 10:g} ps is not a whole tick of 0.1 ps")
    return int(whole)


FAILURES = ("nobracket", "limit", "reversed", "nosteps")


def failure_text(name):
    return {"nobracket": f"the bracket held no change of outcome after {WIDENINGS} widenings",
            "limit": f"the bracket cannot widen further without a probe over {STOP_LIMIT_NS:g} ns",
            "reversed": "the smaller offset passes and the larger fails",
            "nosteps": f"the bracket did not narrow to {RESOLUTION * TICK_NS * 1e3:g} ps in {MAX_STEPS} steps"}[name]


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
    mode = criteria.MODES[spec.mode]
    table_spec = spec.tables[bench.table][bench.state]
    deck = bench.deck.name
    new_rail = vdd if table_spec.rising else 0.0
    old_rail = new_rail if mode.keeps else vdd - new_rail
    done = {}
    references = {}
    values = {}
    facts = {}
    for entry in bench.plans:
        point = entry.name
        where = f"{deck}: point {point}"
        found = results.get(point, {})
        probes = 0

        # reference
        reference = criteria.Reference()
        served = None
        if entry.line is not None:
            if entry.reference_here:
                if "unmoved" in found:
                    raise ConstraintError(f"{where}: {table_spec.output} did not move at the large reference "
                                          f"offset")
                if _ticks(found, "xr", where) != entry.reference_offset:
                    raise ConstraintError(f"{where}: the reference ran at {found['xr']:g} ps, the plan gives "
                                          f"{entry.reference_offset / 10:g} ps")
                _probe_checks(found, "r", where, old_rail, vdd)
                references[entry.line] = (_ticks(found, "dr", where), point)
                probes += 1
            if entry.line not in references:
                raise ConstraintError(f"{where}: no reference probe ran before this point")
            delay, served = references[entry.line]
            reference = criteria.Reference(delay_ns=delay * TICK_NS)

        # search
        low, high = first_bracket(entry, done)
        search = Search(low, high, entry.low_limit, entry.high_limit, spec.pulse, mode.secant,
                        references[entry.line][0] if mode.secant else None)
        k = 0
        while not search.done:
            offset = _ticks(found, f"x{k}", where)
            if offset != search.offset():
                raise ConstraintError(f"{where}: probe {k} ran at {offset / 10:g} ps, the search gives "
                                      f"{search.offset() / 10:g} ps")
            _probe_checks(found, str(k), where, old_rail, vdd)
            delay = _ticks(found, f"d{k}", where) if f"d{k}" in found else None
            high = _number(found, f"h{k}", where) if "high_v" in mode.probe else None
            probe = criteria.Probe(offset_ns=offset * TICK_NS, level_v=_number(found, f"l{k}", where),
                                   delay_ns=None if delay is None else delay * TICK_NS, high_v=high)
            verdict = mode(probe, reference, vdd, table_spec.rising)
            ran = _number(found, f"v{k}", where)
            if ran not in (0.0, 1.0):
                raise ConstraintError(f"{where}: probe {k} verdict {ran} is neither 0 nor 1")
            if bool(ran) != verdict.passed and not _borderline(probe, mode, vdd):
                raise ConstraintError(f"{where}: probe {k} at {offset / 10:g} ps: the deck says "
                                      f"{'pass' if ran else 'fail'}, the criterion says {verdict.reason}")
            search.record(bool(ran), delay)
            k += 1
        if f"x{k}" in found:
            raise ConstraintError(f"{where}: probe {k} runs past the end of the search")
        stopped = [name for name in FAILURES if name in found]
        if search.failure:
            if search.failure not in stopped:
                raise ConstraintError(f"{where}: the search stops ({failure_text(search.failure)}), the deck "
                                      f"does not")
            raise ConstraintError(f"{where}: {failure_text(search.failure)}")
        if stopped:
            raise ConstraintError(f"{where}: the deck stops ({failure_text(stopped[0])}), the search does not")
        if _ticks(found, "res", where) != search.result or _ticks(found, "low", where) != search.low:
            raise ConstraintError(f"{where}: the deck ends on [{found.get('low')}, {found.get('res')}] ps, the "
                                  f"search on [{search.low / 10:g}, {search.high / 10:g}] ps")
        if _number(found, "widened", where) != search.widened:
            raise ConstraintError(f"{where}: the deck widened {found['widened']:g} times, the search "
                                  f"{search.widened}")
        done[point] = search.result
        values[(entry.i, entry.j)] = search.result / 1e4
        facts[(entry.i, entry.j)] = {
            "probes": k + probes, "widened": search.widened,
            "start_ns": [search.start[0] / 1e4, search.start[1] / 1e4],
            "bracket_ns": [search.low / 1e4, search.high / 1e4],
            "reference_ns": reference.delay_ns, "reference_point": served}
    return values, facts


def _probe_checks(found, name, where, old_rail, vdd):
    before = _number(found, f"p{name}", where)
    if abs(before - old_rail) > criteria.LOW * vdd:
        raise ConstraintError(f"{where}: probe {name}: the prefix left the output at {before:.3f} V, not at "
                              f"{old_rail:g} V")
    stop = _number(found, f"e{name}", where) * 1e9
    if stop > STOP_LIMIT_NS:
        raise ConstraintError(f"{where}: probe {name} needs a {stop:.3f} ns transient, over {STOP_LIMIT_NS:g} ns")


def _borderline(probe, mode, vdd):
    """A level that the mode reads, within print precision of its bound, may be judged either way; delays are
    exact ticks."""
    levels = [getattr(probe, name) for name in ("level_v", "high_v") if name in mode.probe]
    return any(abs(level - share * vdd) <= PRINTED * vdd for level in levels for share in (criteria.HIGH, criteria.LOW))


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
