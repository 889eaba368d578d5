import json
from pathlib import Path

from . import checks

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReportError(RuntimeError):
    pass


def _models(models, cell):
    files = sorted(Path(models).glob(f"*/*/{cell}.json"))
    if not files:
        raise ReportError(f"{models}: no model files of {cell}")
    return [(path, checks.load_model(path)) for path in files]


def _signoff(build):
    path = Path(build) / "signoff" / "extracted" / "report.json"
    if not path.is_file():
        raise ReportError(f"{path}: no sign-off report; run signoff run signoff/extracted.toml first")
    data = json.loads(path.read_text())
    return path, data


def cell_report(cell, models, build):
    entries = _models(models, cell)
    signoff_path, signoff = _signoff(build)
    record_path = Path(build) / "records" / f"{cell}.extracted.json"
    record = json.loads(record_path.read_text()) if record_path.is_file() else None
    short = cell.split("__")[-1]
    lines = [f"# {short}", "",
             f"Written by `python -m nuance report` from the model files below and from the sign-off report "
             f"`{signoff_path}` (signoff {signoff.get('version', '?')}, configuration {signoff.get('name', '?')}, "
             f"verdict {signoff.get('verdict', '?')}).", ""]
    lines += ["## Model files", "", "| view | corner | parasitics | made by |", "| --- | --- | --- | --- |"]
    for path, model in entries:
        kind = {"rc": "R and C", "c": "C only"}[model["corner"]["parasitics"]]
        lines.append(f"| {model['view']} | {model['corner']['name']} | {kind} | `{model['generated_by']}` |")
    lines += ["", "## tau and inv_1", "",
              "tau is the mean slope of inv_1's delay against h in its matched-effort bench (h = 1, 2, 4, 6, 8).", "",
              "| corner | tau (ps) | C_in of A (fF) | g rise | g fall | p rise | p fall |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        inverter = model["inverter"]
        lines.append(f"| {model['corner']['name']} | {model['tau_ns'] * 1000:.2f} | {inverter['capacitance'] * 1000:.3f} "
                     f"| {inverter['g_rise']:.3f} | {inverter['g_fall']:.3f} | {inverter['p_rise']:.3f} "
                     f"| {inverter['p_fall']:.3f} |")
    lines += ["", "## Effort of each arc", "",
              "g and p come from the effort bench, with the related pin driven by two inv_1 stages at effort h and "
              "the output loaded with h times the pin's own capacitance. The edge is that of the output.", "",
              "| corner | arc | C_in (fF) | g rise | p rise | g fall | p fall |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for arc in model["arcs"] + model["left_out"]:
            fit = arc["fit"]
            rise, fall = fit["effort"]["rise"], fit["effort"]["fall"]
            lines.append(f"| {model['corner']['name']} | {arc['related_pin']} to {arc['pin']} | "
                         f"{fit['c_in'] * 1000:.3f} | {rise['g']:.3f} | {rise['p']:.2f} | {fall['g']:.3f} | "
                         f"{fall['p']:.2f} |")
    lines += ["", "## Row-model residuals", "",
              "The worst residual of the row model d = tau * (p_s + g_s * h + c_s * sqrt(h)) over every index point "
              "of each table. The bound is 5% or 2 ps, whichever is larger.", "",
              "| corner | arc | table | worst error | at slew (ns) | at load (pF) | kept |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for path, model in entries:
        for kept, arcs in ((True, model["arcs"]), (False, model["left_out"])):
            for arc in arcs:
                for name in TABLE_NAMES:
                    worst = arc["fit"]["tables"][name]["worst"]
                    lines.append(f"| {model['corner']['name']} | {arc['related_pin']} to {arc['pin']} | {name} | "
                                 f"{worst['error_pct']:+.2f}% ({worst['error_ns'] * 1000:+.2f} ps) | {worst['slew']} "
                                 f"| {worst['load']} | {'yes' if kept else 'left out'} |")
    figures = signoff.get("figures", {})
    medians = {key: value for key, value in figures.items() if key.startswith("kit_median_error_")}
    lines += ["", "## Kit median", "",
              "The median error of the library's delay and slew tables against the kit's own tables at the same "
              "corner, as `signoff` reports it over every cell present in the merged library. The kit ships no "
              "table at ss_125C_1v60, so that corner is not compared.", "",
              "| figure | value (%) |", "| --- | --- |"]
    if not medians:
        raise ReportError(f"{signoff_path}: no kit median figure")
    for key, value in sorted(medians.items()):
        lines.append(f"| {key} | {value:.2f} |")
    if record is not None:
        lines += ["", "## Run cost", "",
                  f"The last characterisation of this cell (`{record['command']}`, recorded in `{record_path}`) ran "
                  f"{record['decks']} decks at "
                  f"{', '.join(record['corners'])}, {record['cache_hits']} of them from the cache, in "
                  f"{record['core_seconds']} core-seconds on {record['jobs']} workers ({record['ngspice']})."]
    return "\n".join(lines) + "\n"


def write(models, build, out, cells=("sky130_fd_sc_hd__dfxtp_1",)):
    Path(out).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        path = Path(out) / f"{cell.split('__')[-1]}.md"
        path.write_text(cell_report(cell, models, build))
        print(f"wrote {path}")
