"""Model files of every library cell built from the result cache under several OpenBLAS kernels, as written and
with the rounding of fitted values taken out, and the numbers in which each kernel's files differ from the first.

    .venv/bin/python tools/fit_kernels.py --cache build/cache --out reports/fit_kernels.md

Run it after make library, so that every deck is in the cache; a deck that is not fails the run.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nuance import cells, corners, liberty, model, spice  # noqa: E402

VIEW = "extracted"
# DYNAMIC_ARCH names; the first is what OpenBLAS picks on the eight-core machine of this project
KERNELS = ("Haswell", "Sandybridge", "Nehalem", "Prescott")
FORMS = ("written", "unrounded")


class KernelError(RuntimeError):
    pass


def build_one(form, folder, cache):
    """Every library cell at the built corners into folder, from the cache alone."""
    if form == "unrounded":
        model.to_digits = lambda data, digits=None: data
        liberty.significant = lambda value, digits=None: float(value)
    for cell in cells.library():
        _, record = model.characterise(VIEW, list(corners.BUILT), cell, ROOT / "build" / "netlists" / VIEW, folder,
                                       cache, folder / "runs", 1, "tools/fit_kernels.py",
                                       lambda corner: "tools/fit_kernels.py", out=lambda text: None)
        if record["cache_hits"] != record["decks"]:
            raise KernelError(f"{cell}: {record['decks'] - record['cache_hits']} decks were not in {cache}")


def differences(first, second, where="", found=None):
    """(where, relative difference) of every number that differs between two model files; words must agree."""
    found = [] if found is None else found
    if isinstance(first, dict) and isinstance(second, dict):
        if set(first) != set(second):
            raise KernelError(f"{where or 'top'}: the files hold other fields")
        for key in first:
            if key != "generated_by":
                differences(first[key], second[key], f"{where}/{key}", found)
    elif isinstance(first, list) and isinstance(second, list):
        if len(first) != len(second):
            raise KernelError(f"{where}: {len(first)} against {len(second)} items")
        for index, (a, b) in enumerate(zip(first, second)):
            differences(a, b, f"{where}/{index}", found)
    elif isinstance(first, float) and isinstance(second, float):
        if first != second:
            found.append((where, abs(second - first) / max(abs(first), abs(second))))
    elif first != second:
        raise KernelError(f"{where}: {first!r} against {second!r}")
    return found


def compare(reference, other):
    files = sorted(path.relative_to(reference) for path in reference.rglob("*.json") if "runs" not in path.parts)
    if not files:
        raise KernelError(f"{reference}: no model files")
    same, numbers, worst = 0, 0, 0.0
    for name in files:
        if not (other / name).is_file():
            raise KernelError(f"{other / name}: missing")
        same += (reference / name).read_bytes() == (other / name).read_bytes()
        found = differences(json.loads((reference / name).read_text()), json.loads((other / name).read_text()))
        numbers += len(found)
        worst = max([worst] + [relative for _, relative in found])
    return {"files": len(files), "identical": same, "numbers": numbers, "worst": worst}


def run(arguments):
    work = ROOT / arguments.work
    rows = []
    for form in FORMS:
        reported = {}
        for kernel in KERNELS:
            folder = work / form / kernel
            environment = dict(os.environ, OPENBLAS_CORETYPE=kernel, OPENBLAS_VERBOSE="2")
            process = subprocess.run([sys.executable, __file__, "one", "--form", form, "--folder", str(folder),
                                      "--cache", str(ROOT / arguments.cache)], cwd=ROOT, env=environment,
                                     capture_output=True, text=True)
            if process.returncode != 0:
                raise KernelError(f"{form} {kernel}: {process.stderr.strip().splitlines()[-1:]}")
            core = re.findall(r"Core: (\w+)", process.stdout + process.stderr)
            if not core:
                raise KernelError(f"{form} {kernel}: OpenBLAS named no core")
            reported[kernel] = core[0]
        for kernel in KERNELS[1:]:
            rows.append((form, kernel, reported[kernel], compare(work / form / KERNELS[0], work / form / kernel)))
    text = report(rows, reported[KERNELS[0]], arguments)
    (ROOT / arguments.out).write_text(text)
    print(text, end="")


def report(rows, first_core, arguments):
    lines = ["# Model files under other fit kernels", "",
             f"Written by `python tools/fit_kernels.py --cache {arguments.cache} --out {arguments.out}` on "
             f"{spice.ngspice_version()}. Every library cell ({', '.join(cells.library())}) was built at "
             f"{', '.join(corners.BUILT)} from the result cache with OpenBLAS forced to each kernel in turn "
             f"(`OPENBLAS_CORETYPE`), once as the model files are written and once with the rounding of fitted "
             f"values taken out. Each kernel's files are compared with those of {KERNELS[0]} (reported core "
             f"{first_core}), number by number, with the command line left out.", "",
             "| form | kernel | reported core | files identical | numbers differing | largest relative difference |",
             "| --- | --- | --- | --- | --- | --- |"]
    for form, kernel, core, result in rows:
        lines.append(f"| {form} | {kernel} | {core} | {result['identical']} of {result['files']} "
                     f"| {result['numbers']} | {result['worst']:.3g} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command")
    one = commands.add_parser("one")
    one.add_argument("--form", choices=FORMS, required=True)
    one.add_argument("--folder", required=True)
    one.add_argument("--cache", required=True)
    parser.add_argument("--cache", default="build/cache")
    parser.add_argument("--work", default="build/kernels")
    parser.add_argument("--out", default="reports/fit_kernels.md")
    arguments = parser.parse_args()
    if arguments.command == "one":
        build_one(arguments.form, Path(arguments.folder), Path(arguments.cache))
    else:
        run(arguments)


if __name__ == "__main__":
    main()
