import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import names
from .corners import Corner


class KitError(RuntimeError):
    pass


HEADER_ATTRIBUTES = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
)


@dataclass
class Header:
    path: str
    library: str
    attributes: dict
    capacitive_load_unit: tuple

    def number(self, name):
        return float(self.attributes[name])


@dataclass
class CellGrids:
    cell: str
    area: float
    delay: dict = field(default_factory=dict)
    constraint: dict = field(default_factory=dict)


def version(root=None):
    """The PDK's build of open_pdks and the commits of its device models and cell library, from its version file."""
    path = Path(root or pdk_root()) / "sky130A" / ".config" / "nodeinfo.json"
    if not path.is_file():
        raise KitError(f"{path}: the PDK has no version file")
    try:
        info = json.loads(path.read_text())
        return {"open_pdks": info["build"]["open_pdks"], "open_pdks_commit": info["commit"]["open_pdks"],
                "sky130_fd_pr": info["reference"]["sky130_fd_pr"],
                "sky130_fd_sc_hd": info["reference"]["sky130_fd_sc_hd"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{path}: no open_pdks build and commits ({error.__class__.__name__}: {error})") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        state = "empty" if root == "" else "not set"
        raise KitError(f"PDK_ROOT is {state}, but it must name the folder that holds sky130A")
    # decks run in their own folders, so a relative root would not reach the models there
    return Path(root).absolute()


def liberty_path(corner: Corner) -> Path:
    return (pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
            / f"sky130_fd_sc_hd__{corner.kit_table}.lib")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: kit Liberty not found")
    return path.read_text()


def _block_end(text, start):
    depth = 0
    for position in range(start, len(text)):
        character = text[position]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    return -1


def _parse(text, path, what):
    try:
        return parse_liberty(text)
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise KitError(f"{path}: {what} does not parse: {first}") from None


COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)


def read_header(path) -> Header:
    text = _read(path)
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if not COMMENT.sub("", text).lstrip().startswith("library") or match is None:
        raise KitError(f"{path}: no library group with cells")
    library = _parse(text[:match.start()] + "\n}\n", path, "header")
    attributes = {}
    for name in HEADER_ATTRIBUTES:
        try:
            value = library.get(name)
        except AssertionError:
            raise KitError(f"{path}: header gives {name} more than once") from None
        if value is None:
            raise KitError(f"{path}: header has no {name}")
        attributes[name] = str(value).strip('"')
    for name in HEADER_ATTRIBUTES:
        if name.endswith(("_pct_rise", "_pct_fall")) or name in ("slew_derate_from_library", "default_max_transition"):
            try:
                float(attributes[name])
            except ValueError:
                raise KitError(f"{path}: {name} is not a number: {attributes[name]}") from None
    load_unit = library.get_attributes("capacitive_load_unit")
    if not load_unit:
        raise KitError(f"{path}: header has no capacitive_load_unit")
    scale, unit = load_unit[0]
    return Header(str(path), str(library.args[0]).strip('"'), attributes, (float(scale), str(unit).strip('"')))


def _cell_text(text, cell, path):
    match = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text, re.MULTILINE)
    if match is None:
        raise KitError(f"{path}: no cell {cell}")
    end = _block_end(text, match.end())
    if end < 0:
        raise KitError(f"{path}: cell {cell} is not closed")
    return text[match.start():end]


def _indices(group):
    return [list(map(float, group.get_array(key).flatten())) for key in ("index_1", "index_2") if key in group]


def read_grids(path, cell) -> CellGrids:
    text = _read(path)
    if not COMMENT.sub("", text).lstrip().startswith("library"):
        raise KitError(f"{path}: no library group")
    group = _parse("library (kit) {\n" + _cell_text(text, cell, path) + "\n}\n", path, f"cell {cell}")
    cell_group = group.groups[0]
    area = cell_group.get("area")
    if area is None:
        raise KitError(f"{path}: cell {cell} has no area")
    grids = CellGrids(cell, float(area))
    for pin in cell_group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing.get("related_pin")).strip('"')
            kind = str(timing.get("timing_type", "combinational")).strip('"')
            for table in timing.groups:
                indices = _indices(table)
                if not indices:
                    raise KitError(f"{path}: {cell} {pin_name} {table.group_name} has no index")
                key = (pin_name, related, kind, table.group_name)
                if table.group_name in names.TABLES:
                    grids.delay[key] = indices
                elif table.group_name in ("rise_constraint", "fall_constraint"):
                    grids.constraint[key] = indices
    if not grids.delay:
        raise KitError(f"{path}: cell {cell} has no delay tables")
    return grids


def delay_index(grids: CellGrids, pin, related):
    found = [value for key, value in grids.delay.items() if key[0] == pin and key[1] == related]
    if not found:
        raise KitError(f"{grids.cell}: no delay table {related} to {pin}")
    first = found[0]
    for other in found[1:]:
        if any(len(a) != len(b) or any(abs(x - y) > 1e-6 * max(abs(x), 1e-9) for x, y in zip(a, b))
               for a, b in zip(first, other)):
            raise KitError(f"{grids.cell}: {related} to {pin} tables have different indices")
    return first
