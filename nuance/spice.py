import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

RESULT = re.compile(r"^nw\s+(\S+)\s+(\S+)\s*=\s*(\S*)\s*$")
INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\"[^\"]+\"|\S+)([ \t]+\S+)?", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"error|failed|cannot|can't|not found|aborted|singular|timestep too small", re.IGNORECASE)
# model-card warnings the sky130 models print on every load
HARMLESS = re.compile(r"^Warning: (Eta0|Pdiblcb|P?[Kk]1|Nfactor) ", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass
class Deck:
    name: str
    text: str
    corner: str
    points: list

    @property
    def includes(self):
        return included_paths(self.text, None)


def included_paths(text, folder):
    """Files named by .include and by .lib FILE SECTION; a lone .lib NAME opens a section."""
    paths = []
    for match in INCLUDE.finditer(text):
        kind, name, section = match.groups()
        if kind.lower() == "lib" and section is None:
            continue
        name = name.strip('"')
        path = Path(name)
        if folder is not None and not path.is_absolute():
            path = Path(folder) / path
        paths.append(str(path))
    return paths


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SpiceError("ngspice -v printed no version")


def _file_digest(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"included file {path} does not exist")
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


@lru_cache(maxsize=256)
def _cached_digest(path, mtime_ns, size):
    return _file_digest(path)


def file_digest(path):
    status = os.stat(path) if os.path.exists(path) else None
    if status is None:
        raise SpiceError(f"included file {path} does not exist")
    return _cached_digest(str(path), status.st_mtime_ns, status.st_size)


@lru_cache(maxsize=1024)
def _children(path, mtime_ns, size):
    return tuple(included_paths(Path(path).read_text(errors="replace"), Path(path).parent))


def _tree(path, seen):
    """Every file that a deck reaches through path, each once."""
    path = os.path.normpath(str(path))
    if path in seen:
        return
    seen.append(path)
    file_digest(path)
    status = os.stat(path)
    for child in _children(path, status.st_mtime_ns, status.st_size):
        _tree(child, seen)


def cache_key(deck: Deck):
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    seen = []
    for path in deck.includes:
        _tree(path, seen)
    for path in seen:
        digest.update(path.encode())
        digest.update(file_digest(path).encode())
    digest.update(deck.corner.encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()[:24]


def parse_output(text, deck_path, expected):
    errors = [line for line in text.splitlines() if ERROR.search(line) and not HARMLESS.match(line)]
    if errors:
        raise SpiceError(f"{deck_path}: {errors[0].strip()}")
    results = {}
    for line in text.splitlines():
        if not line.startswith("nw"):
            continue
        match = RESULT.match(line)
        if match is None:
            raise SpiceError(f"{deck_path}: unparsed result line: {line.strip()}")
        point, name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"{deck_path}: {point} {name} did not measure: '{value}'") from None
        results.setdefault(point, {})[name] = number
    for point, names in expected.items():
        for name in names:
            if name not in results.get(point, {}):
                raise SpiceError(f"{deck_path}: no result {name} for point {point}")
    return results


def run_deck(deck: Deck, cache_dir, run_root, expected):
    key = cache_key(deck)
    cached = Path(cache_dir) / f"{key}.json"
    if cached.is_file():
        with open(cached) as handle:
            stored = json.load(handle)
        return stored["results"], 0.0, True

    Path(run_root).mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=f"{deck.name}.", dir=run_root))
    deck_path = run_dir / f"{deck.name}.sp"
    deck_path.write_text(deck.text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = os.times()
    process = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, capture_output=True, text=True,
                             env=environment)
    after = os.times()
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    output = process.stdout + process.stderr
    (run_dir / "ngspice.out").write_text(output)
    if process.returncode != 0:
        first = next((line for line in output.splitlines() if ERROR.search(line)), f"exit {process.returncode}")
        raise SpiceError(f"{deck_path}: {first.strip()}")
    results = parse_output(output, deck_path, expected)

    Path(cache_dir).mkdir(parents=True, exist_ok=True)
    partial = cached.with_suffix(".part")
    with open(partial, "w") as handle:
        json.dump({"deck": deck.name, "corner": deck.corner, "core_seconds": seconds, "results": results}, handle)
    partial.replace(cached)
    shutil.rmtree(run_dir, ignore_errors=True)
    return results, seconds, False


def _task(arguments):
    deck, cache_dir, run_root, expected = arguments
    return run_deck(deck, cache_dir, run_root, expected)


def run_all(decks, expected, cache_dir, run_root, jobs):
    Path(run_root).mkdir(parents=True, exist_ok=True)
    tasks = [(deck, cache_dir, run_root, expected[deck.name]) for deck in decks]
    if jobs <= 1 or len(tasks) <= 1:
        outcomes = [_task(task) for task in tasks]
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(_task, tasks))
    merged = {}
    seconds = 0.0
    hits = 0
    for deck, (results, spent, hit) in zip(decks, outcomes):
        merged[deck.name] = results
        seconds += spent
        hits += hit
    return merged, seconds, hits
