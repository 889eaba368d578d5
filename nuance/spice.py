import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import kit

REPOSITORY = Path(os.path.abspath(__file__)).parent.parent
RESULT = re.compile(r"^nw\s+(\S+)\s+(\S+)\s*=\s*(\S*)\s*$")
INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\"[^\"]+\"|\S+)([ \t]+\S+)?", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"error|failed|cannot|can't|not found|aborted|singular|timestep too small", re.IGNORECASE)
# model-card warnings the sky130 models print on every load
HARMLESS = re.compile(r"^Warning: (Eta0|Pdiblcb|P?[Kk]1|Nfactor) ", re.IGNORECASE)
# the linear solvers that a deck may name in its .option line, and how ngspice names each when it starts one
SOLVERS = {"klu": "KLU", "sparse": "SPARSE"}
SOLVER_USED = re.compile(r"^Using (\S+)(?: \S+)? as Direct Linear Solver\s*$", re.MULTILINE)
OPTION = re.compile(r"^[ \t]*\.options?[ \t]+(.*)$", re.IGNORECASE | re.MULTILINE)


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


def option_line(solver, **settings):
    """The .option line of every deck the project renders: its linear solver first, then its settings."""
    if solver not in SOLVERS:
        raise SpiceError(f"unknown linear solver {solver!r}; known solvers are {', '.join(SOLVERS)}")
    return " ".join([".option", solver, *(f"{name}={value:.6g}" for name, value in settings.items())])


def requested_solver(text, name):
    """The linear solver that a deck's .option lines name; a deck that names none, or two, is refused."""
    named = {word.lower() for match in OPTION.finditer(text) for word in match.group(1).split()
             if word.lower() in SOLVERS}
    if not named:
        raise SpiceError(f"{name}: the deck names no linear solver (.option {' or .option '.join(SOLVERS)})")
    if len(named) > 1:
        raise SpiceError(f"{name}: the deck names two linear solvers ({', '.join(sorted(named))})")
    return named.pop()


def check_solver(output, deck_path, solver):
    """Every analysis of the run solved with the deck's solver, and ngspice said so at least once."""
    used = SOLVER_USED.findall(output)
    if not used:
        raise SpiceError(f"{deck_path}: ngspice named no linear solver; the deck asked for {SOLVERS[solver]}")
    for name in used:
        if name.upper() != SOLVERS[solver]:
            raise SpiceError(f"{deck_path}: ngspice solved with {name}; the deck asked for {SOLVERS[solver]}")


@lru_cache(maxsize=None)
def ngspice_executable():
    """The resolved path of the ngspice that every deck runs, found once a process."""
    found = shutil.which("ngspice")
    if found is None:
        raise SpiceError("ngspice is not on PATH")
    return os.path.realpath(found)


@lru_cache(maxsize=None)
def ngspice_digest():
    """Two builds of one ngspice version print the same version text, so the key holds the executable's digest."""
    return _file_digest(ngspice_executable())


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        output = subprocess.run([ngspice_executable(), "-v"], capture_output=True, text=True, timeout=60).stdout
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


@lru_cache(maxsize=8)
def _relabel(pdk_root):
    labels = {}
    for label, folder in (("<repository>", REPOSITORY), ("<pdk>", pdk_root)):
        if folder is None:
            continue
        for spelling in (os.path.abspath(folder), os.path.realpath(folder)):
            if len(spelling) > 1:
                labels.setdefault(spelling, label)

    # try the longest spelling first, because one root may lie inside the other.
    # A match must end at a separator, so a sibling such as pdk_old stays whole.
    spellings = sorted(labels, key=len, reverse=True)
    pattern = re.compile(r"(?<![^\s\"'=])(%s)(?=[/\s\"']|$)" % "|".join(map(re.escape, spellings)))
    return lambda text: pattern.sub(lambda match: labels[match.group(1)], text)


def portable(text):
    """Text with the repository and PDK roots replaced by labels, for keys only."""
    try:
        pdk_root = str(kit.pdk_root())
    except kit.KitError:
        pdk_root = None
    return _relabel(pdk_root)(text)


def _digest_tree(digest, paths):
    seen = []
    for path in paths:
        _tree(path, seen)
    for path in seen:
        digest.update(portable(path).encode())
        digest.update(file_digest(path).encode())


def tree_digest(path):
    """SHA-256 of a file and of every file that it reaches by .include and .lib, each under its portable name."""
    digest = hashlib.sha256()
    _digest_tree(digest, [path])
    return digest.hexdigest()


def cache_key(deck: Deck):
    digest = hashlib.sha256()
    digest.update(portable(deck.text).encode())
    _digest_tree(digest, deck.includes)
    digest.update(deck.corner.encode())
    digest.update(ngspice_version().encode())
    digest.update(ngspice_digest().encode())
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
    solver = requested_solver(deck.text, deck.name)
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
    process = subprocess.run([ngspice_executable(), "-b", deck_path.name], cwd=run_dir, capture_output=True,
                             text=True, env=environment)
    after = os.times()
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    output = process.stdout + process.stderr
    (run_dir / "ngspice.out").write_text(output)
    if process.returncode != 0:
        first = next((line for line in output.splitlines() if ERROR.search(line)), f"exit {process.returncode}")
        raise SpiceError(f"{deck_path}: {first.strip()}")
    results = parse_output(output, deck_path, expected)
    check_solver(output, deck_path, solver)

    Path(cache_dir).mkdir(parents=True, exist_ok=True)
    partial = cached.with_suffix(".part")
    with open(partial, "w") as handle:
        json.dump({"deck": deck.name, "corner": deck.corner, "core_seconds": seconds, "results": results}, handle)
    partial.replace(cached)
    shutil.rmtree(run_dir, ignore_errors=True)
    return results, seconds, False


def stored_seconds(deck, cache_dir):
    """The core-seconds that the cached run of a deck took when it ran."""
    cached = Path(cache_dir) / f"{cache_key(deck)}.json"
    try:
        with open(cached) as handle:
            seconds = json.load(handle)["core_seconds"]
    except (OSError, ValueError, KeyError) as error:
        raise SpiceError(f"{cached}: no stored cost of {deck.name} ({error})") from None
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not seconds >= 0:
        raise SpiceError(f"{cached}: stored cost of {deck.name} is {seconds!r}")
    return float(seconds)


def _task(arguments):
    deck, cache_dir, run_root, expected = arguments
    return run_deck(deck, cache_dir, run_root, expected)


def progress_line(name, done, total, seconds, hit):
    width = len(str(total))
    cost = "cache" if hit else f"{seconds:.1f} core-s"
    return f"{done:>{width}}/{total} {name} {cost}"


def run_all(decks, expected, cache_dir, run_root, jobs, out=None, costs=None):
    """costs, when given, receives each deck's core-seconds by name (0 for a cache hit)."""
    Path(run_root).mkdir(parents=True, exist_ok=True)
    tasks = [(deck, cache_dir, run_root, expected[deck.name]) for deck in decks]
    outcomes = {}

    def finished(deck, outcome):
        outcomes[deck.name] = outcome
        if out is not None:
            results, spent, hit = outcome
            out(progress_line(deck.name, len(outcomes), len(tasks), spent, hit))

    if jobs <= 1 or len(tasks) <= 1:
        for task in tasks:
            finished(task[0], _task(task))
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(_task, task): task[0] for task in tasks}
            try:
                for future in as_completed(futures):
                    finished(futures[future], future.result())
            except BaseException:
                # stop at the first failed deck instead of running the queue out
                pool.shutdown(wait=True, cancel_futures=True)
                raise
    merged = {}
    seconds = 0.0
    hits = 0
    for deck in decks:
        results, spent, hit = outcomes[deck.name]
        merged[deck.name] = results
        if costs is not None:
            costs[deck.name] = spent
        seconds += spent
        hits += hit
    return merged, seconds, hits
