import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

# generous, so that only a hung yosys reaches it
TIMEOUT = 300

COUNT = re.compile(r"^\s*(\d+)\s+cells$")
CELL = re.compile(r"^\s*(\d+)\s+(\S+)$")
# yosys's own flip-flops and latches, fine-grained ($_DFFE_PP_) and coarse ($adff)
UNMAPPED = re.compile(r"^\$_?(?:S?DFF|ADFF|ALDFF|A?DLATCH|SR|FF)", re.IGNORECASE)
WARNING = re.compile(r"^\s*warning:", re.IGNORECASE)


class MapError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    source: Path
    cell: str
    count: int


def designs(folder):
    folder = Path(folder)
    table = folder / "flops.toml"
    if not table.is_file():
        raise MapError(f"{table}: no such file")
    try:
        entries = tomllib.loads(table.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MapError(f"{table}: {error}") from None
    if not entries:
        raise MapError(f"{table}: names no design")
    found = []
    for name, entry in entries.items():
        source = folder / f"{name}.v"
        if not source.is_file():
            raise MapError(f"{source}: no such design")
        if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str) \
                or not isinstance(entry.get("count"), int):
            raise MapError(f"{table}: {name} needs a cell name and a whole count")
        found.append(Design(name, source, entry["cell"], entry["count"]))
    return found


def parse_stat(text, top):
    """Cell counts by type from the stat section of the top module."""
    lines = text.splitlines()
    heading = f"=== {top} ==="
    starts = [number for number, line in enumerate(lines) if line.strip() == heading]
    if len(starts) != 1:
        raise MapError(f"stat holds {len(starts)} sections for {top}, not one")

    total = None
    number = starts[0] + 1
    while number < len(lines) and not lines[number].strip().startswith("==="):
        match = COUNT.match(lines[number])
        if match:
            total = int(match.group(1))
            break
        number += 1
    if total is None:
        raise MapError(f"stat of {top} gives no cell count")

    counts = {}
    for line in lines[number + 1:]:
        if not line.strip():
            break
        match = CELL.match(line)
        if not match:
            raise MapError(f"stat of {top} has an unparsed line: {line.strip()}")
        counts[match.group(2)] = counts.get(match.group(2), 0) + int(match.group(1))
    if sum(counts.values()) != total:
        raise MapError(f"stat of {top} lists {sum(counts.values())} cells by type against a total of {total}")
    return counts


def check_counts(counts, design):
    unmapped = {cell: count for cell, count in counts.items() if UNMAPPED.match(cell)}
    if unmapped:
        left = ", ".join(f"{count} {cell}" for cell, count in sorted(unmapped.items()))
        raise MapError(f"{design.name} keeps unmapped flip-flops ({left})")
    placed = counts.get(design.cell, 0)
    if placed != design.count:
        others = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())
                           if not cell.startswith("$") and cell != design.cell)
        raise MapError(f"{design.name} has {placed} {design.cell} where {design.count} are required"
                       + (f" and {others} in their place" if others else ""))


def _error_line(output):
    for line in output.splitlines():
        if line.startswith("ERROR:"):
            return line[len("ERROR:"):].strip()
    tail = [line.strip() for line in output.splitlines() if line.strip()]
    return tail[-1] if tail else "no output"


def library_warnings(output, library):
    name = Path(library).name
    return [line.strip() for line in output.splitlines() if WARNING.match(line) and name in line]


def map_design(design, library, script):
    """Map one design onto one library and return its stat counts."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MapError("yosys is not on PATH")
    with tempfile.TemporaryDirectory(prefix="nuance-map-") as folder:
        stat = Path(folder) / "stat.txt"
        filled = Path(folder) / "map.ys"
        filled.write_text(script.format(source=design.source.resolve(), top=design.name,
                                        liberty=Path(library).resolve(), stat=stat))
        try:
            process = subprocess.run([yosys, "-s", str(filled)], capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise MapError(f"yosys on {design.name} did not finish in {TIMEOUT} s") from None
        output = process.stdout + process.stderr

        if process.returncode != 0:
            error = _error_line(output)
            if "cannot be legalized" in error:
                raise MapError(f"the library has no flip-flop that dfflibmap can use for {design.name} "
                               f"(yosys: {error})")
            raise MapError(f"yosys failed on {design.name} (exit {process.returncode}: {error})")
        warned = library_warnings(output, library)
        if warned:
            raise MapError(f"yosys warns on {design.name}: {warned[0]}")
        if not stat.is_file():
            raise MapError(f"yosys wrote no stat for {design.name}")
        counts = parse_stat(stat.read_text(), design.name)
    check_counts(counts, design)
    return counts


def map_libraries(libraries, folder, out=print):
    """Map every design onto every library, and return one failure line for each library that fails."""
    failures = []
    try:
        found = designs(folder)
        script = (Path(folder) / "map.ys").read_text()
    except (MapError, OSError) as error:
        return [str(error)]
    for library in libraries:
        if not Path(library).is_file():
            failures.append(f"{library}: no such Liberty file")
            continue
        for design in found:
            try:
                counts = map_design(design, library, script)
            except MapError as error:
                failures.append(f"{library}: {error}")
                break
            rest = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()) if cell != design.cell)
            out(f"mapped {design.name} onto {library}: {counts[design.cell]} {design.cell}, {rest} "
                f"({sum(counts.values())} cells)")
    return failures
