import argparse
import json
import os
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from . import cells, checks, corners, kit, liberty as writer, model

ROOT = Path(__file__).resolve().parent.parent


class UsageError(Exception):
    pass


# a bad name, a missing input or an unset PDK_ROOT gets one line and status 2, while any other exception
# (ngspice, a fit, a bug) is a fault and keeps its traceback
USER_ERRORS = (UsageError, cells.CellError, corners.CornerError, kit.KitError, checks.CheckError, model.InputError,
               writer.InputError)


def _command(argv):
    return "python -m nuance " + " ".join(shlex.quote(word) for word in argv)


def canonical(stage, view, corner, cell=None, arcs=None):
    """Only the options that decide a written file's content, so that the same work records the same line."""
    words = [stage, "--view", view, "--corner", corner]
    if cell is not None:
        words += ["--cell", cell]
    if arcs:
        words += ["--arc", *arcs]
    return _command(words)


def _jobs(value):
    return value if value else max(1, os.cpu_count() or 1)


def netlists(arguments):
    view = arguments.view
    if view != "extracted":
        raise UsageError(f"view {view} is not built (the built view is extracted)")
    wanted = arguments.cells or cells.library() + [cells.INVERTER]
    target = ROOT / "build" / "netlists" / view
    built = corners.load()
    for parasitics in sorted({corner.parasitics for corner in built.values()}):
        folder = target / parasitics
        process = subprocess.run(["signoff", "extract", f"signoff/{view}.toml", "-D", f"parasitics={parasitics}",
                                  "--to", str(folder), *wanted], cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(process.stdout)
        if process.returncode != 0:
            sys.stderr.write(process.stderr)
            raise SystemExit(f"signoff extract ({parasitics}) failed with exit {process.returncode}")
        for corner in built.values():
            if corner.parasitics != parasitics:
                continue
            (target / corner.name).mkdir(parents=True, exist_ok=True)
            for cell in wanted:
                source = folder / f"{cell}.spice"
                if not source.is_file():
                    raise SystemExit(f"{source}: signoff extract wrote no netlist")
                shutil.copyfile(source, target / corner.name / f"{cell}.sp")
                print(f"wrote {(target / corner.name / (cell + '.sp')).relative_to(ROOT)}")


def characterise(arguments, argv):
    build = Path(arguments.build)
    netlist_dir = build / "netlists" / arguments.view
    written, record = model.characterise(arguments.view, arguments.corner, arguments.cell, netlist_dir,
                                         arguments.models, Path(arguments.cache or build / "cache"),
                                         build / "runs", _jobs(arguments.jobs), _command(argv),
                                         lambda corner: canonical("characterise", arguments.view, corner,
                                                                  arguments.cell, arguments.arc),
                                         out=lambda text: print(text, flush=True), only=arguments.arc)
    for path, data in written:
        print(f"wrote {path}")
        for arc in data["left_out"]:
            print(f"left out: {data['cell']} {arc['related_pin']} to {arc['pin']} at {data['corner']['name']}: "
                  f"{arc['reason']}")
    # a rebuild of some arcs keeps the record of the whole cell
    suffix = ".arcs" if arguments.arc else ""
    record_path = Path(arguments.records or build / "records") / f"{arguments.cell}.{arguments.view}{suffix}.json"
    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{record['decks']} decks, {record['cache_hits']} from the cache, {record['core_seconds']} core-seconds, "
          f"{record['wall_seconds']} s on {record['jobs']} workers")


def liberty(arguments):
    header_corner = corners.get(arguments.corner)
    header = kit.read_header(kit.liberty_path(header_corner))
    folder = Path(arguments.models) / arguments.view / arguments.corner
    models = sorted(folder.glob("*.json"))
    if not models:
        raise UsageError(f"{folder}: no model files")
    for path in models:
        out = writer.fragment_path(arguments.view, arguments.corner, path.stem, arguments.lib)
        writer.write_fragment(path, header, out, canonical("liberty", arguments.view, arguments.corner))
        print(f"wrote {out}")


def merge(arguments):
    out = Path(arguments.out) / arguments.view / arguments.corner / f"nuance_{arguments.corner}.lib"
    writer.merge(arguments.view, arguments.corner, Path(arguments.lib), out,
                 canonical("merge", arguments.view, arguments.corner))
    print(f"wrote {out}")


def map_designs(arguments):
    from . import synthesis
    libraries = [writer.merged_path(arguments.view, corner, arguments.lib) for corner in arguments.corner]
    failures = synthesis.map_libraries(libraries, arguments.designs, out=lambda text: print(text, flush=True))
    if failures:
        raise SystemExit("\n".join(failures))


def check(arguments):
    if arguments.what == "fits":
        failures = checks.fits(Path(arguments.models), Path(arguments.pending))
    elif arguments.what == "unseen":
        failures = checks.unseen(Path(arguments.models), Path(arguments.lib), Path(arguments.pending))
    elif arguments.what == "playback":
        from . import playback
        build = Path(arguments.build)
        try:
            failures = playback.check(Path(arguments.models), Path(arguments.cache or build / "cache"),
                                      build / "runs", _jobs(arguments.jobs), out=lambda text: print(text, flush=True))
        except playback.PlaybackResultError as error:
            # the decks ran, so a played value that cannot be read is a failed check, not a bad request
            print(f"FAIL {error}", flush=True)
            failures = [str(error)]
    elif arguments.what == "pending":
        failures = checks.pending_gate(Path(arguments.pending))
    else:
        raise SystemExit(f"unknown check {arguments.what}")
    if failures:
        raise SystemExit(1)


def report(arguments):
    from . import plots, report as reporter
    reporter.write(Path(arguments.models), Path(arguments.build), Path(arguments.out))
    if arguments.plots:
        for path in plots.write(Path(arguments.models), Path(arguments.plots)):
            print(f"wrote {path}")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m nuance")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlists")
    step.add_argument("--view", default="extracted")
    step.add_argument("--cells", nargs="*")

    step = commands.add_parser("characterise")
    step.add_argument("--view", default="extracted")
    step.add_argument("--corner", nargs="+", default=list(corners.BUILT))
    step.add_argument("--cell", required=True)
    step.add_argument("--arc", nargs="+", metavar="RELATED:PIN",
                      help="build only these arcs again, into the committed model files; 'constraints' alone "
                           "builds only the constraint tables again")
    step.add_argument("--models", default="models")
    step.add_argument("--build", default="build")
    step.add_argument("--cache", help="result cache (default: BUILD/cache)")
    step.add_argument("--records", help="folder of run records (default: BUILD/records)")
    step.add_argument("--jobs", type=int, default=0)

    step = commands.add_parser("liberty")
    step.add_argument("--view", default="extracted")
    step.add_argument("--corner", required=True)
    step.add_argument("--models", default="models")
    step.add_argument("--lib", default="lib")

    step = commands.add_parser("merge")
    step.add_argument("--view", default="extracted")
    step.add_argument("--corner", required=True)
    step.add_argument("--lib", default="lib")
    step.add_argument("--out", default="build/lib")

    step = commands.add_parser("map")
    step.add_argument("--view", default="extracted")
    step.add_argument("--corner", nargs="+", default=list(corners.BUILT))
    step.add_argument("--lib", default="build/lib", help="root of the merged libraries")
    step.add_argument("--designs", default="designs")

    step = commands.add_parser("check")
    step.add_argument("what", choices=list(checks.BUILT_CHECKS))
    step.add_argument("--models", default="models")
    step.add_argument("--lib", default="lib")
    step.add_argument("--pending", default="signoff/pending")
    step.add_argument("--build", default="build")
    step.add_argument("--cache", help="result cache of the playback decks (default: BUILD/cache)")
    step.add_argument("--jobs", type=int, default=0)

    step = commands.add_parser("report")
    step.add_argument("--models", default="models")
    step.add_argument("--build", default="build")
    step.add_argument("--out", default="reports")
    step.add_argument("--plots", help="folder for the delay against effort plots (PNG)")

    arguments = parser.parse_args(argv)
    try:
        run(arguments, argv)
    except USER_ERRORS as error:
        sys.stderr.write("nuance: error: " + " ".join(str(error).splitlines()) + "\n")
        raise SystemExit(2) from None


def run(arguments, argv):
    if arguments.command == "netlists":
        netlists(arguments)
    elif arguments.command == "characterise":
        characterise(arguments, argv)
    elif arguments.command == "liberty":
        liberty(arguments)
    elif arguments.command == "merge":
        merge(arguments)
    elif arguments.command == "map":
        map_designs(arguments)
    elif arguments.command == "check":
        check(arguments)
    elif arguments.command == "report":
        report(arguments)
