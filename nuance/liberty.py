import json
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import corners as corners_module
from . import kit, names, tables
from .corners import Corner


class LibertyError(RuntimeError):
    pass


class InputError(LibertyError):
    """No fragments to merge: a request made before the liberty stage, not a fault of the writer."""


CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width")
TEMPLATE = re.compile(r"^nuance_(delay|constraint|pulse)_(\d+(?:x\d+)?)$")
TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "pulse": ("related_pin_transition",),
}

# the hd cells tie each primary rail to its bulk pin
RELATED_BIAS = {"VPWR": "VPB", "VGND": "VNB"}
RAILS = ("VPWR", "VGND", "VPB", "VNB")
FF_ATTRIBUTES = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
LATCH_ATTRIBUTES = ("enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
PIN_FLAGS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")
# significant digits of every number written
DIGITS = 7


def significant(value, digits=DIGITS):
    return float("%.*g" % (digits, value))


def number(value):
    """A number with DIGITS significant digits, as Liberty text."""
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"not a finite number: {value}")
    text = "%.*g" % (DIGITS, value)
    return "0" if text == "-0" else text


def _quoted(value):
    return EscapedString(str(value))


def _inline(value):
    # a quoted string inside a one-line complex attribute, e.g. voltage_map ("VPWR", 1.6):
    # the formatter breaks a complex attribute over lines when it holds an EscapedString
    return '"%s"' % value


def _corner(corner):
    return corner if isinstance(corner, Corner) else corners_module.get(corner)


def _corner_name(corner):
    return corner.name if isinstance(corner, Corner) else str(corner)


def template_name(*sizes, kind="delay"):
    return f"nuance_{kind}_" + "x".join(str(size) for size in sizes)


def template_sizes(name):
    """Kind and index sizes of a template name, or None for a name of no known kind."""
    match = TEMPLATE.match(name)
    if match is None:
        return None
    kind, sizes = match.group(1), tuple(int(size) for size in match.group(2).split("x"))
    if len(sizes) != len(TEMPLATE_VARIABLES[kind]) or 0 in sizes:
        return None
    return kind, sizes


def fragment_path(view, corner, cell, root="lib"):
    return Path(root) / view / _corner_name(corner) / f"{cell}.lib"


def merged_path(view, corner, root="build/lib"):
    name = _corner_name(corner)
    return Path(root) / view / name / f"nuance_{name}.lib"


def check_units(header):
    """Fail unless the kit header's units are the ones the models use (ns, pF, V)."""
    time_unit = str(header.attributes.get("time_unit", "")).strip().lower()
    if time_unit != "1ns":
        raise LibertyError(f"{header.path}: time_unit is {header.attributes.get('time_unit')}, models are in 1ns")
    voltage_unit = str(header.attributes.get("voltage_unit", "")).strip().lower()
    if voltage_unit != "1v":
        raise LibertyError(f"{header.path}: voltage_unit is {header.attributes.get('voltage_unit')}, not 1V")
    scale, unit = header.capacitive_load_unit
    if float(scale) != 1.0 or str(unit).strip().lower() != "pf":
        raise LibertyError(f"{header.path}: capacitive_load_unit is {scale} {unit}, models are in 1 pf")


def read_library(path):
    """Parse a Liberty file (a library or a single cell fragment) with liberty-parser."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise LibertyError(f"{path}: does not parse: {first}") from None


def read_model(path):
    path = Path(path)
    try:
        model = json.loads(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: model not found") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: model is not valid JSON: {error}") from None
    if not isinstance(model, dict):
        raise LibertyError(f"{path}: model is not a JSON object")
    for key in ("cell", "corner", "area", "pins", "pg_pins", "arcs"):
        if key not in model:
            raise LibertyError(f"{path}: model has no {key}")
    return model


def _left_out(arc, left_out):
    for entry in left_out:
        if entry.get("pin") == arc.get("pin") and entry.get("related_pin") == arc.get("related_pin") \
                and entry.get("timing_type", arc.get("timing_type")) == arc.get("timing_type"):
            return True
    return False


def written_arcs(model, path):
    left_out = model.get("left_out") or []
    for entry in left_out:
        if "pin" not in entry or "related_pin" not in entry:
            raise LibertyError(f"{path}: left_out entry without pin and related_pin: {entry}")
    return [arc for arc in model["arcs"] if not _left_out(arc, left_out)]


def _table(kind, template, indices, values):
    group = Group(kind, [_quoted(template)])
    for position, index in enumerate(indices, 1):
        group.attributes.append(Attribute(f"index_{position}", [_quoted(", ".join(number(x) for x in index))]))
    group.attributes.append(Attribute("values", [_quoted(", ".join(number(x) for x in row)) for row in values]))
    return group


def timing_group(arc):
    group = Group("timing", [], [
        Attribute("related_pin", _quoted(arc["related_pin"])),
        Attribute("timing_type", _quoted(arc["timing_type"])),
        Attribute("timing_sense", _quoted(arc["timing_sense"])),
    ])
    template = template_name(len(arc["index_1"]), len(arc["index_2"]))
    for table in tables.arc_tables(arc):
        group.groups.append(_table(table, template, (arc["index_1"], arc["index_2"]), arc[table]))
    return group


def _pg_pin(pin, names):
    name = pin["name"]
    group = Group("pg_pin", [_quoted(name)], [
        Attribute("pg_type", _quoted(pin["pg_type"])),
        Attribute("voltage_name", _quoted(name)),
    ])
    if name in RELATED_BIAS and RELATED_BIAS[name] in names:
        group.attributes.append(Attribute("related_bias_pin", _quoted(RELATED_BIAS[name])))
    return group


def _pin(pin, path):
    name = pin["name"]
    direction = pin.get("direction")
    if direction not in ("input", "output", "inout", "internal"):
        raise LibertyError(f"{path}: pin {name} has direction {direction}")
    group = Group("pin", [_quoted(name)], [Attribute("direction", _quoted(direction))])
    if pin.get("clock"):
        group.attributes.append(Attribute("clock", "true"))
    for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
        if key in pin:
            group.attributes.append(Attribute(key, number(pin[key])))
    if direction == "input" and "capacitance" not in pin:
        raise LibertyError(f"{path}: input pin {name} has no capacitance")
    if "function" in pin:
        group.attributes.append(Attribute("function", _quoted(pin["function"])))
    if "state_function" in pin:
        group.attributes.append(Attribute("state_function", _quoted(pin["state_function"])))
    for key in PIN_FLAGS:
        if pin.get(key):
            group.attributes.append(Attribute(key, "true"))
    group.attributes.append(Attribute("related_power_pin", _quoted("VPWR")))
    group.attributes.append(Attribute("related_ground_pin", _quoted("VGND")))
    return group


def _state_group(kind, state, keys, path):
    variables = state.get("variables")
    if not variables or len(variables) != 2:
        raise LibertyError(f"{path}: {kind} needs two variables")
    group = Group(kind, [_quoted(v) for v in variables])
    for key in keys:
        if key in state:
            group.attributes.append(Attribute(key, _quoted(state[key])))
    return group


def cell_group(model, path="model"):
    """The `cell` group of one model (a dict read from the model JSON)."""
    cell = model["cell"]
    group = Group("cell", [_quoted(cell)], [Attribute("area", number(model["area"]))])
    if "clock_gating_integrated_cell" in model:
        group.attributes.append(Attribute("clock_gating_integrated_cell",
                                          _quoted(model["clock_gating_integrated_cell"])))
    if "statetable" in model:
        raise LibertyError(f"{path}: statetable is not written yet")
    if "ff" in model:
        group.groups.append(_state_group("ff", model["ff"], FF_ATTRIBUTES, path))
    if "latch" in model:
        group.groups.append(_state_group("latch", model["latch"], LATCH_ATTRIBUTES, path))

    pg_names = {pin["name"] for pin in model["pg_pins"]}
    for name in ("VPWR", "VGND"):
        if name not in pg_names:
            raise LibertyError(f"{path}: no pg_pin {name}")
    for pin in sorted(model["pg_pins"], key=lambda p: p["name"]):
        group.groups.append(_pg_pin(pin, pg_names))

    pins = {}
    for pin in model["pins"]:
        pins[pin["name"]] = _pin(pin, path)
        group.groups.append(pins[pin["name"]])

    for entry in written_constraints(model, pins, path):
        pins[entry["pin"]].groups += written_group(entry)

    for arc in written_arcs(model, path):
        _check_arc(arc, path)
        if arc["pin"] not in pins or arc["related_pin"] not in pins:
            raise LibertyError(f"{path}: arc {arc['related_pin']} -> {arc['pin']} names an unknown pin")
        pins[arc["pin"]].groups.append(timing_group(arc))
    return group


def _check_arc(arc, path):
    name = f"{path}: arc {arc.get('related_pin')} -> {arc.get('pin')} ({arc.get('timing_type')})"
    for key in ("pin", "related_pin", "timing_type", "timing_sense", "index_1", "index_2"):
        if key not in arc:
            raise LibertyError(f"{name} has no {key}")
    if any(key in arc for key in names.CONSTRAINT_TABLES):
        raise LibertyError(f"{name} holds a constraint table, which belongs in constraints")
    rows, columns = len(arc["index_1"]), len(arc["index_2"])
    if rows == 0 or columns == 0:
        raise LibertyError(f"{name} has an empty index")
    try:
        held = tables.arc_tables(arc, name)
    except tables.TableError as error:
        raise LibertyError(str(error)) from None
    for table in held:
        values = arc[table]
        if len(values) != rows or any(len(row) != columns for row in values):
            raise LibertyError(f"{name}: {table} is not {rows}x{columns}")


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_constraint(entry, pins, path):
    name = f"{path}: constraint {entry.get('related_pin')} -> {entry.get('pin')} ({entry.get('timing_type')})"
    for key in ("pin", "related_pin", "timing_type", "index_1"):
        if key not in entry:
            raise LibertyError(f"{name} has no {key}")
    if entry["timing_type"] not in CONSTRAINT_TYPES:
        raise LibertyError(f"{name}: timing_type {entry['timing_type']} is not a constraint type")
    for key in ("pin", "related_pin"):
        if entry[key] not in pins:
            raise LibertyError(f"{name}: {key} {entry[key]} is not a pin of the cell")

    pulse = entry["timing_type"] == "min_pulse_width"
    if pulse and entry["pin"] != entry["related_pin"]:
        raise LibertyError(f"{name}: a pulse width must be related to its own pin")
    if pulse and "index_2" in entry:
        raise LibertyError(f"{name} has an index_2, but a pulse width table has index_1 only")
    for key in ("index_1",) if pulse else ("index_1", "index_2"):
        index = entry.get(key)
        if not isinstance(index, list) or not index or not all(_finite(x) for x in index):
            raise LibertyError(f"{name}: {key} is not a list of finite numbers")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{name}: {key} does not increase")

    if all(entry.get(table) is None for table in names.CONSTRAINT_TABLES):
        raise LibertyError(f"{name} has neither rise_constraint nor fall_constraint")
    left_out = entry.get("left_out", {})
    if not isinstance(left_out, dict) or any(entry.get(table) is None for table in left_out):
        raise LibertyError(f"{name}: left_out {left_out!r} does not name tables that the entry holds")
    rows = len(entry["index_1"])
    if pulse:
        shape, size = (1, rows), f"{rows} values"
    else:
        columns = len(entry["index_2"])
        shape, size = (rows, columns), f"{rows}x{columns}"
    for table in names.CONSTRAINT_TABLES:
        values = entry.get(table)
        if values is None:
            continue
        grid = [values] if pulse else values
        if not (isinstance(grid, list) and len(grid) == shape[0]
                and all(isinstance(row, list) and len(row) == shape[1] for row in grid)):
            raise LibertyError(f"{name}: {table} is not {size}")
        for value in (value for row in grid for value in row):
            if not _finite(value):
                raise LibertyError(f"{name}: {table} holds {value!r}, not a finite number")
            if pulse and value <= 0:
                raise LibertyError(f"{name}: {table} holds {value}, and a pulse width must be positive")


def written_constraints(model, pins, path):
    """The model's constraint entries, each checked against the pins of the cell."""
    constraints = model.get("constraints", [])
    if not isinstance(constraints, list):
        raise LibertyError(f"{path}: constraints is not a list")
    seen = set()
    for entry in constraints:
        if not isinstance(entry, dict):
            raise LibertyError(f"{path}: constraint entry is not an object: {entry!r}")
        _check_constraint(entry, pins, path)
        key = (entry["pin"], entry["related_pin"], entry["timing_type"])
        if key in seen:
            raise LibertyError(f"{path}: constraint {key[1]} -> {key[0]} ({key[2]}) is given twice")
        seen.add(key)
    return constraints


def constraint_group(entry):
    group = Group("timing", [], [
        Attribute("related_pin", _quoted(entry["related_pin"])),
        Attribute("timing_type", _quoted(entry["timing_type"])),
    ])
    if entry["timing_type"] == "min_pulse_width":
        indices = (entry["index_1"],)
        template = template_name(len(entry["index_1"]), kind="pulse")
    else:
        indices = (entry["index_1"], entry["index_2"])
        template = template_name(len(entry["index_1"]), len(entry["index_2"]), kind="constraint")
    for table in names.CONSTRAINT_TABLES:
        if entry.get(table) is not None and table not in entry.get("left_out", {}):
            values = [entry[table]] if len(indices) == 1 else entry[table]
            group.groups.append(_table(table, template, indices, values))
    return group


def written_group(entry):
    """The timing group of a constraint entry, or none where every table it holds is left out."""
    if all(entry.get(table) is None or table in entry.get("left_out", {}) for table in names.CONSTRAINT_TABLES):
        return []
    return [constraint_group(entry)]


def _comment(command):
    return "/* written by: %s */" % str(command).replace("*/", "* /")


def _write(out_path, text):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    partial = out_path.with_name(out_path.name + ".partial")
    partial.write_text(text)
    partial.replace(out_path)
    return out_path


def write_fragment(model_path, header, out_path, command):
    """Write the one-cell Liberty fragment of a model file; returns out_path."""
    check_units(header)
    model = read_model(model_path)
    kit_table = model["corner"].get("kit_table") if isinstance(model["corner"], dict) else None
    if kit_table and header.library != f"sky130_fd_sc_hd__{kit_table}":
        raise LibertyError(f"{model_path}: model's kit table is {kit_table}, header is from {header.library}")
    group = cell_group(model, model_path)
    text = _comment(command) + "\n" + str(group) + "\n"
    return _write(out_path, text)


def _templates_used(cell, path):
    used = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if not table.args:
                    raise LibertyError(f"{path}: {table.group_name} has no template")
                name = str(table.args[0]).strip('"')
                found = template_sizes(name)
                if found is None:
                    raise LibertyError(f"{path}: unknown template {name}")
                kind, wanted = found
                if (kind == "delay") != (table.group_name in names.TABLES):
                    raise LibertyError(f"{path}: {table.group_name} uses the {kind} template {name}")
                sizes = tuple(len(table.get_array(key).flatten()) for key in ("index_1", "index_2")
                              if table.get(key) is not None)
                if sizes != wanted:
                    raise LibertyError(f"{path}: {table.group_name} indices {sizes} do not fit {name}")
                used[name] = sizes
    return used


def write_header(header, corner, templates):
    """The library group (without cells) of the merged library of `corner`.

    `templates` are the template names the fragments use (nuance_delay_RxC, nuance_constraint_RxC
    and nuance_pulse_R)."""
    check_units(header)
    corner = _corner(corner)
    name = corner.name
    a = header.attributes
    library = Group("library", [_quoted(f"nuance_{name}")])
    attributes = [
        ("delay_model", a["delay_model"]),
        ("time_unit", _quoted(a["time_unit"])),
        ("voltage_unit", _quoted(a["voltage_unit"])),
        ("current_unit", _quoted(a["current_unit"])),
        ("pulling_resistance_unit", _quoted(a["pulling_resistance_unit"])),
        ("leakage_power_unit", _quoted(a["leakage_power_unit"])),
        ("capacitive_load_unit", [number(header.capacitive_load_unit[0]),
                                  _inline(header.capacitive_load_unit[1])]),
    ]
    for key in kit.HEADER_ATTRIBUTES:
        if key.endswith(("_pct_rise", "_pct_fall")) or key in ("slew_derate_from_library", "default_max_transition"):
            attributes.append((key, number(a[key])))
    attributes += [
        ("nom_process", number(1.0)),
        ("nom_voltage", number(corner.vdd)),
        ("nom_temperature", number(corner.temp)),
        ("default_operating_conditions", _quoted(name)),
    ]
    for key, value in attributes:
        library.attributes.append(Attribute(key, value))
    for rail in RAILS:
        voltage = corner.vdd if rail in ("VPWR", "VPB") else 0.0
        library.attributes.append(Attribute("voltage_map", [_inline(rail), number(voltage)]))

    library.groups.append(Group("operating_conditions", [_quoted(name)], [
        Attribute("process", number(1.0)),
        Attribute("voltage", number(corner.vdd)),
        Attribute("temperature", number(corner.temp)),
        Attribute("tree_type", _quoted("balanced_tree")),
    ]))
    for template in sorted(set(templates)):
        found = template_sizes(template)
        if found is None:
            raise LibertyError(f"unknown template {template}")
        kind, sizes = found
        group = Group("lu_table_template", [_quoted(template)])
        for position, variable in enumerate(TEMPLATE_VARIABLES[kind], 1):
            group.attributes.append(Attribute(f"variable_{position}", variable))
        for position, size in enumerate(sizes, 1):
            group.attributes.append(Attribute(f"index_{position}",
                                              [_quoted(", ".join(str(i + 1) for i in range(size)))]))
        library.groups.append(group)
    return library


def merge(view, corner, fragments, out_path, command=None, header=None):
    """Join the header and every fragment in FRAGMENTS/VIEW/CORNER/*.lib into out_path.

    `fragments` is the fragment root (the `root` of fragment_path, normally lib).
    `header` defaults to the kit header of the corner's kit table."""
    corner = _corner(corner)
    folder = Path(fragments) / view / corner.name
    if not folder.is_dir():
        raise InputError(f"{folder}: no fragment folder; make fragments writes it")
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise InputError(f"{folder}: no fragments; make fragments writes them")
    if header is None:
        header = kit.read_header(kit.liberty_path(corner))
    cells, templates = [], {}
    for path in files:
        group = read_library(path)
        if group.group_name != "cell" or not group.args:
            raise LibertyError(f"{path}: fragment is not one cell group")
        cell = str(group.args[0]).strip('"')
        if cell != path.stem:
            raise LibertyError(f"{path}: fragment holds cell {cell}")
        templates.update(_templates_used(group, path))
        cells.append(group)
    library = write_header(header, corner, templates)
    library.groups.extend(cells)
    if command is None:
        command = f"python -m nuance liberty --view {view} --corner {corner.name}"
    text = _comment(command) + "\n" + str(library) + "\n"
    return _write(out_path, text)
