import json
import math
from pathlib import Path

from . import constraints, effort, names, tables

CONSTRAINT_KEYS = ("pin", "related_pin", "timing_type", "mode")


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
    constraints = model.get("constraints", [])
    if not isinstance(constraints, list):
        raise CheckError(f"{path}: constraints is not a list")
    for number, entry in enumerate(constraints):
        if not isinstance(entry, dict):
            raise CheckError(f"{path}: constraint {number} is not an object")
        for key in CONSTRAINT_KEYS:
            if not isinstance(entry.get(key), str):
                raise CheckError(f"{path}: constraint {number} has no {key}")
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
        try:
            row = effort.row_from_record(rows[i], f"{path}: {name} row {i}")
        except effort.FitError as error:
            raise CheckError(str(error)) from None
        for j, load in enumerate(loads):
            value = float(row(load / c_in, tau))
            if not math.isclose(value, written[i][j], rel_tol=1e-6, abs_tol=1e-9):
                raise CheckError(f"{path}: {name} entry ({slew} ns, {load} pF) is {written[i][j]}, "
                                 f"its row model gives {value}")
            points.append(((slew, load), value, measured[i][j]))
    return points


def held_tables(arc, path):
    """The delay tables of one arc of a model file, refusing a half pair."""
    try:
        return tables.arc_tables(arc, f"{path}: {arc.get('related_pin')} to {arc.get('pin')}")
    except tables.TableError as error:
        raise CheckError(str(error)) from None


def model_files(models):
    files = sorted(Path(models).rglob("*.json"))
    if not files:
        raise CheckError(f"{models}: no model files")
    return files


def left_out_listed(model, listed, pending, failures, out):
    """A left-out arc must stand in the pending list."""
    for arc in model["left_out"]:
        key = arc_key(model["cell"], model["corner"]["name"], arc)
        if key in listed:
            out(f"left out and listed: {key} {arc.get('reason', '')}")
        else:
            failures.append(f"{key} is left out but not in {pending}")
            out(f"FAIL {key} is left out but not in {pending}")


def fits(models, pending, out=print):
    listed = pending_keys(pending)
    failures = []
    for path in model_files(models):
        model = load_model(path)
        cell, corner, tau = model["cell"], model["corner"]["name"], model["tau_ns"]
        for arc in model["arcs"]:
            for name in held_tables(arc, path):
                ratio, (slew, load), value, measured = effort.worst(table_points(arc, name, tau, path))
                text = (f"{cell} {arc['related_pin']} to {arc['pin']} {name} {corner}: worst at slew {slew} ns, "
                        f"load {load} pF, row model {value:.5f} ns against {measured:.5f} ns "
                        f"({effort.error_pct(value, measured):+.2f}%)")
                if ratio > 1.0:
                    failures.append(text)
                    out("FAIL " + text)
                else:
                    out("pass " + text)
        left_out_listed(model, listed, pending, failures, out)
    out(f"{len(failures)} failed")
    return failures


def _timing_groups(path):
    """Each timing group of a Liberty fragment with its (related_pin, pin, timing_type)."""
    from . import liberty
    try:
        cell = liberty.read_library(path)
    except liberty.LibertyError as error:
        raise CheckError(str(error)) from None
    for pin in cell.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            yield (str(timing.get("related_pin")).strip('"'), pin_name,
                   str(timing.get("timing_type")).strip('"')), timing


def _read_tables(timing, table_names, path, where, pulse=False):
    """The index and the values of each table of a timing group that it holds, refusing a group given twice and
    tables whose indices differ; a pulse width's index_2 is None and its values one list."""
    entry = {}
    for name in table_names:
        groups = timing.get_groups(name)
        if not groups:
            continue
        if len(groups) != 1:
            raise CheckError(f"{path}: {where} has {len(groups)} {name} groups")
        group = groups[0]
        try:
            index = (list(map(float, group.get_array("index_1").flatten())),
                     None if pulse else list(map(float, group.get_array("index_2").flatten())))
            values = group.get_array("values")
            values = list(map(float, values.flatten())) if pulse else values.tolist()
        except Exception as error:
            raise CheckError(f"{path}: {where} {name} does not read: {error}") from None
        entry.setdefault("index", index)
        if entry["index"] != index:
            raise CheckError(f"{path}: {where} tables have different indices")
        entry[name] = values
    return entry


def fragment_tables(path, arc_keys):
    """Index and tables of each (related_pin, pin, timing_type) timing group in a Liberty fragment."""
    found = {}
    for key, timing in _timing_groups(path):
        if any(timing.get_groups(name) for name in names.CONSTRAINT_TABLES) or key not in arc_keys:
            continue
        entry = _read_tables(timing, names.TABLES, path, f"{key[0]} to {key[1]}")
        if "index" not in entry:
            raise CheckError(f"{path}: {key[0]} to {key[1]} has no delay table")
        found[key] = entry
    return found


def _stored_by_label(stored, expected, values, name):
    """The stored held-out points by label, each with its `values` object, refusing a set whose labels are not
    those of the expected points."""
    by_label = {}
    for entry in stored if isinstance(stored, list) else [stored]:
        if not isinstance(entry, dict) or "label" not in entry or not isinstance(entry.get(values), dict):
            raise CheckError(f"{name}: garbled held-out point {entry}")
        by_label[entry["label"]] = entry
    wanted = {point.label for point in expected}
    if set(by_label) != wanted:
        missing = sorted(wanted - set(by_label)) or sorted(set(by_label) - wanted)
        raise CheckError(f"{name}: held-out points do not match the index ({missing[0]})")
    return by_label


def heldout_records(arc, path):
    """Held-out points of an arc as tables.Point and their measured values, refusing a partial set."""
    name = f"{path}: {arc.get('related_pin')} to {arc.get('pin')}"
    try:
        stored = arc["heldout"]["points"]
        expected = tables.heldout_points(arc["index_1"], arc["index_2"])
    except (KeyError, TypeError) as error:
        raise CheckError(f"{name}: missing {error}") from None
    except tables.TableError as error:
        raise CheckError(f"{name}: {error}") from None
    by_label = _stored_by_label(stored, expected, "measured", name)
    measured = {}
    for point in expected:
        entry = by_label[point.label]
        if not (math.isclose(entry.get("slew", math.nan), point.slew, rel_tol=1e-9)
                and math.isclose(entry.get("load", math.nan), point.load, rel_tol=1e-9)):
            raise CheckError(f"{name}: held-out point {point.label} is not at ({point.slew}, {point.load})")
        measured[point.label] = entry["measured"]
    return expected, measured


def constraint_key(cell, corner, entry, table):
    return (f"nuance:constraint:{cell}/{corner}/{entry['related_pin']}-{entry['pin']}/{entry['timing_type']}/"
            f"{table}")


def fragment_constraints(path):
    """Index and tables of each (related_pin, pin, timing_type) constraint group in a Liberty fragment; a pulse
    width's index_2 is None."""
    found = {}
    for key, timing in _timing_groups(path):
        if not any(timing.get_groups(name) for name in names.CONSTRAINT_TABLES):
            continue
        if key in found:
            raise CheckError(f"{path}: {key[0]} to {key[1]} {key[2]} is written twice")
        found[key] = _read_tables(timing, names.CONSTRAINT_TABLES, path, f"{key[0]} to {key[1]} {key[2]}",
                                  pulse=key[2] == "min_pulse_width")
    return found


def constraint_heldout(entry, path):
    """Held-out points of a constraint group, and the searched value and failing end of each table there,
    refusing a set that does not match the group's index."""
    name = f"{path}: constraint {entry.get('related_pin')} to {entry.get('pin')} {entry.get('timing_type')}"
    try:
        stored = entry["heldout"]["points"]
        expected = constraints.heldout_points(entry["index_1"], entry.get("index_2"))
    except (KeyError, TypeError) as error:
        raise CheckError(f"{name}: missing {error}") from None
    except constraints.ConstraintError as error:
        raise CheckError(f"{name}: {error}") from None
    by_label = _stored_by_label(stored, expected, "searched", name)
    searched = {}
    low = {}
    for point in expected:
        stored_point = by_label[point.label]
        at = (stored_point.get("related", math.nan), stored_point.get("constrained"))
        if not (math.isclose(at[0], point.related, rel_tol=1e-9)
                and (at[1] is None) == (point.constrained is None)
                and (point.constrained is None or math.isclose(at[1], point.constrained, rel_tol=1e-9))):
            raise CheckError(f"{name}: held-out point {point.label} is not at ({point.related}, "
                             f"{point.constrained})")
        searched[point.label] = stored_point["searched"]
        if not isinstance(stored_point.get("low"), dict):
            raise CheckError(f"{name}: held-out point {point.label} has no failing ends")
        low[point.label] = stored_point["low"]
    return expected, searched, low


def unseen_constraints(model, path, fragment, listed, pending, failures, out):
    """Every held-out point of every constraint table against the written Liberty table, read as OpenSTA reads
    it; a table left out must be listed in the pending list and absent from the fragment."""
    cell, corner = model["cell"], model["corner"]["name"]
    written = fragment_constraints(fragment)
    for entry in model.get("constraints", []):
        key = (entry["related_pin"], entry["pin"], entry["timing_type"])
        where = f"{cell} {key[0]} to {key[1]} {key[2]}"
        held = [name for name in names.CONSTRAINT_TABLES if entry.get(name) is not None]
        left_out = entry.get("left_out", {})
        if not isinstance(left_out, dict) or any(name not in held for name in left_out):
            raise CheckError(f"{path}: {where}: garbled left_out {left_out!r}")
        group = written.get(key, {})
        for name in left_out:
            row = constraint_key(cell, corner, entry, name)
            if name in group:
                failures.append(f"{row} is left out but written in {fragment}")
                out(f"FAIL {row} is left out but written in {fragment}")
            elif row in listed:
                out(f"left out and listed: {row} {left_out[name]}")
            else:
                failures.append(f"{row} is left out but not in {pending}")
                out(f"FAIL {row} is left out but not in {pending}")
        kept = [name for name in held if name not in left_out]
        found = [name for name in names.CONSTRAINT_TABLES if name in group]
        if found != kept:
            raise CheckError(f"{fragment}: {where} holds {', '.join(found) or 'no table'}, {path} writes "
                             f"{', '.join(kept) or 'no table'}")
        if not kept:
            continue
        index_1, index_2 = group["index"]
        model_index = (entry["index_1"], entry.get("index_2"))
        if not (len(index_1) == len(model_index[0]) and (index_2 is None) == (model_index[1] is None)
                and all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(index_1, model_index[0]))
                and (index_2 is None or (len(index_2) == len(model_index[1]) and
                                         all(math.isclose(a, b, rel_tol=1e-6)
                                             for a, b in zip(index_2, model_index[1]))))):
            raise CheckError(f"{fragment}: {where} index differs from {path}")
        points, searched, low = constraint_heldout(entry, path)
        try:
            _, worst = constraints.judge_heldout(points, {name: group[name] for name in kept}, index_1, index_2,
                                                 searched, low)
        except constraints.ConstraintError as error:
            raise CheckError(f"{path}: {where}: {error}") from None
        for name in kept:
            item = worst[name]
            at = f"related {item['related']:.6g} ns" + ("" if item["constrained"] is None else
                                                         f", constrained {item['constrained']:.6g} ns")
            text = (f"{where} {name} {corner}: worst of {len(points)} held-out points at {item['label']} ({at}), "
                    f"Liberty {item['liberty']:.5f} ns against ngspice {item['judged']:.5f} ns, the end of the "
                    f"search's last bracket ({item['low']:.5f}, {item['searched']:.5f}] ns further from it "
                    f"({item['error_ns'] * 1000:+.2f} ps, bound {item['bound_ns'] * 1000:.2f} ps)")
            if item["ratio"] > 1.0:
                failures.append(text)
                out("FAIL " + text)
            else:
                out("pass " + text)


def unseen(models, lib, pending, out=print):
    """Every held-out point against the written Liberty table, bilinear as OpenSTA interpolates."""
    listed = pending_keys(pending)
    failures = []
    for path in model_files(models):
        model = load_model(path)
        cell, corner = model["cell"], model["corner"]["name"]
        view = model.get("view", path.parent.parent.name)
        fragment = Path(lib) / view / corner / f"{cell}.lib"
        if not fragment.is_file():
            raise CheckError(f"{fragment}: no fragment for {path}")
        keys = {(arc["related_pin"], arc["pin"], arc["timing_type"]) for arc in model["arcs"] + model["left_out"]}
        written = fragment_tables(fragment, keys)
        for arc in model["left_out"]:
            if (arc["related_pin"], arc["pin"], arc["timing_type"]) in written:
                key = arc_key(cell, corner, arc)
                failures.append(f"{key} is left out but written in {fragment}")
                out(f"FAIL {key} is left out but written in {fragment}")
        left_out_listed(model, listed, pending, failures, out)
        for arc in model["arcs"]:
            tables_key = (arc["related_pin"], arc["pin"], arc["timing_type"])
            if tables_key not in written:
                raise CheckError(f"{fragment}: no {arc['related_pin']} to {arc['pin']} timing group")
            entry = written[tables_key]
            index_1, index_2 = entry["index"]
            if not (len(index_1) == len(arc["index_1"]) and len(index_2) == len(arc["index_2"])
                    and all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(index_1 + index_2,
                                                                             arc["index_1"] + arc["index_2"]))):
                raise CheckError(f"{fragment}: {arc['related_pin']} to {arc['pin']} index differs from {path}")
            held = held_tables(arc, path)
            found = [name for name in names.TABLES if name in entry]
            if found != held:
                raise CheckError(f"{fragment}: {arc['related_pin']} to {arc['pin']} holds {', '.join(found)}, "
                                 f"{path} holds {', '.join(held)}")
            points, measured = heldout_records(arc, path)
            try:
                _, worst = tables.judge(points, {name: entry[name] for name in held}, index_1, index_2, measured)
            except (tables.TableError, effort.FitError) as error:
                raise CheckError(f"{path}: {arc['related_pin']} to {arc['pin']}: {error}") from None
            for name in held:
                item = worst[name]
                text = (f"{cell} {arc['related_pin']} to {arc['pin']} {name} {corner}: worst of {len(points)} "
                        f"held-out points at {item['label']} (slew {item['slew']:.6g} ns, load {item['load']:.6g} pF), "
                        f"Liberty {item['liberty']:.5f} ns against ngspice {item['measured']:.5f} ns "
                        f"({item['error_pct']:+.2f}%, {item['error_ns'] * 1000:+.2f} ps)")
                if item["ratio"] > 1.0:
                    failures.append(text)
                    out("FAIL " + text)
                else:
                    out("pass " + text)
        unseen_constraints(model, path, fragment, listed, pending, failures, out)
    out(f"{len(failures)} failed")
    return failures


ACCURACY_CHECKS = ("reference", "arcs")
ACCURACY_ROWS = ("nuance:unseen", "nuance:paths", "nuance:kit-median")
# own checks that exist; a nuance:checks:NAME row only stands for a check not written yet
BUILT_CHECKS = ("fits", "unseen", "playback", "pending")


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
