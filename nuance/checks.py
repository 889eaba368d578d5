import json
import math
from pathlib import Path

from . import effort

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CheckError(RuntimeError):
    pass


def arc_key(cell, corner, arc):
    return f"nuance:arc:{cell}/{corner}/{arc['related_pin']}-{arc['pin']}"


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: pending list not found")
    keys = set()
    for line in path.read_text().splitlines():
        text = line.split("#", 1)[0].strip()
        if text:
            keys.add(text.split()[0])
    return keys


def load_model(path):
    try:
        model = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"{path}: {error}") from None
    for key in ("cell", "corner", "tau_ns", "arcs", "left_out"):
        if key not in model:
            raise CheckError(f"{path}: no {key}")
    return model


def table_points(arc, name, tau, path):
    """(label, model, measured) for every index point of one table of one arc."""
    try:
        fit = arc["fit"]
        c_in = fit["c_in"]
        stored = fit["tables"][name]
        measured = stored["measured"]
        rows = stored["rows"]
        written = arc[name]
        slews, loads = arc["index_1"], arc["index_2"]
    except (KeyError, TypeError) as error:
        raise CheckError(f"{path}: {arc.get('related_pin')} to {arc.get('pin')} {name}: missing {error}") from None
    if len(measured) != len(slews) or len(rows) != len(slews) or len(written) != len(slews):
        raise CheckError(f"{path}: {name} has {len(measured)} rows for {len(slews)} slews")
    points = []
    for i, slew in enumerate(slews):
        if len(measured[i]) != len(loads) or len(written[i]) != len(loads):
            raise CheckError(f"{path}: {name} row {i} has the wrong length")
        row = effort.Row(rows[i]["p"], rows[i]["g"], rows[i]["c"])
        for j, load in enumerate(loads):
            value = float(row(load / c_in, tau))
            if not math.isclose(value, written[i][j], rel_tol=1e-6, abs_tol=1e-9):
                raise CheckError(f"{path}: {name} entry ({slew} ns, {load} pF) is {written[i][j]}, "
                                 f"its row model gives {value}")
            points.append(((slew, load), value, measured[i][j]))
    return points


def fits(models, pending, out=print):
    files = sorted(Path(models).rglob("*.json"))
    if not files:
        raise CheckError(f"{models}: no model files")
    listed = pending_keys(pending)
    failures = []
    for path in files:
        model = load_model(path)
        cell, corner, tau = model["cell"], model["corner"]["name"], model["tau_ns"]
        for arc in model["arcs"]:
            for name in TABLES:
                ratio, (slew, load), value, measured = effort.worst(table_points(arc, name, tau, path))
                text = (f"{cell} {arc['related_pin']} to {arc['pin']} {name} {corner}: worst at slew {slew} ns, "
                        f"load {load} pF, row model {value:.5f} ns against {measured:.5f} ns "
                        f"({effort.error_pct(value, measured):+.2f}%)")
                if ratio > 1.0:
                    failures.append(text)
                    out("FAIL " + text)
                else:
                    out("pass " + text)
        for arc in model["left_out"]:
            key = arc_key(cell, corner, arc)
            if key in listed:
                out(f"left out and listed: {key} {arc.get('reason', '')}")
            else:
                failures.append(f"{key} is left out but not in {pending}")
                out(f"FAIL {key} is left out but not in {pending}")
    out(f"{len(failures)} failed")
    return failures


ACCURACY_CHECKS = ("reference", "arcs")
ACCURACY_ROWS = ("nuance:unseen", "nuance:paths", "nuance:kit-median")
# own checks that exist; a nuance:checks:NAME row only stands for a check not written yet
BUILT_CHECKS = ("fits", "pending")


def pending_rows(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: pending list not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split(None, 1)
        if len(words) < 2:
            raise CheckError(f"{path}:{number}: row {words[0]} gives no reason")
        rows.append((number, words[0], words[1]))
    return rows


def accuracy_rows(path):
    """Rows that would let a missed accuracy figure stand; a 'tool:' reason does not excuse them."""
    found = []
    for number, key, reason in pending_rows(path):
        parts = key.split(":")
        if key.startswith("nuance:checks:"):
            if parts[2] in BUILT_CHECKS or parts[2] in ACCURACY_CHECKS:
                found.append((number, key, reason))
        elif key.startswith("nuance:"):
            if any(key == prefix or key.startswith(prefix + ":") for prefix in ACCURACY_ROWS):
                found.append((number, key, reason))
        elif len(parts) >= 2 and parts[1] in ACCURACY_CHECKS:
            found.append((number, key, reason))
    return found


def pending_gate(path, out=print):
    rows = pending_rows(path)
    for number, key, reason in rows:
        out(f"{key}  {reason}")
    found = accuracy_rows(path)
    for number, key, reason in found:
        out(f"FAIL {path}:{number}: {key} names an accuracy check, which may not stand on the pending list")
    out(f"{len(rows)} pending rows, {len(found)} naming an accuracy check")
    return found
