import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, criteria, effort, liberty, names, tables
from .spice import Deck

# whether the constrained edge comes before the related one
TIMING_TYPES = {name: "before" if name.startswith(("setup", "recovery")) else "after"
                for name in liberty.CONSTRAINT_TYPES}

# Offsets, ramps, delays and brackets are whole ticks of 0.1 ps, in the deck and in replay alike.
# Six printed digits then carry every value exactly, so replay repeats each step to the last bit.
TICK_NS = 1e-4

# A point's first probe is at its predicted value. The search then steps outward, by FIRST_STEP after a
# prediction from a parallel pair of finished points and by ROUGH_STEP after any other, doubling the step
# after each probe with the same outcome, for at most OUTWARD steps.
FIRST_STEP = 50
ROUGH_STEP = 400
OUTWARD = 12
PULSE_FLOOR = 200
RESOLUTION = 10
# inside the bracket a model step aims this far past the predicted root, on the passing side, and POOR model
# steps in a row that do not halve the bracket are followed by one bisection
AIM = 5
POOR = 2
# the push-out fit solves for 1/s by FIT_ITERATIONS bisections of its logarithm, between FIT_REACH over the
# nearer spacing of the three probes and FIT_SPAN times less
FIT_ITERATIONS = 48
FIT_REACH = 40
FIT_SPAN = 2 ** 20
# a prediction's weights are whole multiples of 1/WEIGHT, so the deck sums them exactly
WEIGHT = 65536
MAX_STEPS = 40
STOP_LIMIT_NS = 20.0
# A reference probe is not searched: its ramps, which must not touch, and the prefix fix its length. Both
# pins at the kit's greatest slew, 5 ns, after the 3.5 ns prefix of a recovery table take 20.567 ns.
REFERENCE_STOP_LIMIT_NS = 25.0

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
        "c", "hlo", "hhi", "nl", "nh", "lx1", "lx2", "lx3", "ld1", "ld2", "ld3", "hx1", "hx2", "hx3", "hd1", "hd2",
        "hd3", "sz", "nout", "stuck", "step", "poor", "nmod", "mk", "wid", "ia", "ib", "np", "dl", "dh", "fx1",
        "fx2", "fx3", "fd1", "fd2", "fd3", "solv", "flim", "fa", "fb", "fr", "th", "tl", "gl", "gh", "it", "tm",
        "gm", "ft", "famp", "fflo", "root", "f1", "f2", "t1t", "t2t", "t1s", "tstop", "stops", "tedge", "tend",
        "r1t", "r2t", "hmax", "resp", "lowp")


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
        for table in names.CONSTRAINT_TABLES:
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


def related_first(spec):
    return TIMING_TYPES[spec.timing_type] == "after"


def reference_line(spec, i, j):
    """The key of the reference probe that serves point (i, j) of a table of `spec`, or None."""
    return criteria.MODES[spec.mode].reference_line(i, j, related_first(spec))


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


START_FILE = Path(__file__).resolve().parent.parent / "decks" / "constraint_start.toml"


@dataclass(frozen=True)
class StartClass:
    """The fitted start of one kind of table: a plane in the related and constrained ramps (ns) and the share
    of a line's last slope that its next step repeats."""
    plane: tuple
    curvature: float


def load_start(path=START_FILE):
    """The start classes of decks/constraint_start.toml, keyed by (timing_type, pin, table)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConstraintError(f"{path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConstraintError(f"{path}: {error}") from None
    classes = {}
    for number, entry in enumerate(data.get("class", [])):
        where = f"{path} class {number}"
        try:
            key = (entry["timing_type"], entry["pin"], entry["table"])
            plane = tuple(float(value) for value in entry["plane"])
            curvature = float(entry["curvature"])
        except (KeyError, TypeError, ValueError):
            raise ConstraintError(f"{where}: needs timing_type, pin, table, a plane of three numbers and a "
                                  f"curvature") from None
        if len(plane) != 3 or not all(math.isfinite(value) for value in plane + (curvature,)):
            raise ConstraintError(f"{where}: needs a plane of three finite numbers and a finite curvature")
        if key in classes:
            raise ConstraintError(f"{where}: {' '.join(key)} is given twice")
        classes[key] = StartClass(plane, curvature)
    if not classes:
        raise ConstraintError(f"{path}: no class")
    return classes


@dataclass(frozen=True)
class Prediction:
    """A point's predicted value, (constant + sum of weight * finished value) / WEIGHT in ticks, and the
    first outward step that goes with how it was made."""
    kind: str
    terms: tuple
    constant: int
    step: int


def predict(order, number, ramps, start=None, pulse=False):
    """The prediction of point `number` of the walk.

    ramps maps each point to its (related, constrained) full ramps in ns; start is the table's StartClass,
    or None where no recorded table of its kind was fitted. A step repeated from a parallel pair of
    finished points (a pair) needs no class. Otherwise, with a class, the first point lies on the class's
    plane, a point with a finished point behind the previous one on its line repeats the share `curvature`
    of the line's last slope (a line), and any other adds the plane's slope along its step to the previous
    value (an axis). Without a class the first point starts at 0 (a pulse width at 1.01 ns), a line
    repeats its last step whole and an axis point starts at the previous value."""
    point = order[number]
    if number == 0:
        if start is None:
            centre = (PULSE_FLOOR + 20000) // 2 if pulse else 0
            return Prediction("first", (), centre * WEIGHT, ROUGH_STEP)
        a, related, constrained = start.plane
        # a pulse width has one ramp, which the plane's first slope carries
        value = a + related * ramps[point][0]
        if not pulse:
            value += constrained * ramps[point][1]
        return Prediction("first", (), round(value / TICK_NS * WEIGHT), ROUGH_STEP)
    previous = order[number - 1]
    done = set(order[:number])
    step = (point[0] - previous[0], point[1] - previous[1])
    axis = 0 if step[0] else 1
    across = [(0, 1), (0, -1)] if step[0] else [(1, 0), (-1, 0)]
    for shift in across:
        beside = (point[0] - shift[0], point[1] - shift[1])
        behind = (previous[0] - shift[0], previous[1] - shift[1])
        if beside in done and behind in done:
            return Prediction("pair", ((WEIGHT, previous), (WEIGHT, beside), (-WEIGHT, behind)), 0, FIRST_STEP)
    behind = (previous[0] - step[0], previous[1] - step[1])
    if behind in done:
        if start is None:
            return Prediction("line", ((2 * WEIGHT, previous), (-WEIGHT, behind)), 0, ROUGH_STEP)
        share = start.curvature * (ramps[point][axis] - ramps[previous][axis]) / \
            (ramps[previous][axis] - ramps[behind][axis])
        weight = round(share * WEIGHT)
        return Prediction("line", ((WEIGHT + weight, previous), (-weight, behind)), 0, ROUGH_STEP)
    if start is None:
        return Prediction("axis", ((WEIGHT, previous),), 0, ROUGH_STEP)
    slope = start.plane[1 + axis] if not pulse else start.plane[1]
    change = slope * (ramps[point][axis] - ramps[previous][axis])
    return Prediction("axis", ((WEIGHT, previous),), round(change / TICK_NS * WEIGHT), ROUGH_STEP)


def predicted(prediction, values):
    """The predicted offset (ticks) from the finished points' values, rounded as the deck rounds it."""
    total = prediction.constant + sum(weight * values[point_name(*point)] for weight, point in prediction.terms)
    return math.floor(total / WEIGHT + 0.5)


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
    prediction: Prediction = None
    line: int | None = None
    reference_here: bool = False
    reference_offset: int = 0
    # a held-out point's bound as the least and greatest offset inside it (bound_edges)
    edges: tuple | None = None

    @property
    def name(self):
        return point_name(self.i, self.j)


def start_key(spec, table):
    return spec.timing_type, spec.pin, table


def plan(spec, index_1, index_2, full, start, guard_s, where, table=None, classes=None, points=None, known=None,
         edges=None):
    """The plan of every point that a deck searches.

    With no `points` the deck searches the whole grid in the walk, each point predicted from the finished ones.
    Otherwise `points` are (i, j, Prediction) in search order, each predicted from the tables of other decks,
    and `known` holds the reference delay (ticks) of every line already measured in another deck, by line key.
    `edges` gives the bound edges (bound_edges) of the held-out points among them, by (i, j)."""
    if RESOLUTION < 2:
        raise ConstraintError(f"a {RESOLUTION}-tick resolution leaves no room for a step inside the bracket")
    columns = 1 if spec.pulse else len(index_2)
    if points is None:
        order = walk(len(index_1), columns)
        given = None
    else:
        order = [(i, j) for i, j, _ in points]
        given = {(i, j): prediction for i, j, prediction in points}
        if len(given) != len(order) or not all(0 <= i < len(index_1) and 0 <= j < columns for i, j in order):
            raise ConstraintError(f"{where}: the points to search are not distinct points of the table")
    known = known or {}
    edges = edges or {}
    if any(point not in given for point in edges) if given is not None else edges:
        raise ConstraintError(f"{where}: bound edges are given for a point that the deck does not search")
    first = related_first(spec)
    ramps = {}
    slews = {}
    for i, j in order:
        related = ticks(index_1[i] * full)
        constrained = related if spec.pulse else ticks(index_2[j] * full)
        ramps[(i, j)] = (related, constrained) if first else (constrained, related)
        slews[(i, j)] = (index_1[i] * full, index_1[i] * full if spec.pulse else index_2[j] * full)
    start_class = None
    if classes is not None and table is not None:
        start_class = classes.get(start_key(spec, table))

    lines = {}
    for point in order:
        key = reference_line(spec, *point)
        if key is not None:
            lines.setdefault(key, []).append(point)
    if any(key not in lines for key in known):
        raise ConstraintError(f"{where}: a known reference serves no point of the deck")
    offsets = {key: max(REFERENCE_FLOOR, max(math.ceil(sum(ramps[point]) / 2) + REFERENCE_GAP for point in line))
               for key, line in lines.items() if key not in known}
    numbers = {key: number for number, key in enumerate(lines)}

    plans = []
    for number, (i, j) in enumerate(order):
        ramp_1, ramp_2 = ramps[(i, j)]
        here = f"{where} point {point_name(i, j)}"
        low_limit, high_limit = offset_limits(ramp_1, ramp_2, start, spec.pulse, here)
        floor = max(low_limit, PULSE_FLOOR) if spec.pulse else low_limit
        prediction = predict(order, number, slews, start_class, spec.pulse) if given is None else given[(i, j)]
        entry = PointPlan(i, j, ramp_1, ramp_2, float(f"{guard_s:.6g}"), low_limit, high_limit, floor, prediction)
        if (i, j) in edges:
            below, top = edges[(i, j)]
            if not below < top:
                raise ConstraintError(f"{here}: bound edges {below} and {top} are not in order")
            entry.edges = (below, top)
        key = reference_line(spec, i, j)
        if key is not None:
            entry.line = numbers[key]
            entry.reference_here = key not in known and lines[key][0] == (i, j)
            entry.reference_offset = offsets.get(key, 0)
            if entry.reference_here:
                stop = probe_stop(entry.reference_offset, ramp_1, ramp_2, start, far_edge=not first)
                if stop * TICK_NS > REFERENCE_STOP_LIMIT_NS:
                    raise ConstraintError(f"{here}: the reference probe needs a {stop * TICK_NS:.3f} ns transient, "
                                          f"over {REFERENCE_STOP_LIMIT_NS:g} ns")
        plans.append(entry)
    return plans


def first_start(entry, values):
    """The first probe and the first outward step of a point (ticks), from its plan and the finished values."""
    return predicted(entry.prediction, values), entry.prediction.step


def push_limit(reference):
    """The greatest passing delay, 1.1 times the reference (ticks), as the deck computes it."""
    return 11 * reference / 10


def _g(t, a, b):
    """(exp(a t) - 1) / (1 - exp(-b t)), which rises from a / b as t grows from 0."""
    return (math.exp(a * t) - 1) / (1 - math.exp(-b * t))


def exponential_root(probes, limit):
    """The offset where d = d0 + exp(q - x / s) through three (offset, delay) probes reaches `limit`, or None.

    The probes are in offset order. The fit needs delays falling and bending up (a convex curve); 1/s is
    found by bisecting its logarithm, every operation in the order the deck takes it."""
    (x1, d1), (x2, d2), (x3, d3) = probes
    if not (d1 > d2 and d2 > d3):
        return None
    a = x2 - x1
    b = x3 - x2
    r = (d1 - d2) / (d2 - d3)
    high = FIT_REACH / a
    low = high / FIT_SPAN
    if not (_g(low, a, b) < r and r < _g(high, a, b)):
        return None
    for _ in range(FIT_ITERATIONS):
        middle = math.sqrt(low * high)
        if _g(middle, a, b) < r:
            low = middle
        else:
            high = middle
    t = math.sqrt(low * high)
    amplitude = (d1 - d3) / (math.exp(a * t) - math.exp(-b * t))
    floor = d2 - amplitude
    if not limit > floor:
        return None
    return x2 - math.log((limit - floor) / amplitude) / t


def secant_root(probes, limit):
    """The offset where the line through two (offset, delay) probes reaches `limit`, or None."""
    (x1, d1), (x2, d2) = probes
    f1 = d1 - limit
    f2 = d2 - limit
    if f2 == f1:
        return None
    return x2 - f2 * (x2 - x1) / (f2 - f1)


def nearest(probes, low, high, count=3):
    """The `count` probes nearest the bracket [low, high], in offset order; a tie goes to the passing side.

    probes are (offset, delay) pairs, each at or below low or at or above high."""
    def distance(probe):
        x = probe[0]
        return (low - x, 1) if x <= low else (x - high, 0)
    return sorted(sorted(probes, key=distance)[:count])


class Search:
    """The search of one point in ticks, step for step as the deck's control script runs it.

    offset() gives the next probe and record() takes its outcome, with the timed delay in ticks where the
    mode times one and the output moved. The first probe is at `centre`; the search steps outward from it
    by `step`, doubling, until one probe passes and one fails, held between `floor` and `high_limit`.
    A `model` search then steps on the timed delay against `reference`; the others bisect. The pass end is
    the larger offset. A held-out point's search has its bound's `edges` (bound_edges): where its last
    bracket holds one of them inside, one more probe there decides on which side of the bound the point
    lies."""

    def __init__(self, centre, step, floor, high_limit, model=False, reference=None, edges=None):
        if not floor < high_limit:
            raise ConstraintError(f"offset limits [{floor}, {high_limit}] are empty")
        if step < 1:
            raise ConstraintError(f"an outward step of {step} ticks is not a step")
        if model and reference is None:
            raise ConstraintError("a model search needs a reference delay")
        self.floor, self.high_limit = floor, high_limit
        self.model, self.reference = model, reference
        if edges is not None and not edges[0] < edges[1]:
            raise ConstraintError(f"bound edges {edges} are not in order")
        self.edges = edges
        self.edge_probe = None
        self.limit = push_limit(reference) if model else None
        self.centre = min(max(centre, floor), high_limit)
        self.step = step
        self.next = self.centre
        self.low = self.high = None
        self.timed = []
        self.outward = 0
        self.steps = 0
        self.model_steps = 0
        self.poor = 0
        self.probes = 0
        self.failure = None
        self.done = False
        self.phase = "outward"
        self._pending = None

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
        x = self.next
        self.probes += 1
        if passed:
            self.high = x
        else:
            self.low = x
        if self.model and delay is not None:
            self.timed.append((x, delay))
        if self.phase == "edge":
            self.done = True
            return
        if self.phase == "outward":
            if self.low is None or self.high is None:
                self._outward(x, passed)
                return
            self.phase = "steps"
        else:
            self.steps += 1
            width, took_model = self._pending
            if took_model:
                self.poor = self.poor + 1 if 2 * (self.high - self.low) > width else 0
        self._advance(delay)

    def _outward(self, x, passed):
        if self.outward == OUTWARD:
            self._fail("nobracket")
            return
        target = x - self.step if passed else x + self.step
        target = min(max(target, self.floor), self.high_limit)
        if target == x:
            self._fail("limit")
            return
        self.step *= 2
        self.outward += 1
        self.next = target

    def _advance(self, delay):
        low, high = self.low, self.high
        if high - low <= RESOLUTION:
            inside = [edge for edge in self.edges or () if low < edge < high]
            if inside:
                self.phase = "edge"
                self.edge_probe = self.next = inside[0]
            else:
                self.done = True
            return
        if self.steps == MAX_STEPS:
            self._fail("nosteps")
            return
        offset = (low + high) // 2
        took_model = False
        if self.model and delay is not None and self.poor < POOR and high - low >= 2 * RESOLUTION:
            root = self._root()
            # a root further outside the bracket than its width is not believed
            if root is not None and (root < low - (high - low) or root > high + (high - low)):
                root = None
            if root is not None:
                aim = root + AIM
                if aim < low + RESOLUTION:
                    aim = low + RESOLUTION
                if aim > high - RESOLUTION:
                    aim = high - RESOLUTION
                offset = math.floor(aim + 0.5)
                took_model = True
                self.model_steps += 1
        if self.poor >= POOR:
            self.poor = 0
        self._pending = (high - low, took_model)
        self.next = offset

    def _root(self):
        """The model's root: the push-out fit through the three timed probes nearest the bracket, else the
        secant through the nearest timed probe on each side, else through the two nearest on one side."""
        picked = nearest(self.timed, self.low, self.high)
        if len(picked) == 3:
            root = exponential_root(picked, self.limit)
            if root is not None:
                return root
        if len(picked) < 2:
            return None
        below = sorted((probe for probe in self.timed if probe[0] <= self.low), reverse=True)
        above = sorted(probe for probe in self.timed if probe[0] >= self.high)
        if below and above:
            pair = [below[0], above[0]]
        elif below:
            pair = [below[1], below[0]]
        else:
            pair = [above[0], above[1]]
        return secant_root(pair, self.limit)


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
    # reference (ticks, the point that measured it) of each line measured in another deck, by line number
    known: dict = field(default_factory=dict)
    partial: bool = False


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
        self.related_first = related_first(spec)
        self.timed = None
        if self.mode.timed_from is not None:
            self.timed = "t1s" if (self.mode.timed_from == "related") == self.related_first else "t1s + xs"
        self.stepped = self.mode.stepped

    def add(self, *lines):
        self.lines.extend(lines)

    def _keep_larger(self, name, expression):
        self.add(f"let tedge = {expression}", f"if tedge > {name}", f"  let {name} = tedge", "end")

    def probe(self, point, name, reference=False):
        """One transient at offset x (ticks); sets ok, and dqt with hasd where the mode times a delay."""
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
        self.add("destroy all")

    def counted_probe(self, point):
        """A probe of the search; moves the bracket end its outcome names and keeps a timed probe."""
        self.add("let k = k + 1")
        self.probe(point, "$&k")
        self.add("if ok > 0.5", "  let hi = x", "  let hhi = 1", "else", "  let lo = x", "  let hlo = 1", "end")
        if self.stepped:
            self.add("if hasd > 0.5", "  if ok > 0.5")
            self._push("h")
            self.add("  else")
            self._push("l")
            self.add("  end", "end")

    def _push(self, side):
        """The newest timed probe on one side of the bracket is the nearest; three are kept a side."""
        self.add(f"    let {side}x3 = {side}x2", f"    let {side}d3 = {side}d2",
                 f"    let {side}x2 = {side}x1", f"    let {side}d2 = {side}d1",
                 f"    let {side}x1 = x", f"    let {side}d1 = dqt",
                 f"    if n{side} < 2.5", f"      let n{side} = n{side} + 1", "    end")

    def _nearest(self):
        """Three timed probes nearest the bracket into fx1..fx3 and fd1..fd3 in offset order, their count in np;
        a tie goes to the passing side."""
        self.add("let ia = 0", "let ib = 0", "let np = 0")
        for _ in range(3):
            self.add("let dl = -1", "let dh = -1", "if ia < nl - 0.5")
            for index in range(3):
                self.add(f"  if ia > {index - 0.5} and ia < {index + 0.5}", f"    let dl = lo - lx{index + 1}", "  end")
            self.add("end", "if ib < nh - 0.5")
            for index in range(3):
                self.add(f"  if ib > {index - 0.5} and ib < {index + 0.5}", f"    let dh = hx{index + 1} - hi", "  end")
            self.add("end",
                     "if dh > -0.5 and (dl < -0.5 or dh <= dl)", "  let ib = ib + 1", "  let np = np + 1", "else",
                     "  if dl > -0.5", "    let ia = ia + 1", "    let np = np + 1", "  end", "end")
        for low in range(4):
            for high in range(4 - low):
                if low + high < 2:
                    continue
                order = [f"l{n}" for n in range(low, 0, -1)] + [f"h{n}" for n in range(1, high + 1)]
                self.add(f"if ia > {low - 0.5} and ia < {low + 0.5} and ib > {high - 0.5} and ib < {high + 0.5}")
                for place, name in enumerate(order, 1):
                    self.add(f"  let fx{place} = {name[0]}x{name[1]}", f"  let fd{place} = {name[0]}d{name[1]}")
                self.add("end")

    def _fit(self):
        """The model's root as Search._root finds it; sets root, and solv where it is believed."""
        g = "(exp(fa*{t}) - 1)/(1 - exp(-fb*{t}))"
        self.add("let solv = 0",
                 "let flim = 11*ref/10",
                 "if np > 2.5",
                 "  if fd1 > fd2 and fd2 > fd3",
                 "    let fa = fx2 - fx1",
                 "    let fb = fx3 - fx2",
                 "    let fr = (fd1 - fd2)/(fd2 - fd3)",
                 f"    let th = {FIT_REACH}/fa",
                 f"    let tl = th/{FIT_SPAN}",
                 f"    let gl = {g.format(t='tl')}",
                 f"    let gh = {g.format(t='th')}",
                 "    if gl < fr and fr < gh",
                 "      let it = 0",
                 f"      while it < {FIT_ITERATIONS}",
                 "        let tm = sqrt(tl*th)",
                 f"        let gm = {g.format(t='tm')}",
                 "        if gm < fr",
                 "          let tl = tm",
                 "        else",
                 "          let th = tm",
                 "        end",
                 "        let it = it + 1",
                 "      end",
                 "      let ft = sqrt(tl*th)",
                 "      let famp = (fd1 - fd3)/(exp(fa*ft) - exp(-fb*ft))",
                 "      let fflo = fd2 - famp",
                 "      if flim > fflo",
                 "        let root = fx2 - ln((flim - fflo)/famp)/ft",
                 "        let solv = 1",
                 "      end",
                 "    end",
                 "  end",
                 "end",
                 "if np > 1.5 and solv < 0.5",
                 "  if nl > 0.5 and nh > 0.5",
                 "    let fx1 = lx1", "    let fd1 = ld1", "    let fx2 = hx1", "    let fd2 = hd1",
                 "  else",
                 "    if nl > 1.5",
                 "      let fx1 = lx2", "      let fd1 = ld2", "      let fx2 = lx1", "      let fd2 = ld1",
                 "    else",
                 "      let fx1 = hx1", "      let fd1 = hd1", "      let fx2 = hx2", "      let fd2 = hd2",
                 "    end",
                 "  end",
                 "  let f1 = fd1 - flim",
                 "  let f2 = fd2 - flim",
                 "  if abs(f2 - f1) > 0",
                 "    let root = fx2 - f2*(fx2 - fx1)/(f2 - f1)",
                 "    let solv = 1",
                 "  end",
                 "end",
                 "if solv > 0.5",
                 "  if root < lo - (hi - lo) or root > hi + (hi - lo)",
                 "    let solv = 0",
                 "  end",
                 "end")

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

        # first probe at the prediction
        prediction = entry.prediction
        total = [str(prediction.constant)] + [f"{'-' if weight < 0 else '+'} {abs(weight)}*v{i}_{j}"
                                              for weight, (i, j) in prediction.terms]
        self.add(f"let c = floor(({' '.join(total)})/{WEIGHT} + 0.5)",
                 f"if c < {entry.floor}", f"  let c = {entry.floor}", "end",
                 f"if c > {entry.high_limit}", f"  let c = {entry.high_limit}", "end",
                 "let hlo = 0", "let hhi = 0", "let nl = 0", "let nh = 0",
                 "let x = c")
        self.counted_probe(point)

        # outward steps
        self.add(f"let sz = {prediction.step}",
                 "let nout = 0",
                 "let stuck = 0",
                 "while (hlo < 0.5 or hhi < 0.5) and stuck < 0.5",
                 f"  if nout > {OUTWARD - 0.5}",
                 "    let stuck = 2",
                 "  else",
                 "    if ok > 0.5",
                 "      let c = x - sz",
                 "    else",
                 "      let c = x + sz",
                 "    end",
                 f"    if c < {entry.floor}", f"      let c = {entry.floor}", "    end",
                 f"    if c > {entry.high_limit}", f"      let c = {entry.high_limit}", "    end",
                 "    if abs(c - x) < 0.5",
                 "      let stuck = 1",
                 "    else",
                 "      let x = c")
        self.counted_probe(point)
        self.add("      let sz = 2*sz",
                 "      let nout = nout + 1",
                 "    end",
                 "  end",
                 "end",
                 "if stuck > 0.5 and stuck < 1.5",
                 f'  echo "nw {point} limit = $&nout"',
                 "  let dead = 1",
                 "end",
                 "if stuck > 1.5",
                 f'  echo "nw {point} nobracket = $&nout"',
                 "  let dead = 1",
                 "end",
                 "end")

        # steps inside the bracket
        self.add("if dead < 0.5",
                 "let step = 0",
                 "let poor = 0",
                 "let nmod = 0",
                 f"while hi - lo > {RESOLUTION} and step < {MAX_STEPS}",
                 "  let c = floor((lo + hi)/2)",
                 "  let mk = 0")
        if self.stepped:
            self.add(f"  if hasd > 0.5 and poor < {POOR - 0.5} and hi - lo > {2 * RESOLUTION - 0.5}")
            self._nearest()
            self._fit()
            self.add("    if solv > 0.5",
                     f"      let c = root + {AIM}",
                     f"      if c < lo + {RESOLUTION}", f"        let c = lo + {RESOLUTION}", "      end",
                     f"      if c > hi - {RESOLUTION}", f"        let c = hi - {RESOLUTION}", "      end",
                     "      let c = floor(c + 0.5)",
                     "      let mk = 1",
                     "      let nmod = nmod + 1",
                     "    end",
                     "  end")
        self.add(f"  if poor > {POOR - 0.5}", "    let poor = 0", "  end",
                 "  let wid = hi - lo",
                 "  let x = c")
        self.counted_probe(point)
        self.add("  if mk > 0.5",
                 "    if 2*(hi - lo) > wid",
                 "      let poor = poor + 1",
                 "    else",
                 "      let poor = 0",
                 "    end",
                 "  end",
                 "  let step = step + 1",
                 "end",
                 f"if hi - lo > {RESOLUTION}",
                 f'  echo "nw {point} nosteps = $&step"',
                 "  let dead = 1",
                 "else")
        if entry.edges is not None:
            # one more probe at a bound edge inside the last bracket, the lower first
            below, top = entry.edges
            self.add(f"  if lo < {below - 0.5} and hi > {below + 0.5}", f"    let x = {below}")
            self.counted_probe(point)
            self.add("  else", f"    if lo < {top - 0.5} and hi > {top + 0.5}", f"      let x = {top}")
            self.counted_probe(point)
            self.add("    end", "  end")
        self.add("  let resp = hi/10",
                 "  let lowp = lo/10",
                 f'  echo "nw {point} res = $&resp"',
                 f'  echo "nw {point} low = $&lowp"',
                 f'  echo "nw {point} outward = $&nout"',
                 f'  echo "nw {point} model = $&nmod"',
                 f"  let v{entry.i}_{entry.j} = hi",
                 "end",
                 "end")


def constraint_bench(cell, spec, table, corner, header, netlists, index_1, index_2, load_pf, name, state=0,
                     control=None, classes=None, points=None, known=None, edges=None):
    """One deck that searches every point of one constraint table in one data state; classes are the start
    classes of decks/constraint_start.toml unless given.

    With `points` the deck searches only those points of the table (see plan), and `known` gives the reference
    of each line measured in another deck as (ticks, the point that measured it), by line key; `edges` the
    bound edges of the held-out points among them, by (i, j)."""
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
    known = known or {}
    plans = plan(spec, index_1, index_2, full, start, control.guard, name, table,
                 load_start() if classes is None else classes, points, known, edges)
    lines = {entry.line: known[reference_line(spec, entry.i, entry.j)] for entry in plans
             if entry.line is not None and reference_line(spec, entry.i, entry.j) in known}
    script = Script(spec, table_spec, corner.vdd, start)
    # vectors made after the first transient would go with its plot at each destroy
    kept = list(KEPT) + (["top"] if "high_v" in script.mode.probe else []) + \
        [f"v{entry.i}_{entry.j}" for entry in plans] + \
        [f"ref{line}" for line in sorted({entry.line for entry in plans if entry.line is not None})]
    script.add(*(f"let {vector} = 0" for vector in kept))
    script.add(*(f"let ref{line} = {ticks}" for line, (ticks, _) in sorted(lines.items())))
    for entry in plans:
        script.point(entry)
    values = {**benches._header_values(corner, netlists, [cell["cell"]], name, control),
              "sources": text_sources, "instance": benches._instance(cell), "output": table_spec.output.lower(),
              "cload": f"{load_pf * 1e-12:.6g}", "control": "\n".join(script.lines)}
    text = benches.render("constraint.sp", values)
    deck = Deck(name, text, corner.name, [entry.name for entry in plans])
    return Bench(deck, spec, table, list(index_1), [] if spec.pulse else list(index_2), load_pf, start, state,
                 plans, lines, points is not None)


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


FAILURES = ("nobracket", "limit", "nosteps")


def failure_text(name):
    return {"nobracket": f"no change of outcome after {OUTWARD} outward steps",
            "limit": f"no change of outcome up to the offset limit, past which a probe needs over {STOP_LIMIT_NS:g} ns",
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
    references = dict(bench.known)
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
        centre, step = first_start(entry, done)
        search = Search(centre, step, entry.floor, entry.high_limit, mode.stepped,
                        references[entry.line][0] if mode.stepped else None, entry.edges)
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
        if _number(found, "outward", where) != search.outward:
            raise ConstraintError(f"{where}: the deck took {found['outward']:g} outward steps, the search "
                                  f"{search.outward}")
        if _number(found, "model", where) != search.model_steps:
            raise ConstraintError(f"{where}: the deck took {found['model']:g} model steps, the search "
                                  f"{search.model_steps}")
        done[point] = search.result
        values[(entry.i, entry.j)] = search.result / 1e4
        facts[(entry.i, entry.j)] = {
            "probes": k + probes, "outward": search.outward, "model_steps": search.model_steps,
            "prediction": entry.prediction.kind, "start_ns": search.centre / 1e4,
            "first_step_ns": entry.prediction.step / 1e4,
            "bracket_ns": [search.low / 1e4, search.high / 1e4],
            "edge_probe": search.edge_probe is not None,
            "reference_ns": reference.delay_ns, "reference_point": served}
    return values, facts


def _probe_checks(found, name, where, old_rail, vdd):
    before = _number(found, f"p{name}", where)
    if abs(before - old_rail) > criteria.LOW * vdd:
        raise ConstraintError(f"{where}: probe {name}: the prefix left the output at {before:.3f} V, not at "
                              f"{old_rail:g} V")
    stop = _number(found, f"e{name}", where) * 1e9
    limit = REFERENCE_STOP_LIMIT_NS if name == "r" else STOP_LIMIT_NS
    if stop > limit:
        raise ConstraintError(f"{where}: probe {name} needs a {stop:.3f} ns transient, over {limit:g} ns")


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


# a table's index gains points in at most this many rounds before the table is left out
REFINE_ROUNDS = 4
# a held-out miss of more than this many times its bound splits its interval in four rather than two, since the
# interpolation error of a smooth curve falls with the square of the interval
QUARTER_RATIO = 3.0


@dataclass(frozen=True)
class Unseen:
    """A held-out point of a constraint table.

    cell holds, for each index, the interval whose geometric midpoint the point lies on, or None where the point
    lies on an index value: (i, None) on a column, (None, j) on a row, (i, j) at a cell's centre, and (i,) for a
    pulse width. line is the position of that index value on its index, None elsewhere."""
    label: str
    related: float
    constrained: float | None
    cell: tuple
    line: int | None = None


def _index(values, what):
    if not isinstance(values, list):
        raise ConstraintError(f"{what} {values!r} is not a list")
    try:
        return tables._axis(values, what)
    except (tables.TableError, TypeError, ValueError) as error:
        raise ConstraintError(f"{what}: {error}") from None


def heldout_points(index_1, index_2=None):
    """The held-out points of a constraint table.

    A pulse width's are the midpoint of every interval. A table's are the midpoint of every interval of each
    index on the first and last line of the other, where the two slews' effects add up and so follow each axis
    alone, and the centre of every cell, which holds one interval of each index. Midpoints are geometric."""
    related = _index(index_1, "index_1")
    middles = [tables.geometric_midpoint(a, b) for a, b in zip(related, related[1:])]
    if index_2 is None:
        return [Unseen(f"related {i}-{i + 1}", x, None, (i,)) for i, x in enumerate(middles)]
    constrained = _index(index_2, "index_2")
    across = [tables.geometric_midpoint(a, b) for a, b in zip(constrained, constrained[1:])]
    points = []
    for k in sorted({0, len(constrained) - 1}):
        points += [Unseen(f"related {i}-{i + 1} at constrained {k}", x, constrained[k], (i, None), k)
                   for i, x in enumerate(middles)]
    for k in sorted({0, len(related) - 1}):
        points += [Unseen(f"constrained {j}-{j + 1} at related {k}", related[k], y, (None, j), k)
                   for j, y in enumerate(across)]
    for i in range(len(middles)):
        for j in range(len(across)):
            points.append(Unseen(f"related {i}-{i + 1}, constrained {j}-{j + 1}", middles[i], across[j], (i, j)))
    return points


def bound_edges(table_ns):
    """The least and the greatest offset (ticks) inside the bound around the table's value at a held-out point.
    A failing probe at the first or above it and a passing probe at the second or below it put the point's
    boundary inside the bound."""
    if isinstance(table_ns, bool) or not isinstance(table_ns, (int, float)) or not math.isfinite(table_ns):
        raise ConstraintError(f"a table value of {table_ns!r} has no bound")

    def inside(x):
        return abs(effort.residual(table_ns, x / 1e4)) <= 1.0

    centre = round(table_ns / TICK_NS)
    if not inside(centre):
        raise ConstraintError(f"{table_ns} ns lies outside its own bound")
    low = high = centre
    while inside(low - 1):
        low -= 1
    while inside(high + 1):
        high += 1
    return low, high


def judged_end(table, searched, low):
    """The end of a search's last bracket, from `low` (its failing end) to `searched` (its passing end), that
    lies further from the table in shares of the bound, and that share. The boundary lies above the failing end
    and at or below the passing one, so a point holds only where both ends lie inside the bound."""
    ends = [(abs(effort.residual(table, value)), value) for value in (searched, low)]
    ratio, value = max(ends, key=lambda end: end[0])
    return value, ratio


def lookup(index_1, index_2, values, related, constrained=None):
    """A constraint table read at one point as OpenSTA reads it: bilinear, or linear for a pulse width, with the
    end intervals extended outside the index."""
    try:
        if index_2 is None:
            return tables.interpolate_line(index_1, values, related)
        return tables.interpolate(index_1, index_2, values, related, constrained)
    except tables.TableError as error:
        raise ConstraintError(str(error)) from None


def _value(found, name, what, label):
    value = found.get(name) if isinstance(found, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConstraintError(f"{label}: {what} {name} is {value!r}, not a number")
    return float(value)


def judge_heldout(points, written, index_1, index_2, searched, low):
    """Held-out errors of the tables of one timing group.

    written maps a table name to its values; searched maps a point label to {table name: searched value (ns)},
    the passing end of the last bracket, and low maps it to {table name: the failing end (ns)}. Each point is
    judged at the end of that bracket further from the table (judged_end), against 5 % of that value or 2 ps.
    Returns one entry a point and the worst of each table."""
    entries = []
    judged = {name: [] for name in written}
    for point in points:
        found = searched.get(point.label)
        if not isinstance(found, dict):
            raise ConstraintError(f"no search at held-out point {point.label}")
        entry = {"label": point.label, "related": point.related, "cell": list(point.cell), "line": point.line,
                 "searched": {}, "low": {}, "liberty": {}}
        if point.constrained is not None:
            entry["constrained"] = point.constrained
        for name, values in written.items():
            value = _value(found, name, "searched", point.label)
            failing = _value(low.get(point.label), name, "low", point.label)
            if not failing < value:
                raise ConstraintError(f"{point.label}: the failing end {failing} ns of {name} does not lie below "
                                      f"its searched {value} ns")
            table = lookup(index_1, index_2, values, point.related, point.constrained)
            entry["searched"][name] = value
            entry["low"][name] = failing
            entry["liberty"][name] = table
            judged[name].append((point, table, judged_end(table, value, failing)[0]))
        entries.append(entry)
    worst = {}
    for name, items in judged.items():
        try:
            ratio, point, table, value = effort.worst(items)
        except effort.FitError as error:
            raise ConstraintError(f"{name}: {error}") from None
        entry = next(entry for entry in entries if entry["label"] == point.label)
        worst[name] = {"ratio": ratio, "label": point.label, "related": point.related,
                       "constrained": point.constrained, "liberty": table, "searched": entry["searched"][name],
                       "low": entry["low"][name], "judged": value, "error_ns": table - value,
                       "bound_ns": effort.allowed(value)}
    return entries, worst


def missed_cells(entries):
    """The cell of every held-out point outside 5 % or 2 ps in any table at either end of its search's last
    bracket (judged_end), with its worst ratio to the bound, in index order. A cell's centre is left out where a
    point on one of the cell's own edges missed: that line's miss already splits its interval, and the cell's
    halves are judged again."""
    missed = {}
    lines = set()
    for entry in entries:
        for name, value in entry["searched"].items():
            _, ratio = judged_end(entry["liberty"][name], value, entry["low"][name])
            if ratio > 1.0:
                cell = tuple(entry["cell"])
                missed[cell] = max(missed.get(cell, 0.0), ratio)
                if len(cell) == 2 and None in cell:
                    lines.add((cell, entry["line"]))
    for cell in [cell for cell in missed if len(cell) == 2 and None not in cell]:
        i, j = cell
        edges = {((i, None), j), ((i, None), j + 1), ((None, j), i), ((None, j), i + 1)}
        if edges & lines:
            del missed[cell]
    return sorted(missed.items(), key=lambda item: [-1 if k is None else k for k in item[0]])


def split(low, high, parts):
    """The points that cut [low, high] into two or four intervals of equal ratio, by geometric midpoints."""
    middle = tables.geometric_midpoint(low, high)
    if parts == 2:
        return [middle]
    if parts == 4:
        return [tables.geometric_midpoint(low, middle), middle, tables.geometric_midpoint(middle, high)]
    raise ConstraintError(f"an interval is split in two or four, not {parts}")


def refine_index(index_1, index_2, missed):
    """The index with each missed interval split, on the axis of the missed point (on both for a cell's centre):
    in two at its geometric midpoint, or in four past QUARTER_RATIO, so every missed point becomes a point of the
    refined index. missed holds (cell, ratio) pairs."""
    axes = [_index(index_1, "index_1")] + ([] if index_2 is None else [_index(index_2, "index_2")])
    added = [set() for _ in axes]
    for cell, ratio in missed:
        if len(cell) != len(axes):
            raise ConstraintError(f"cell {cell} does not suit a table of {len(axes)} indices")
        for axis, interval in enumerate(cell):
            if interval is None:
                continue
            values = axes[axis]
            if not 0 <= interval < len(values) - 1:
                raise ConstraintError(f"index_{axis + 1} has no interval {interval}")
            low, high = values[interval], values[interval + 1]
            parts = 4 if ratio > QUARTER_RATIO else 2
            added[axis].update(split(low, high, parts))
    refined = [sorted(set(values) | extra) for values, extra in zip(axes, added)]
    return refined[0], None if index_2 is None else refined[1], [sorted(extra - set(values))
                                                                  for values, extra in zip(axes, added)]
