import copy
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, cells, constraints, corners, effort, kit, liberty, names, playback, spice, tables

EFFORTS = (1, 2, 4, 6, 8)
MISMATCH_EFFORTS = (1, 2, 4, 8)
# a held-out or refinement sweep runs in one deck for every this many points, in three at least
HELDOUT_POINTS = 16
HELDOUT_DECKS = 3
CAPACITANCE_SLEW_NS = 0.0793701
EDGES = {1: "rise", 0: "fall"}
# the wire model reads Rgate from the row slope at loads of a wire, so slopes are reported from here up
SLOPE_FROM_PF = 0.006


# the --arc key that rebuilds only the constraint tables
CONSTRAINTS = "constraints"
# sweeps of an arc that drive its related pin through inv_1 rather than measure it point by point
DRIVEN = ("effort", "mismatch")
# Fitted numbers are written to fixed significant digits, so that the last-place differences of another host's
# fit kernels never reach a model file. Tables carry the Liberty's digits and are the Liberty's text. tau, the
# row coefficients and the h_s candidates carry two more, because the checks rebuild every table from them and
# the row terms cancel by up to 50 times.
COEFFICIENT_DIGITS = liberty.DIGITS + 2
SEARCH_FACTS = ("reference_ns", "reference_point", "probes", "prediction", "start_ns", "first_step_ns", "outward",
                "model_steps", "bracket_ns")


class ModelError(RuntimeError):
    pass


class InputError(ModelError):
    """An arc that the cell lacks, or no model file to rebuild into: a fault of the request, not of the run."""


def model_path(models, view, corner, cell):
    return Path(models) / view / corner / f"{cell}.json"


def _edge(results, deck, point, index, rising, vdd):
    values = results[point]
    before, after = values[f"b{index}"], values[f"a{index}"]
    start_ok = before < 0.1 * vdd if rising else before > 0.9 * vdd
    end_ok = after > 0.9 * vdd if rising else after < 0.1 * vdd
    if not (start_ok and end_ok):
        raise spice.SpiceError(f"{deck}: point {point} edge {index}: output went from {before:.3f} V to "
                               f"{after:.3f} V, not rail to rail")
    delay, slew = values[f"d{index}"] * 1e9, values[f"s{index}"] * 1e9
    if delay <= 0 or slew <= 0:
        raise spice.SpiceError(f"{deck}: point {point} edge {index}: delay {delay} ns, slew {slew} ns")
    return delay, slew


def capacitance(results, deck, vdd, line):
    charges = results[deck]["c"]
    rise = [abs(charges[f"q{k}"]) for k, edge in enumerate(line.measured) if edge.rising]
    fall = [abs(charges[f"q{k}"]) for k, edge in enumerate(line.measured) if not edge.rising]
    if not rise or not fall:
        raise ModelError(f"{deck}: capacitance needs a rising and a falling edge")
    rise_pf = sum(rise) / len(rise) / vdd * 1e12
    fall_pf = sum(fall) / len(fall) / vdd * 1e12
    return {"capacitance": 0.5 * (rise_pf + fall_pf), "rise_capacitance": rise_pf, "fall_capacitance": fall_pf}


@dataclass
class ArcWork:
    """One delay arc of a job: its index as refined, its sweeps by kind, what each point measured and how
    its last fit was judged."""
    arc: dict
    slews: list
    loads: list
    added: dict = field(default_factory=lambda: {"index_1": [], "index_2": []})
    rounds: int = 0
    sweeps: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    row_missed: bool = False

    @property
    def key(self):
        return arc_key(self.arc)

    def point_sweeps(self):
        """The sweeps measured point by point: the grid, the held-out points and every refinement round."""
        return [pair for kind, pair in self.sweeps.items() if kind not in DRIVEN]


@dataclass
class ConstraintTable:
    """One constraint table of a timing group: the grid bench of each data state it is searched in, the held-out
    and refinement benches that followed, and what each state's searches found, by point and by line."""
    spec: constraints.Spec
    table: str
    benches: list = field(default_factory=list)
    extra: list = field(default_factory=list)
    # by state: {point key: (value in ns, search facts, deck)} and {line: (reference ticks, the point that probed it)}
    found: list = field(default_factory=list)
    references: list = field(default_factory=list)

    def all_benches(self):
        return self.benches + self.extra

    def values(self, state, index_1, index_2):
        """One state's values on an index: a list of rows, or one row for a pulse width."""
        found = self.found[state]
        if index_2 is None:
            return [found[point_key(x)][0] for x in index_1]
        return [[found[point_key(x, y)][0] for y in index_2] for x in index_1]

    def worst(self, index_1, index_2):
        return constraints.worst([self.values(state, index_1, index_2) for state in range(len(self.found))])


@dataclass
class ConstraintGroup:
    """The constraint tables of one timing group, which share an index. Where a held-out point of either table
    misses, the index gains the midpoints of that point's cell, and the new points are searched."""
    spec: constraints.Spec
    tables: list
    index_1: list
    index_2: list | None
    added: list = field(default_factory=lambda: [[], []])
    rounds: int = 0
    phase: str = "grid"
    waiting: list = field(default_factory=list)
    judged: tuple | None = None

    def points(self):
        """Every point of the index, as point keys."""
        if self.index_2 is None:
            return [(x, None) for x in self.index_1]
        return [(x, y) for x in self.index_1 for y in self.index_2]

    def heldout(self):
        return constraints.heldout_points(self.index_1, self.index_2)


def reference_coordinate(line, related, constrained):
    """A reference line's key by slews rather than index numbers, which refinement changes."""
    if line[0] == "row":
        return ("row", related)
    if line[0] == "column":
        return ("column", constrained)
    return ("point", related, constrained)


def point_key(related, constrained=None):
    return f"{related:.9g}" if constrained is None else f"{related:.9g}/{constrained:.9g}"


class Job:
    """Every sweep of one cell at one corner."""

    def __init__(self, view, corner, cell_name, netlists, only=None):
        self.view = view
        self.corner = corners.get(corner)
        self.cell = cells.load(cell_name)
        known = [arc_key(arc) for arc in self.cell["arc"]]
        # a rebuild of some arcs runs only what those arcs need and no constraint deck; a rebuild of the
        # constraints (the key CONSTRAINTS alone) runs only the constraint decks
        self.constraints_only = list(only or []) == [CONSTRAINTS]
        for key in only or []:
            if key not in known and not self.constraints_only:
                raise InputError(f"{cell_name} has no arc {key}; its arcs are {', '.join(known)}, or "
                                 f"{CONSTRAINTS} alone")
        self.only = list(only) if only else None
        self.inverter = cells.load(cells.INVERTER)
        self.netlists = Path(netlists)
        self.liberty = kit.liberty_path(self.corner)
        self.header = kit.read_header(self.liberty)
        for name, unit in (("time_unit", "1ns"), ("voltage_unit", "1V")):
            if self.header.attributes[name] != unit:
                raise ModelError(f"{self.liberty}: {name} is {self.header.attributes[name]}, not {unit}")
        if self.header.capacitive_load_unit != (1.0, "pf"):
            raise ModelError(f"{self.liberty}: capacitive_load_unit is {self.header.capacitive_load_unit}")
        self.grids = kit.read_grids(self.liberty, cell_name)
        self.arcs = []
        for arc in self.cell["arc"]:
            if self.only is None or arc_key(arc) in self.only:
                slews, loads = kit.delay_index(self.grids, arc["pin"], arc["related_pin"])
                self.arcs.append(ArcWork(arc, list(slews), list(loads)))
        related = {work.arc["related_pin"] for work in self.arcs}
        self.measured_pins = [pin for pin in self.cell["pin"] if pin["direction"] == "input"
                              and (self.only is None or pin["name"] in related)]
        self.capacitance = {}
        self.tau_sweep = None
        self.constraint_groups = []
        self.results = {}
        self.refined = False

    def provenance(self):
        """What the numbers of the model file were made from: the simulator, the PDK and the netlists."""
        netlists = {name: spice.file_digest(benches.bench_netlist(self.netlists, name))
                    for name in (self.cell["cell"], cells.INVERTER)}
        return {"ngspice": spice.ngspice_version(), "ngspice_sha256": spice.ngspice_digest(),
                "pdk": {**kit.version(), "models_sha256": spice.tree_digest(benches.models_path())},
                "netlist_sha256": netlists}

    @property
    def benches(self):
        return [bench for table in self.constraint_tables for bench in table.all_benches()]

    @property
    def constraint_tables(self):
        return [table for group in self.constraint_groups for table in group.tables]

    def sweeps(self):
        """Every delay sweep made so far, each with its line."""
        found = list(self.capacitance.values())
        if self.tau_sweep is not None:
            found.append(self.tau_sweep)
        for work in self.arcs:
            found += work.sweeps.values()
        return found

    def tag(self, what):
        return f"{what}_{self.cell['cell'].split('__')[-1]}_{self.corner.name}"

    def first_decks(self):
        if self.constraints_only:
            return self._constraint_decks()
        smallest = min(kit.delay_index(self.grids, arc["pin"], arc["related_pin"])[1][0] for arc in self.cell["arc"])
        self.capacitance["inverter"] = benches.capacitance_sweep(
            self.inverter, self.inverter["pin"][0], self.corner, self.header, self.netlists, CAPACITANCE_SLEW_NS,
            f"cap_inv_1_A_{self.corner.name}", smallest)
        for pin in self.measured_pins:
            self.capacitance[pin["name"]] = benches.capacitance_sweep(
                self.cell, pin, self.corner, self.header, self.netlists, CAPACITANCE_SLEW_NS,
                self.tag(f"cap_{pin['name']}"), smallest)
        for work in self.arcs:
            arc = work.arc
            label = f"{arc['related_pin']}_{arc['pin']}"
            work.sweeps["grid"] = benches.grid_sweep(self.cell, arc, self.corner, self.header, self.netlists,
                                                     work.slews, work.loads, name=self.tag(f"grid_{label}"))
            points = [(f"u{number}", point.slew, point.load, {"label": point.label})
                      for number, point in enumerate(tables.heldout_points(work.slews, work.loads))]
            work.sweeps["heldout"] = benches.point_sweep(self.cell, arc, self.corner, self.header, self.netlists,
                                                         points, sweep_decks(points), self.tag(f"heldout_{label}"),
                                                         benches.error_control("heldout"))
        decks = [deck for sweep, _ in self.sweeps() for deck in sweep.decks]
        if self.only is None:
            decks += self._constraint_decks()
        return decks

    def _constraint_decks(self):
        for spec in constraints.load_specs(self.cell):
            found = []
            for table, states in spec.tables.items():
                found.append(ConstraintTable(spec, table, [self.constraint_bench(spec, table, state)
                                                           for state in range(len(states))],
                                             found=[{} for _ in states], references=[{} for _ in states]))
            bench = found[0].benches[0]
            group = ConstraintGroup(spec, found, list(bench.index_1), None if spec.pulse else list(bench.index_2))
            group.waiting = [(table, state, bench) for table in found for state, bench in enumerate(table.benches)]
            self.constraint_groups.append(group)
        return [bench.deck for bench in self.benches]

    def constraint_decks(self):
        """The next constraint decks: the held-out points of each group's index once its points are searched,
        and the refined index's new points where a held-out point missed. A group whose held-out points all
        hold, or that has had its rounds, is done."""
        decks = []
        for group in self.constraint_groups:
            if any(bench.deck.name not in self.results for _, _, bench in group.waiting):
                raise ModelError(f"{self.cell['cell']} {group.spec.timing_type}: a constraint deck has not run")
            for table, state, bench in group.waiting:
                self._absorb_constraint(table, state, bench)
            group.waiting = []
            while group.phase != "done" and not group.waiting:
                self._advance(group)
            decks += [bench.deck for _, _, bench in group.waiting]
        return decks

    def _absorb_constraint(self, table, state, bench):
        """The values and references of one replayed deck, by point."""
        values, facts = constraints.replay(bench, self.results[bench.deck.name], self.corner.vdd)
        for (i, j), value in values.items():
            related = bench.index_1[i]
            constrained = None if table.spec.pulse else bench.index_2[j]
            fact = facts[(i, j)]
            plan = next(entry for entry in bench.plans if (entry.i, entry.j) == (i, j))
            table.found[state][point_key(related, constrained)] = (value, fact, bench.deck.name)
            line = constraints.reference_line(table.spec, i, j)
            if line is not None and plan.line not in bench.known:
                table.references[state][reference_coordinate(line, related, constrained)] = (
                    constraints.ticks(fact["reference_ns"]), f"{bench.deck.name}:{fact['reference_point']}")

    def _advance(self, group):
        if group.phase in ("grid", "refine"):
            group.phase = "heldout"
            self._search(group, [(point.related, point.constrained) for point in group.heldout()], "heldout")
            return
        written = {table.table: table.worst(group.index_1, group.index_2)[0] for table in group.tables}
        searched = {}
        low = {}
        for point in group.heldout():
            key = point_key(point.related, point.constrained)
            searched[point.label] = {table.table: max(found[key][0] for found in table.found)
                                     for table in group.tables}
            # the greatest of the states' boundaries lies above the greatest of their failing ends
            low[point.label] = {table.table: max(found[key][1]["bracket_ns"][0] for found in table.found)
                                for table in group.tables}
        group.judged = constraints.judge_heldout(group.heldout(), written, group.index_1, group.index_2, searched,
                                                 low)
        missed = constraints.missed_cells(group.judged[0])
        if not missed or group.rounds == constraints.REFINE_ROUNDS:
            group.phase = "done"
            return
        previous = (group.index_1, group.index_2, group.judged[0])
        group.index_1, group.index_2, added = constraints.refine_index(group.index_1, group.index_2, missed)
        for axis, values in enumerate(added):
            group.added[axis] += values
        group.rounds += 1
        group.phase = "refine"
        self._search(group, group.points(), "refine", previous)

    def _search(self, group, wanted, kind, previous=None):
        """Benches for the points in `wanted` that a state has not searched yet, one a table and state."""
        spec = group.spec
        for table in group.tables:
            for state, found in enumerate(table.found):
                missing = [point for point in wanted if point_key(*point) not in found]
                if not missing:
                    continue
                related = sorted({x for x, _ in missing})
                constrained = None if spec.pulse else sorted({y for _, y in missing})
                if kind == "refine":
                    related, constrained = group.index_1, group.index_2
                points = []
                edges = {}
                written = table.worst(group.index_1, group.index_2)[0] if kind == "heldout" else None
                for x, y in missing:
                    guess, step = first_probe(table, state, group, x, y, kind, previous)
                    i = related.index(x)
                    j = 0 if spec.pulse else constrained.index(y)
                    points.append((i, j, constraints.Prediction(kind, (), guess * constraints.WEIGHT, step)))
                    if written is not None:
                        # decided against the table that is written, the greatest of its states
                        edges[(i, j)] = constraints.bound_edges(
                            constraints.lookup(group.index_1, group.index_2, written, x, y))
                known = {}
                for i, j, _ in points:
                    line = constraints.reference_line(spec, i, j)
                    if line is None:
                        continue
                    coordinate = reference_coordinate(line, related[i], None if spec.pulse else constrained[j])
                    if coordinate in table.references[state]:
                        known[line] = table.references[state][coordinate]
                label = f"{kind}{group.rounds}_{spec.timing_type}_{spec.pin}_{table.table.split('_')[0]}"
                if len(spec.tables[table.table]) > 1:
                    label += f"_s{state}"
                bench = self.constraint_bench(spec, table.table, state, related, constrained, points, known,
                                              self.tag(f"constraint_{label}"), edges)
                table.extra.append(bench)
                group.waiting.append((table, state, bench))

    def constraint_bench(self, spec, table, state, index_1=None, index_2=None, points=None, known=None, name=None,
                         edges=None):
        grid = self.grids.constraint.get((spec.pin, spec.related_pin, spec.timing_type, table))
        if grid is None:
            raise ModelError(f"{self.liberty}: {self.cell['cell']} has no {table} of {spec.timing_type} "
                             f"{spec.related_pin} to {spec.pin}")
        if len(grid) != (1 if spec.pulse else 2):
            raise ModelError(f"{self.liberty}: {self.cell['cell']} {spec.timing_type} {table} has "
                             f"{len(grid)} indices")
        output = spec.tables[table][state].output
        loads = [kit.delay_index(self.grids, arc["pin"], arc["related_pin"])[1][0] for arc in self.cell["arc"]
                 if arc["pin"] == output]
        if not loads:
            raise ModelError(f"{self.cell['cell']}: no delay arc to {output}, so no load for the constraint bench")
        edge = table.split("_")[0]
        if len(spec.tables[table]) > 1:
            edge += f"_s{state}"
        if index_1 is None:
            index_1, index_2 = grid[0], None if spec.pulse else grid[1]
            name = self.tag(f"constraint_{spec.timing_type}_{spec.pin}_{edge}")
        return constraints.constraint_bench(self.cell, spec, table, self.corner, self.header, self.netlists,
                                            index_1, [] if spec.pulse else index_2, min(loads), name, state,
                                            points=points, known=known, edges=edges)

    @staticmethod
    def point_key(slew, load):
        return f"{slew:.9g}/{load:.9g}"

    def absorb(self, results):
        """Delay and slew of every point sweep whose decks have run, by slew and load.

        Where several measured edges move the output the same way, they are the arc's side states,
        and each table takes the slower (the greater value) at the point; every state's value is kept."""
        self.results.update(results)
        for work in self.arcs:
            for sweep, line in work.point_sweeps():
                for point, info in sweep.points.items():
                    if info["deck"] not in self.results:
                        continue
                    found = {}
                    for index, edge in enumerate(line.measured):
                        rising = edge.target[1] == 1
                        found.setdefault(rising, []).append(_edge(self.results[info["deck"]], info["deck"], point,
                                                                  index, rising, self.corner.vdd))
                    values = {"states": {}}
                    for rising, pairs in found.items():
                        for name, column in zip(names.PAIRS[EDGES[int(rising)]], zip(*pairs)):
                            values[name], _ = tables.slower(list(column), f"{info['deck']} point {point} {name}")
                            values["states"][name] = list(column)
                    work.measured[self.point_key(info["slew"], info["load"])] = values

    def refine_decks(self, round_number):
        """Decks of the points that refined indices need, for every arc with a held-out miss."""
        decks = []
        self.refined = False
        for work in self.arcs:
            # added index points only help interpolation; a row model that misses at its own points stays out
            if not work.misses or work.rounds >= tables.REFINE_ROUNDS or work.row_missed:
                continue
            work.slews, work.loads, added = tables.refine(work.slews, work.loads, work.misses)
            for axis in added:
                work.added[axis] += added[axis]
            work.rounds += 1
            self.refined = True
            wanted = [(slew, load) for slew in work.slews for load in work.loads]
            wanted += [(point.slew, point.load) for point in tables.heldout_points(work.slews, work.loads)]
            missing = list(dict.fromkeys(pair for pair in wanted if self.point_key(*pair) not in work.measured))
            points = [(f"r{number}", slew, load, {}) for number, (slew, load) in enumerate(missing)]
            if not points:
                continue
            arc = work.arc
            sweep = benches.point_sweep(self.cell, arc, self.corner, self.header, self.netlists, points,
                                        sweep_decks(points),
                                        self.tag(f"refine{round_number}_{arc['related_pin']}_{arc['pin']}"),
                                        benches.error_control("grid"))
            work.sweeps[f"refine{round_number}"] = sweep
            decks += sweep[0].decks
        return decks

    def second_decks(self):
        if self.constraints_only:
            return []
        vdd = self.corner.vdd
        self.caps = {}
        for name, (sweep, line) in self.capacitance.items():
            self.caps[name] = capacitance(self.results, sweep.decks[0].name, vdd, line)
        c_inverter = self.caps["inverter"]["capacitance"]
        self.tau_sweep = benches.tau_sweep(self.inverter, self.corner, self.header, self.netlists, c_inverter,
                                           EFFORTS, f"tau_inv_1_{self.corner.name}")
        decks = list(self.tau_sweep[0].decks)
        for work in self.arcs:
            arc = work.arc
            c_pin = self.caps[arc["related_pin"]]["capacitance"]
            label = f"{arc['related_pin']}_{arc['pin']}"
            work.sweeps["effort"] = benches.effort_sweep(self.cell, arc, self.corner, self.header, self.netlists,
                                                         self.inverter, c_inverter, c_pin, EFFORTS,
                                                         self.tag(f"effort_{label}"))
            work.sweeps["mismatch"] = benches.mismatch_sweep(self.cell, arc, self.corner, self.header,
                                                             self.netlists, self.inverter, c_inverter, c_pin,
                                                             MISMATCH_EFFORTS, MISMATCH_EFFORTS,
                                                             self.tag(f"mismatch_{label}"))
            decks += work.sweeps["effort"][0].decks + work.sweeps["mismatch"][0].decks
        return decks

    def _effort_edges(self, sweep, line):
        """(h, delay, slew, h_in) lists of each output edge of a driven sweep, keyed by a rising output;
        of several side states, the slower at each point, as in the tables."""
        deck_of = {point: deck.name for deck in sweep.decks for point in deck.points}
        curves = {}
        for rising in dict.fromkeys(edge.target[1] == 1 for edge in line.measured):
            indices = [index for index, edge in enumerate(line.measured) if (edge.target[1] == 1) == rising]
            h, h_in, delays, slews = [], [], [], []
            for point, info in sweep.points.items():
                deck = deck_of[point]
                pairs = [_edge(self.results[deck], deck, point, index, rising, self.corner.vdd) for index in indices]
                what = f"{deck} point {point}"
                h.append(info["h"])
                h_in.append(info["h_in"])
                delays.append(tables.slower([delay for delay, _ in pairs], what)[0])
                slews.append(tables.slower([slew for _, slew in pairs], what)[0])
            curves[rising] = (h, delays, slews, h_in)
        return curves

    def _tau(self):
        inverter = self._effort_edges(*self.tau_sweep)
        self.tau = effort.fit_tau(inverter[1][0], inverter[1][1], inverter[0][1])
        return inverter

    def build(self, command):
        if self.only is not None:
            raise ModelError(f"{self.cell['cell']}: a rebuild of {', '.join(self.only)} goes into a model file "
                             "through rebuild()")
        inverter = self._tau()
        tau = self.tau
        model = {
            "generated_by": command,
            "cell": self.cell["cell"],
            "view": self.view,
            "corner": {"name": self.corner.name, "process": self.corner.process, "vdd": self.corner.vdd,
                       "temp": self.corner.temp, "kit_table": self.corner.kit_table,
                       "parasitics": self.corner.parasitics},
            "provenance": self.provenance(),
            "tau_ns": liberty.significant(tau.tau, COEFFICIENT_DIGITS),
            "inverter": {"cell": cells.INVERTER, **self.caps["inverter"],
                         **to_digits({"g_rise": tau.g_rise, "g_fall": tau.g_fall, "p_rise": tau.p_rise,
                                      "p_fall": tau.p_fall}),
                         "h": inverter[1][0],
                         "rise_ns": inverter[1][1], "fall_ns": inverter[0][1],
                         "rise_slew_ns": inverter[1][2], "fall_slew_ns": inverter[0][2]},
            "pins": [],
            "pg_pins": [{"name": "VGND", "pg_type": "primary_ground"}, {"name": "VNB", "pg_type": "pwell"},
                        {"name": "VPB", "pg_type": "nwell"}, {"name": "VPWR", "pg_type": "primary_power"}],
            "arcs": [],
            "left_out": [],
        }
        model.update(cells.state_groups(self.cell))
        for pin in self.cell["pin"]:
            entry = {"name": pin["name"], "direction": pin["direction"]}
            if pin["direction"] == "input":
                if pin.get("clock"):
                    entry["clock"] = True
                entry.update(self.caps[pin["name"]])
            else:
                entry["function"] = pin["function"]
            model["pins"].append(entry)
        for work in self.arcs:
            built = self.build_arc(work, tau.tau)
            reason = judged_reason(built)
            if reason:
                built["reason"] = reason
                model["left_out"].append(built)
            else:
                model["arcs"].append(built)
        model["constraints"] = self.build_constraints()
        for entry in model["pins"]:
            if entry["direction"] == "output":
                loads = [arc["index_2"][-1] for arc in model["arcs"] + model["left_out"] if arc["pin"] == entry["name"]]
                entry["max_capacitance"] = min(loads)
        model["area"] = cell_area(self.cell["cell"])
        return model

    def rebuild(self, existing, command):
        """The model file `existing` with the arcs of this job built again, each kept or left out as in
        build(), and the capacitance of their related pins measured again; all else is the file's own.

        tau comes from inv_1 alone, so a tau that differs from the file's means another inverter netlist or
        bench, and the whole cell must be characterised again. Rebuilt tables made from another simulator, PDK
        or netlist than the file's carry their own provenance."""
        provenance = self.provenance()
        moved = provenance != existing.get("provenance")
        if self.constraints_only:
            model = copy.deepcopy(existing)
            model["constraints"] = self.build_constraints()
            if moved:
                for entry in model["constraints"]:
                    entry["provenance"] = provenance
            model["rebuilt_by"] = model.get("rebuilt_by", []) + [command]
            return model
        self._tau()
        tau = self.tau
        if not math.isclose(tau.tau, existing["tau_ns"], rel_tol=1e-6):
            raise ModelError(f"{self.cell['cell']} {self.corner.name}: tau is {tau.tau} ns, the model file holds "
                             f"{existing['tau_ns']} ns; characterise the whole cell")
        model = copy.deepcopy(existing)
        for pin in model["pins"]:
            if pin["name"] in self.caps:
                pin.update(self.caps[pin["name"]])
        for work in self.arcs:
            arc = work.arc
            built = self.build_arc(work, tau.tau)
            if moved:
                built["provenance"] = provenance
            reason = judged_reason(built)
            same = lambda entry: (entry["related_pin"], entry["pin"], entry["timing_type"]) == \
                (arc["related_pin"], arc["pin"], arc["timing_type"])
            model["arcs"] = [entry for entry in model["arcs"] if not same(entry)]
            model["left_out"] = [entry for entry in model["left_out"] if not same(entry)]
            if reason:
                built["reason"] = reason
                model["left_out"].append(built)
            else:
                model["arcs"].append(built)
        order = [arc_key(arc) for arc in self.cell["arc"]]
        for key in ("arcs", "left_out"):
            model[key].sort(key=lambda entry: order.index(arc_key(entry)))
        for entry in model["pins"]:
            if entry["direction"] == "output":
                entry["max_capacitance"] = min(arc["index_2"][-1] for arc in model["arcs"] + model["left_out"]
                                               if arc["pin"] == entry["name"])
        model["rebuilt_by"] = model.get("rebuilt_by", []) + [command]
        return model

    def build_arc(self, work, tau):
        arc, key = work.arc, work.key
        c_in = self.caps[arc["related_pin"]]["capacitance"]
        curves = self._effort_edges(*work.sweeps["effort"])
        fit = {"c_in": c_in, "effort": {}, "tables": {}}
        for rising, (h, delays, slews, _) in curves.items():
            g, p = effort.fit_effort(h, delays, tau, f"{key} effort")
            fit["effort"][EDGES[int(rising)]] = {**to_digits({"g": g, "p": p}), "h": h, "delay_ns": delays,
                                                 "slew_ns": slews}
        slews_index, loads_index = work.slews, work.loads
        _, line = work.sweeps["grid"]
        input_edge = input_edges(line, f"{self.cell['cell']} {key}")
        held = [name for name in names.TABLES if any(name in names.PAIRS[edge] for edge in input_edge)]
        measured = {name: [[self._measured(work, slew, load, name) for load in loads_index] for slew in slews_index]
                    for name in held}
        h = [load / c_in for load in loads_index]
        entry = {"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": arc["timing_type"],
                 "timing_sense": arc["timing_sense"], "index_1": slews_index, "index_2": loads_index,
                 "input_edge": input_edge}
        states = side_states(line)
        if states:
            fit["side_states"] = {"states": states, "written": "the greater value of the states at each point"}
        candidates = effort.h_s_candidates(h[0], h[-1])
        fit["h_s_candidates"] = to_digits(candidates, COEFFICIENT_DIGITS)
        for name, rows in measured.items():
            fitted_rows = []
            table = []
            judged = []
            delay = name in names.DELAY
            for i, row in enumerate(rows):
                what = f"{self.cell['cell']} {key} {name} {self.corner.name} slew {slews_index[i]}"
                row_model, record = effort.choose_row(h, row, tau, candidates, what, positive_slope=delay)
                values = [liberty.significant(value) for value in row_model(h, tau)]
                coefficients = {"p": row_model.p, "g": row_model.g, "c": row_model.c, "f": row_model.f,
                                "h_s": row_model.h_s}
                fitted_rows.append({**to_digits(coefficients, COEFFICIENT_DIGITS), **to_digits(record)})
                table.append(values)
                judged += [((i, j), values[j], row[j]) for j in range(len(row))]
            ratio, (i, j), model_value, measured_value = effort.worst(judged)
            entry[name] = table
            fit["tables"][name] = {"measured": rows, "rows": fitted_rows,
                                   "worst": {"ratio": ratio, "i": i, "j": j, "slew": slews_index[i],
                                             "load": loads_index[j],
                                             "error_pct": effort.error_pct(model_value, measured_value),
                                             "error_ns": model_value - measured_value}}
            if delay:
                fit["tables"][name]["slopes"] = slope_report(loads_index, slews_index, rows, table,
                                                              f"{self.cell['cell']} {key} {name} {self.corner.name}")
            edge = "rise" if name in names.PAIRS["rise"] else "fall"
            if edge in states:
                # one table a side state, in the order of fit.side_states
                fit["tables"][name]["states_measured"] = [
                    [[self._measured(work, slew, load, "states")[name][k] for load in loads_index]
                     for slew in slews_index] for k in range(len(states[edge]))]
        entry["fit"] = fit

        points = tables.heldout_points(slews_index, loads_index)
        seen = {point.label: {name: self._measured(work, point.slew, point.load, name) for name in held}
                for point in points}
        entries, worst = tables.judge(points, {name: entry[name] for name in held}, slews_index,
                                      loads_index, seen)
        # the row model as python -m nuance check playback plays it: the written rows of the two index slews
        # around the point at the point's own load, linear in slew between them
        rows = {name: [effort.row_from_record(record) for record in fit["tables"][name]["rows"]] for name in held}
        played = {point.label: {name: row_between(rows[name], slews_index, point.slew, point.load / c_in,
                                                  float(liberty.significant(tau, COEFFICIENT_DIGITS)))
                                for name in held} for point in points}
        model_worst = tables.judge_model(entries, played)
        work.misses = tables.misses(entries)
        work.row_missed = any(table["worst"]["ratio"] > 1.0 for table in fit["tables"].values())
        entry["heldout"] = {"points": entries, "worst": worst, "model_worst": model_worst,
                            "added": {axis: list(values) for axis, values in work.added.items()},
                            "rounds": work.rounds}
        entry["compact"] = self.build_compact(work, entry, tau)
        return entry

    def build_constraints(self):
        """Constraint tables from the searches of every deck, each walked again in Python.

        A table searched in several data states holds the greatest value of each point, and so does each held-out
        point. A table whose held-out points still miss after the last round is left out, with its reason."""
        entries = []
        for group in self.constraint_groups:
            if group.phase != "done":
                raise ModelError(f"{self.cell['cell']} {group.spec.timing_type}: its constraint search is not done")
            spec = group.spec
            entry = {"pin": spec.pin, "related_pin": spec.related_pin, "timing_type": spec.timing_type,
                     "mode": spec.mode, "index_1": group.index_1}
            if not spec.pulse:
                entry["index_2"] = group.index_2
            entry["search"] = {}
            for table in group.tables:
                search = {"decks": [bench.deck.name for bench in table.all_benches()],
                          "load_pf": table.benches[0].load_pf, "probes": 0, "states": []}
                for state, bench in enumerate(table.benches):
                    table_spec = spec.tables[table.table][state]
                    found = table.found[state]
                    keys = [[point_key(x, y) for y in group.index_2] for x in group.index_1] if not spec.pulse \
                        else [point_key(x) for x in group.index_1]
                    shaped = (lambda pick: [[pick(found[key]) for key in row] for row in keys]) if not spec.pulse \
                        else (lambda pick: [pick(found[key]) for key in keys])
                    record = {"deck": bench.deck.name, "prefix": table_spec.prefix,
                              "edges": [f"{edge.pin}={edge.level}" for edge in (table_spec.first, table_spec.second)],
                              "output": f"{table_spec.output}={int(table_spec.rising)}",
                              "values": table.values(state, group.index_1, group.index_2)}
                    for name in SEARCH_FACTS:
                        record[name] = shaped(lambda item, name=name: item[1][name])
                    record["searched_in"] = shaped(lambda item: item[2])
                    search["states"].append(record)
                    search["probes"] += sum(item[1]["probes"] for item in found.values())
                entry[table.table], search["worst_state"] = table.worst(group.index_1, group.index_2)
                entry["search"][table.table] = search
            points, worst = group.judged
            for point in points:
                key = point_key(point["related"], point.get("constrained"))
                point["states"] = {table.table: [{"value": found[key][0], "searched_in": found[key][2],
                                                  "probes": found[key][1]["probes"]} for found in table.found]
                                   for table in group.tables}
            entry["heldout"] = {"points": points, "worst": worst, "rounds": group.rounds,
                                "added": {"index_1": group.added[0], "index_2": group.added[1]}}
            left_out = {name: constraint_reason(item, group.rounds) for name, item in worst.items()
                        if item["ratio"] > 1.0}
            if left_out:
                entry["left_out"] = left_out
            entries.append(entry)
        return entries

    def _measured(self, work, slew, load, name):
        values = work.measured.get(self.point_key(slew, load))
        if values is None:
            raise ModelError(f"{self.cell['cell']} {work.key} {self.corner.name}: no ngspice run at slew {slew} ns, "
                             f"load {load} pF")
        return values[name]

    def build_compact(self, work, entry, tau):
        """One g, p and alpha an output edge from the mismatch testbench, judged on the whole grid."""
        c_in = entry["fit"]["c_in"]
        inverter = self._effort_edges(*self.tau_sweep)
        compact = {}
        for rising, (h, delays, _, h_in) in self._effort_edges(*work.sweeps["mismatch"]).items():
            edge = EDGES[int(rising)]
            driver = entry["input_edge"][edge]
            g_in = self.tau.g_rise if driver == "rise" else self.tau.g_fall
            what = f"{self.cell['cell']} {work.key} {edge} {self.corner.name}"
            compact_model = effort.fit_compact(h, h_in, delays, tau, g_in, what)
            played = compact_model(h, h_in, tau)
            bench_worst = max((effort.error_pct(float(value), measured) for value, measured in zip(played, delays)),
                              key=abs)
            driver_curve = inverter[driver == "rise"]
            mapping = effort.slew_map(driver_curve[0], driver_curve[2], f"inv_1 {driver} slew {self.corner.name}")
            grid = effort.compact_on_grid(compact_model, mapping, tau, c_in, entry["index_1"], entry["index_2"],
                                          entry["fit"]["tables"][names.PAIRS[edge][0]]["measured"], what)
            grid["mapping"] = {"intercept_ns": mapping.intercept, "slope_ns": mapping.slope}
            compact[edge] = {**to_digits({"g": compact_model.g, "p": compact_model.p, "alpha": compact_model.alpha}),
                             "g_in": liberty.significant(g_in), "driver_edge": driver,
                             "bench": {"h": h, "h_in": h_in, "delay_ns": delays,
                                       "worst_pct": liberty.significant(bench_worst)},
                             "grid": to_digits(grid)}
        return compact


def arc_key(arc):
    return f"{arc['related_pin']}:{arc['pin']}"


def to_digits(data, digits=liberty.DIGITS):
    """The floats of a fit's output, each to digits significant digits; counts, None and words stay."""
    if isinstance(data, list):
        return [to_digits(item, digits) for item in data]
    if isinstance(data, dict):
        return {key: to_digits(value, digits) for key, value in data.items()}
    if isinstance(data, float):
        return liberty.significant(data, digits)
    return data


def slope_report(loads, slews, measured, written, what="slopes"):
    """Secant slope (ns/pF, which is ps/fF) of the row model over every index interval from SLOPE_FROM_PF up,
    beside the measured secant slope; the worst difference is the largest |fitted / measured - 1|."""
    rows = []
    worst = None
    for i, slew in enumerate(slews):
        intervals = []
        for j in range(len(loads) - 1):
            if loads[j] < SLOPE_FROM_PF:
                continue
            span = loads[j + 1] - loads[j]
            fitted = (written[i][j + 1] - written[i][j]) / span
            seen = (measured[i][j + 1] - measured[i][j]) / span
            if not seen > 0:
                raise ModelError(f"{what} slew {slew} ns: the measured delay does not rise between {loads[j]} and "
                                 f"{loads[j + 1]} pF, so its slope gives no Rgate")
            difference = 100.0 * (fitted / seen - 1.0)
            intervals.append({"loads": [loads[j], loads[j + 1]], "fitted": fitted, "measured": seen,
                              "difference_pct": difference})
            if worst is None or abs(difference) > abs(worst["difference_pct"]):
                worst = {"slew": slew, "loads": [loads[j], loads[j + 1]], "fitted": fitted, "measured": seen,
                         "difference_pct": difference}
        rows.append({"slew": slew, "intervals": intervals})
    if worst is None:
        raise ModelError(f"{what}: no index interval from {SLOPE_FROM_PF} pF up")
    return {"from_pf": SLOPE_FROM_PF, "rows": rows, "worst": worst}


def sweep_decks(points):
    """The number of decks that a held-out or refinement sweep of these points runs in."""
    return max(HELDOUT_DECKS, math.ceil(len(points) / HELDOUT_POINTS))


def first_probe(table, state, group, x, y, kind, previous):
    """The first probe (ticks) and outward step of a point searched after the grid.

    A held-out point starts at the table's value there. A point of a refined index starts at the table before
    refinement, moved along each index by the miss that the held-out points of its interval showed on the
    first and last line, taken linearly between the two lines and scaled to the point's place in the
    interval as a parabola would."""
    if kind == "heldout":
        values = table.values(state, group.index_1, group.index_2)
        return constraints.ticks(constraints.lookup(group.index_1, group.index_2, values, x, y)), \
            constraints.FIRST_STEP
    index_1, index_2, entries = previous
    values = table.values(state, index_1, index_2)
    found = table.found[state]
    misses = {}
    for entry in entries:
        key = point_key(entry["related"], entry.get("constrained"))
        misses[key] = found[key][0] - constraints.lookup(index_1, index_2, values, entry["related"],
                                                         entry.get("constrained"))
    guess = constraints.lookup(index_1, index_2, values, x, y)
    for axis, (index, at, across) in enumerate(((index_1, x, index_2), (index_2, y, index_1))):
        if index is None or at in index:
            continue
        k = max(n for n in range(len(index) - 1) if index[n] < at)
        share = math.log(at / index[k]) / math.log(index[k + 1] / index[k])
        middle = tables.geometric_midpoint(index[k], index[k + 1])
        if across is None:
            guess += 4 * share * (1 - share) * misses[point_key(middle)]
            continue
        other = y if axis == 0 else x
        lines = [across[0], across[-1]]
        ends = [misses[point_key(middle, line) if axis == 0 else point_key(line, middle)] for line in lines]
        place = min(max((other - lines[0]) / (lines[1] - lines[0]), 0.0), 1.0)
        guess += 4 * share * (1 - share) * (ends[0] + place * (ends[1] - ends[0]))
    return constraints.ticks(guess), constraints.FIRST_STEP


def constraint_reason(worst, rounds):
    """Why a constraint table is left out: its worst held-out point after the last refinement round."""
    where = f"related {worst['related']:.6g} ns" + ("" if worst["constrained"] is None else
                                                     f", constrained {worst['constrained']:.6g} ns")
    return (f"held-out points miss after {rounds} refinement rounds: {worst['error_ns'] * 1e3:+.1f} ps at "
            f"{worst['label']} ({where}) against a bound of {worst['bound_ns'] * 1e3:.1f} ps")


def row_between(rows, slews, slew, h, tau):
    """The row model at slew and h = load / c_in: the rows of the two index slews around slew (one row at an
    index slew), linear in slew between them, as the playback deck evaluates it."""
    first, second = playback.bracket(slews, slew)
    if first == second:
        return float(rows[first](h, tau))
    weight = (slew - slews[first]) / (slews[second] - slews[first])
    return float((1 - weight) * rows[first](h, tau) + weight * rows[second](h, tau))


def judged_reason(built):
    """Why a built arc is left out of the library (its row model or held-out points miss), or None."""
    reasons = []
    row_missed = [f"{name} {table['worst']['error_pct']:+.1f}% at slew {table['worst']['slew']} ns, "
                  f"load {table['worst']['load']} pF"
                  for name, table in built["fit"]["tables"].items() if table["worst"]["ratio"] > 1.0]
    if row_missed:
        reasons.append("row model misses: " + "; ".join(row_missed))
    missed = [f"{name} {worst['error_pct']:+.1f}% at {worst['label']} (slew {worst['slew']:.6g} ns, "
              f"load {worst['load']:.6g} pF)"
              for name, worst in built["heldout"]["worst"].items() if worst["ratio"] > 1.0]
    missed += [f"{name} row model {worst['error_pct']:+.1f}% at {worst['label']} (slew {worst['slew']:.6g} ns, "
               f"load {worst['load']:.6g} pF)"
               for name, worst in built["heldout"].get("model_worst", {}).items() if worst["ratio"] > 1.0]
    if missed:
        rounds = built["heldout"]["rounds"]
        how = "with the index unrefined, because the row model misses" if row_missed and not rounds else \
            f"after {rounds} refinement rounds"
        reasons.append(f"held-out points miss {how}: " + "; ".join(missed))
    return "; ".join(reasons) or None


def input_edges(line, what):
    """The input edge of each output edge that a bench measures; side states must agree on it."""
    found = {}
    for edge in line.measured:
        output, given = EDGES[edge.target[1]], EDGES[int(edge.rising)]
        if found.setdefault(output, given) != given:
            raise ModelError(f"{what}: the {output} of the output follows both a rising and a falling input")
    return found


def side_states(line):
    """The side state of each measured edge, by output edge, where an output edge is measured more than once."""
    states = {}
    for edge in line.measured:
        states.setdefault(EDGES[edge.target[1]], []).append(edge.state)
    return {edge: labels for edge, labels in states.items() if len(labels) > 1}


def cell_area(cell):
    lef = kit.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    if not lef.is_file():
        raise kit.KitError(f"{lef}: kit LEF not found")
    inside = False
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            return round(float(words[1]) * float(words[3]), 6)
        elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
            break
    raise kit.KitError(f"{lef}: no SIZE for {cell}")


def characterise(view, corner_names, cell_name, netlists, models_folder, cache, runs, jobs, command, recorded,
                 out=print, only=None):
    """recorded(corner) gives the command written into that corner's model file.

    With `only` (arc keys RELATED:PIN), those arcs are built again into each corner's committed model file."""
    started = time.time()
    corner_jobs = [Job(view, corner, cell_name, Path(netlists) / corner, only) for corner in corner_names]
    existing = {}
    if only:
        for corner in corner_names:
            path = model_path(models_folder, view, corner, cell_name)
            if not path.is_file():
                raise InputError(f"{path}: no model file to rebuild {', '.join(only)} into")
            existing[corner] = json.loads(path.read_text())
    for job in corner_jobs:
        for name in (cell_name, cells.INVERTER):
            if not benches.bench_netlist(job.netlists, name).is_file():
                raise InputError(f"{job.netlists}: no netlist of {name}; make netlists extracts it")
    spent = {"decks": 0, "hits": 0, "seconds": 0.0, "every": 0.0}
    costs = {}

    def run_pass(decks, what):
        expected = {name: value for job in corner_jobs for sweep, _ in job.sweeps()
                    for name, value in sweep.expected.items()}
        # a constraint deck's results are walked by constraints.replay, not named ahead
        expected.update({bench.deck.name: {} for job in corner_jobs for bench in job.benches})
        out(f"{cell_name}: {len(decks)} {what}")
        results, seconds, hits = spice.run_all(decks, expected, cache, runs, jobs, out, costs)
        for job in corner_jobs:
            job.absorb(results)
        spent["decks"] += len(decks)
        spent["hits"] += hits
        spent["seconds"] += seconds
        spent["every"] += sum(spice.stored_seconds(deck, cache) for deck in decks)

    run_pass([deck for job in corner_jobs for deck in job.first_decks()],
             "constraint decks" if corner_jobs[0].constraints_only
             else "capacitance, grid, held-out and constraint decks")
    run_pass([deck for job in corner_jobs for deck in job.second_decks() + _searched(job, runs)],
             "constraint held-out decks" if corner_jobs[0].constraints_only
             else "tau, effort, mismatch and constraint held-out decks")
    # a delay arc refines in one pass a round and a constraint table in two, its new points and then their
    # held-out points, so the passes go on until neither has decks left
    round_number = 0
    while True:
        round_number += 1
        delay = round_number <= tables.REFINE_ROUNDS and corner_jobs[0].arcs
        if delay:
            [_built(job, recorded, runs, existing, whole=False) for job in corner_jobs]
        refined = [deck for job in corner_jobs for deck in job.refine_decks(round_number)] if delay else []
        searched = [deck for job in corner_jobs for deck in _searched(job, runs)]
        if not (delay and any(job.refined for job in corner_jobs)) and not searched:
            break
        if refined or searched:
            run_pass(refined + searched, f"decks of refinement round {round_number}")
    models = [_built(job, recorded, runs, existing) for job in corner_jobs]
    written = []
    for job, model in zip(corner_jobs, models):
        path = model_path(models_folder, view, job.corner.name, cell_name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(model_text(model))
        written.append((path, model))
    constraint_benches = [bench for job in corner_jobs for bench in job.benches]
    constraint_decks = [bench.deck.name for bench in constraint_benches]
    own = {bench.deck.name: spice.stored_seconds(bench.deck, cache) for bench in constraint_benches}
    record = {"command": command, "cell": cell_name, "view": view, "corners": list(corner_names),
              "arcs": list(only) if only else "all",
              "decks": spent["decks"], "cache_hits": spent["hits"], "core_seconds": round(spent["seconds"], 1),
              # each deck's cost when it ran, cached or not: the cost of the whole work from an empty cache
              "every_deck_core_seconds": round(spent["every"], 1),
              "constraint_decks": len(constraint_decks),
              # each constraint deck at the cost of its own run, cached or not
              "constraint_core_seconds": round(sum(own[name] for name in constraint_decks), 1),
              "constraint_deck_seconds": {name: round(own[name], 1) for name in constraint_decks},
              "wall_seconds": round(time.time() - started, 1),
              "jobs": jobs, "ngspice": spice.ngspice_version()}
    return written, record


# a list or object that fits this many characters is written on one line of its model file
LINE = 400


def model_text(value, level=0):
    """A model file's JSON: each list or object on one line where it fits in LINE characters, so a table row or
    a held-out point takes a line, and indented by one a level otherwise."""
    text = json.dumps(value, separators=(", ", ": "))
    if len(text) <= LINE or not isinstance(value, (dict, list)) or not value:
        return text + ("\n" if level == 0 else "")
    pad = " " * (level + 1)
    if isinstance(value, dict):
        items = [f"{pad}{json.dumps(key)}: {model_text(item, level + 1)}" for key, item in value.items()]
        opening, closing = "{", "}"
    else:
        items = [pad + model_text(item, level + 1) for item in value]
        opening, closing = "[", "]"
    return opening + "\n" + ",\n".join(items) + "\n" + " " * level + closing + ("\n" if level == 0 else "")


def _built(job, recorded, runs, existing, whole=True):
    """The model of one job; a failed constraint search leaves its deck in the run folder. Short of whole, only
    the delay arcs are judged, for their refinement."""
    try:
        if not whole:
            job._tau()
            for work in job.arcs:
                job.build_arc(work, job.tau.tau)
            return None
        if job.only is not None:
            return job.rebuild(existing[job.corner.name], recorded(job.corner.name))
        return job.build(recorded(job.corner.name))
    except constraints.ConstraintError as error:
        _kept(error, runs)


def _searched(job, runs):
    """The next constraint decks of one job; a failed constraint search leaves its deck in the run folder."""
    try:
        return job.constraint_decks()
    except constraints.ConstraintError as error:
        _kept(error, runs)


def _kept(error, runs):
    if error.deck is None:
        raise error
    path = Path(runs) / f"{error.deck.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(error.deck.text)
    raise constraints.ConstraintError(f"{path}: {error}", error.deck) from None
