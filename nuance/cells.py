import sys
import tomllib
from pathlib import Path

FOLDER = Path(__file__).resolve().parent.parent / "cells"
INVERTER = "sky130_fd_sc_hd__inv_1"

# the state groups that a description of each kind holds, and no others
KINDS = {
    "ff": ("ff",),
    "latch": ("latch",),
    "clock_gate": ("statetable", "clock_gating_integrated_cell"),
    "reference": (),
}
GROUPS = tuple(dict.fromkeys(group for groups in KINDS.values() for group in groups))


class CellError(ValueError):
    pass


def load(name, folder=FOLDER):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(other.stem for other in Path(folder).glob("*.toml"))) or "none"
        raise CellError(f"{path}: no cell description; the described cells are {known}")
    with open(path, "rb") as handle:
        try:
            cell = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CellError(f"{path}: {error}") from None
    if cell.get("cell") != name:
        raise CellError(f"{path}: describes {cell.get('cell')}, not {name}")
    kind = cell.get("kind")
    if kind not in KINDS:
        raise CellError(f"{path}: kind {kind!r} is none of {', '.join(KINDS)}")
    missing = [group for group in KINDS[kind] if group not in cell]
    if missing:
        raise CellError(f"{path}: a {kind} cell needs {' and '.join(missing)}")
    foreign = [group for group in GROUPS if group in cell and group not in KINDS[kind]]
    if foreign:
        raise CellError(f"{path}: a {kind} cell holds no {' or '.join(foreign)}")
    if cell.get("library") is True and kind == "reference":
        raise CellError(f"{path}: a reference cell is not written to the library")
    return cell


def state_groups(cell):
    """The Liberty state groups of a cell, as its kind names them."""
    return {group: cell[group] for group in KINDS[cell["kind"]]}


def library(folder=FOLDER):
    """Every cell whose description sets library = true, in name order."""
    names = []
    for path in sorted(Path(folder).glob("*.toml")):
        if load(path.stem, folder).get("library") is True:
            names.append(path.stem)
    if not names:
        raise CellError(f"{folder}: no description sets library = true")
    return names


if __name__ == "__main__":
    print(" ".join(library(sys.argv[1] if len(sys.argv) > 1 else FOLDER)))
