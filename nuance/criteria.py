import math
import numbers
from dataclasses import dataclass, fields, replace
from typing import Callable

import numpy as np

PUSH_OUT = 0.10
HIGH = 0.9
LOW = 0.1

# a value written in decimal (1.10 x a reference, 10 % of 1.6 V) can round one step to the wrong
# side of its bound, so a value within this relative slack of a bound counts as on it
SLACK = 1e-9


class CriterionError(ValueError):
    pass


@dataclass(frozen=True)
class Probe:
    offset_ns: float
    level_v: float
    delay_ns: float | None = None
    high_v: float | None = None
    low_v: float | None = None
    width_ns: float | None = None


@dataclass(frozen=True)
class Reference:
    delay_ns: float | None = None
    width_ns: float | None = None


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str


@dataclass(frozen=True)
class Mode:
    """One constraint mode: its pass rule, what a probe of it measures and how its search runs.

    ``probe`` and ``reference`` name the fields the rule reads. Every probe must also carry a
    finite offset_ns and level_v, read or not. Fields in ``unmoved`` can be None in a probe
    whose output did not move (for gate_hold, one that made a runt), and that probe fails.
    ``rising`` is the only output direction the mode accepts, or None when both are accepted.

    ``keeps`` marks a mode whose output starts at the value it must keep, so the prefix leaves it there
    rather than at the other rail.

    ``timed_from`` is the input edge ("related" or "constrained") that the timed delay starts
    from. ``shared_along`` names the index whose ramp cannot move the reference where that index's edge
    comes second, after the timed delay: a hold's far D edge, which the reference probe leaves out, or
    the clock edge that closes a latch after D to Q. There one reference probe serves every point of a
    line along it; where that edge comes first, each point takes its own. ``stepped`` modes take model
    steps on the timed delay, the others bisect. ``measures`` gives the deck lines of a probe, or None
    for a mode whose cell is not characterised yet.
    """
    mode: str
    output: str
    timed: str | None
    probe: tuple[str, ...]
    reference: tuple[str, ...]
    unmoved: tuple[str, ...]
    rising: bool | None
    rule: Callable[["Mode", Probe, Reference, float, bool], Verdict]
    timed_from: str | None = None
    shared_along: str | None = None
    stepped: bool = False
    measures: Callable | None = None
    keeps: bool = False

    @property
    def needs_reference(self):
        return bool(self.reference)

    def reference_line(self, i, j, related_first):
        """The key of the reference probe that serves point (i, j), or None."""
        if not self.needs_reference:
            return None
        second = "index_2" if related_first else "index_1"
        if self.shared_along != second:
            return ("point", i, j)
        return ("row", i) if second == "index_2" else ("column", j)

    def __call__(self, probe, reference, vdd, rising):
        if not isinstance(probe, Probe):
            raise CriterionError(f"{self.mode}: probe is {type(probe).__name__}, not a Probe")
        if not isinstance(reference, Reference):
            raise CriterionError(f"{self.mode}: reference is {type(reference).__name__}, not a Reference")

        vdd = _number(self.mode, "vdd", vdd)
        if vdd <= 0:
            raise CriterionError(f"{self.mode}: vdd is {vdd:g} V, not a positive supply")
        if not isinstance(rising, (bool, np.bool_)):
            raise CriterionError(f"{self.mode}: rising is {rising!r}, not a bool")
        rising = bool(rising)
        if self.rising is not None and rising != self.rising:
            raise CriterionError(f"{self.mode}: rising is {rising}, but {self.output} of this mode "
                                 f"must end {'high' if self.rising else 'low'}")

        # probe fields
        values = {}
        for name in dict.fromkeys(("offset_ns", "level_v") + self.probe):
            value = getattr(probe, name)
            if value is None:
                if name in self.unmoved:
                    continue
                raise CriterionError(f"{self.mode}: probe {name} is missing")
            value = _number(self.mode, f"probe {name}", value)
            if name in ("delay_ns", "width_ns") and value < 0:
                raise CriterionError(f"{self.mode}: probe {name} is {value:g} ns, below zero")
            values[name] = value
        probe = replace(probe, **values)

        # reference fields
        values = {}
        for name in self.reference:
            value = getattr(reference, name)
            if value is None:
                raise CriterionError(f"{self.mode}: reference {name} is missing, "
                                     f"so the reference probe did not move")
            value = _number(self.mode, f"reference {name}", value)
            if value <= 0:
                raise CriterionError(f"{self.mode}: reference {name} is {value:g} ns, "
                                     f"so the reference probe did not move")
            values[name] = value
        reference = replace(reference, **values)

        return self.rule(self, probe, reference, vdd, rising)


def _number(mode, name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise CriterionError(f"{mode}: {name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise CriterionError(f"{mode}: {name} is {value}, not a finite number")
    return value


def _present(criterion, probe, name):
    value = getattr(probe, name)
    if value is None:
        raise CriterionError(f"{criterion.mode}: probe {name} is missing")
    return value


def _at_most(value, bound):
    return value <= bound + abs(bound) * SLACK


def _at_least(value, bound):
    return value >= bound - abs(bound) * SLACK


def _percent(change):
    # one decimal reads 10.01 % as the limit itself, so a value that close gets three
    text = f"{abs(change) * 100:.1f}"
    if text == f"{PUSH_OUT * 100:.1f}" and not math.isclose(abs(change), PUSH_OUT, rel_tol=1e-6):
        text = f"{abs(change) * 100:.3f}"
    return text


def _final_level(criterion, level, vdd, rising):
    """A failed Verdict when the output ends short of the new value, else None."""
    if rising and not _at_least(level, HIGH * vdd):
        return Verdict(False, f"{criterion.output} ends at {level:.2f} V, short of {HIGH * vdd:.2f} V")
    if not rising and not _at_most(level, LOW * vdd):
        return Verdict(False, f"{criterion.output} ends at {level:.2f} V, above {LOW * vdd:.2f} V")
    return None


def _push_out(criterion, delay, reference):
    if delay is None:
        return Verdict(False, f"{criterion.output} makes no 50 % crossing toward the new value")
    change = delay / reference - 1
    side = "above" if change >= 0 else "below"
    reason = f"{criterion.timed} {delay:.3f} ns is {_percent(change)} % {side} {reference:.3f} ns"
    if _at_most(delay, reference * (1 + PUSH_OUT)):
        return Verdict(True, reason)
    return Verdict(False, f"{reason}, past the {PUSH_OUT * 100:g} % limit")


# rules

def _stored_in_time(criterion, probe, reference, vdd, rising):
    """flop and latch: new value at the end, delay at most 10 % above the reference."""
    missed = _final_level(criterion, probe.level_v, vdd, rising)
    if missed:
        return missed
    return _push_out(criterion, probe.delay_ns, reference.delay_ns)


def _stored(criterion, probe, reference, vdd, rising):
    missed = _final_level(criterion, probe.level_v, vdd, rising)
    if missed:
        return missed
    bound = HIGH * vdd if rising else LOW * vdd
    return Verdict(True, f"{criterion.output} ends at {probe.level_v:.2f} V, past {bound:.2f} V")


def _stays_low(criterion, probe, reference, vdd, rising):
    bound = LOW * vdd
    if not _at_least(probe.high_v, bound):
        return Verdict(True, f"{criterion.output} peaks at {probe.high_v:.2f} V, below {bound:.2f} V")
    return Verdict(False, f"{criterion.output} peaks at {probe.high_v:.2f} V, not below {bound:.2f} V")


def _pulse_in_time(criterion, probe, reference, vdd, rising):
    bound = HIGH * vdd
    if not _at_least(probe.high_v, bound):
        return Verdict(False, f"{criterion.output} peaks at {probe.high_v:.2f} V, short of {bound:.2f} V")
    return _push_out(criterion, probe.delay_ns, reference.delay_ns)


def _within(criterion, name, value, reference):
    change = value / reference - 1
    side = "longer" if change >= 0 else "shorter"
    reason = f"{name} {value:.3f} ns is {_percent(change)} % {side} than {reference:.3f} ns"
    if _at_most(abs(value - reference), PUSH_OUT * reference):
        return Verdict(True, reason)
    return Verdict(False, f"{reason}, past the {PUSH_OUT * 100:g} % limit")


def _full_pulse(criterion, probe, reference, vdd, rising):
    """gate_hold: GCLK reaches 90 % of VDD and stays there until CLK falls, and both CLK to GCLK and the GCLK
    width are within 10 % of their values at a large offset."""
    bound = HIGH * vdd
    if not _at_least(probe.high_v, bound):
        return Verdict(False, f"{criterion.output} peaks at {probe.high_v:.2f} V, short of {bound:.2f} V")

    low = _present(criterion, probe, "low_v")
    width = _present(criterion, probe, "width_ns")
    delay = _present(criterion, probe, "delay_ns")
    if not _at_least(low, bound):
        return Verdict(False, f"{criterion.output} sags to {low:.2f} V before CLK falls, "
                              f"below {bound:.2f} V")

    # a late edge can leave the width nearly whole, so the delay is judged on its own
    timed = _within(criterion, criterion.timed, delay, reference.delay_ns)
    if not timed.passed:
        return timed
    sized = _within(criterion, f"{criterion.output} width", width, reference.width_ns)
    if not sized.passed:
        return sized
    return Verdict(True, f"{timed.reason}; {sized.reason}")


# deck lines of a probe
#
# Each takes the probe's Lines and returns the control lines that follow its transient. They set
# lev, pre and moved, the timed delay dqt in ticks with hasd when the mode times one, and the
# verdict ok.

TICKS_PER_SECOND = 1e13


def _level_lines(lines):
    vdd = lines.vdd
    out = [f"meas tran lev find v({lines.output}) at=$&tend",
           f"meas tran pre find v({lines.output}) at={lines.start_s:.6g}",
           "let moved = 0"]
    if lines.rising:
        out += [f"if lev >= {HIGH * vdd:.6g}", "  let moved = 1", "end"]
    else:
        out += [f"if lev <= {LOW * vdd:.6g}", "  let moved = 1", "end"]
    return out


def _timed_lines(lines):
    direction = "rise" if lines.rising else "fall"
    return ["let hasd = 0", "let dqt = 0", "if moved > 0.5",
            f"  meas tran tq when v({lines.output})={0.5 * lines.vdd:.6g} {direction}=last",
            f"  let dqt = floor((tq - ({lines.timed}))*{TICKS_PER_SECOND:g} + 0.5)",
            "  let hasd = 1", "end"]


def _stored_in_time_lines(lines):
    out = _level_lines(lines) + _timed_lines(lines)
    if lines.reference:
        return out + ["let ok = moved"]
    return out + ["let ok = 0", "if moved > 0.5",
                  f"  if dqt <= {1 + PUSH_OUT:.6g}*ref", "    let ok = 1", "  end", "end"]


def _stored_lines(lines):
    return _level_lines(lines) + ["let ok = moved"]


def _peak_lines(lines):
    return _level_lines(lines) + [
        f"meas tran top max v({lines.output}) from={lines.start_s:.6g} to=$&tend",
        "let ok = 0",
        f"if top < {LOW * lines.vdd:.6g}",
        "  let ok = 1",
        "end"]


# removal and gate_disable read only the greatest level over the watch window. The probe can run
# past the next CLK edge, where Q captures D = 1 and GCLK pulses, so level_v is not read.
MODES = {mode.mode: mode for mode in (
    Mode("flop", "Q", "CLK to Q", rising=None, rule=_stored_in_time,
         probe=("level_v", "delay_ns"), unmoved=("delay_ns",), reference=("delay_ns",),
         timed_from="related", shared_along="index_2", stepped=True, measures=_stored_in_time_lines),
    Mode("removal", "Q", None, rising=False, rule=_stays_low,
         probe=("high_v",), unmoved=(), reference=(), measures=_peak_lines, keeps=True),
    Mode("latch", "Q", "D to Q", rising=None, rule=_stored_in_time,
         probe=("level_v", "delay_ns"), unmoved=("delay_ns",), reference=("delay_ns",),
         timed_from="constrained", shared_along="index_1", stepped=True),
    Mode("gate_enable", "GCLK", "CLK to GCLK", rising=True, rule=_pulse_in_time,
         probe=("high_v", "delay_ns"), unmoved=("delay_ns",), reference=("delay_ns",),
         timed_from="related", shared_along="index_2", stepped=True),
    Mode("gate_hold", "GCLK", "CLK to GCLK", rising=True, rule=_full_pulse,
         probe=("high_v", "low_v", "width_ns", "delay_ns"), unmoved=("low_v", "width_ns", "delay_ns"),
         reference=("delay_ns", "width_ns"), timed_from="related", shared_along="index_2"),
    Mode("gate_disable", "GCLK", None, rising=False, rule=_stays_low,
         probe=("high_v",), unmoved=(), reference=(), keeps=True),
    Mode("pulse", "Q", None, rising=None, rule=_stored,
         probe=("level_v",), unmoved=(), reference=(), measures=_stored_lines),
)}


def get(mode):
    found = MODES.get(mode) if isinstance(mode, str) else None
    if found is None:
        raise CriterionError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    return found


def judge(mode, probe, reference, vdd, rising):
    return get(mode)(probe, reference, vdd, rising)


def passes(mode, probe, reference, vdd, rising):
    return judge(mode, probe, reference, vdd, rising).passed


# records

def _loaded(name, value):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CriterionError(f"record {name} is {value!r}, not a number")
    return float(value)


def from_record(record):
    """(Probe, Reference) of one JSON probe record. Missing optional keys are None."""
    probe_keys = [field.name for field in fields(Probe)]
    reference_keys = [field.name for field in fields(Reference)]
    if not isinstance(record, dict):
        raise CriterionError(f"record is {type(record).__name__}, not an object")
    unknown = sorted(set(record) - set(probe_keys) - {"reference"})
    if unknown:
        raise CriterionError(f"record has unknown keys {', '.join(unknown)}")
    for key in ("offset_ns", "level_v"):
        if record.get(key) is None:
            raise CriterionError(f"record {key} is missing")

    stored = record.get("reference")
    if stored is None:
        stored = {}
    if not isinstance(stored, dict):
        raise CriterionError(f"record reference is {type(stored).__name__}, not an object")
    unknown = sorted(set(stored) - set(reference_keys))
    if unknown:
        raise CriterionError(f"record reference has unknown keys {', '.join(unknown)}")

    probe = Probe(**{key: _loaded(key, record.get(key)) for key in probe_keys})
    reference = Reference(**{key: _loaded(f"reference {key}", stored.get(key)) for key in reference_keys})
    return probe, reference
