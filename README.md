# nuance-wire

nuance-wire characterises the output stages of the sky130_fd_sc_hd flip-flops, latches and clock gates. Each arc is simulated in ngspice on the cell's extracted netlist, fitted with a logical-effort model and written as NLDM Liberty at ss_n40C_1v60, ss_125C_1v60 and tt_025C_1v80. OpenSTA, Yosys and the sign-off tool `signoff` read the libraries. Checks of the wires that these cells drive will be added later.

The library now contains sky130_fd_sc_hd__dfxtp_1 from the extracted view at the three corners, with its CLK to Q arc, the setup and hold of D and the minimum high and low pulse widths of CLK, and sky130_fd_sc_hd__dfrtp_4 at the same corners with its CLK to Q arc, its RESET_B to Q clear arc (the slowest of six side states at each point), the setup and hold of D, the removal of RESET_B, and its recovery at tt_025C_1v80 only (left out at both ss corners, where it misses by +14.2 and +2.8 ps against 2.0 ps, see `signoff/pending`), and the minimum pulse widths of CLK high and low and of RESET_B low. Each table row is fitted with a four-term row model whose last term follows a slow input edge. The constraints are found by a search that runs inside one ngspice deck per table. Each point starts at a value predicted from the finished points and fitted classes of tables, steps outward until a probe passes and one fails, and then steps on a model of the CLK to Q push-out to a 1 ps bracket. Each delay arc is also simulated at points between the index points, which no fit uses, and the written tables are checked there. Each constraint table is searched between its index points in the same way, and where such a point misses, the index gains points between the kit's and the new points are searched, so that a table holds up to 23 by 39 points. The ss corners use the R and C extraction and tt the C-only one, for the reason given in the Netlists section of the flow manual. The other cells and corners of the sign-off limits are listed in `signoff/pending`.

## Setting up

A fresh machine needs three commands, run from the top of the repository in this order:

```
make library
make test
make signoff
```

`make library` creates a virtual environment in `.venv` and installs the Python packages there, then extracts the netlists, characterises the cells and writes the library. It prints one line for each finished ngspice deck, with its name, its count against the total and either `cache` or the core-seconds it took. The model files in `models/` and the Liberty fragments in `lib/` are committed, and `make library` rewrites them in place, so `git diff` afterwards shows every value that moved. From an empty cache it takes well over an hour on the eight-core machine with 2.0 GHz cores, most of it in the held-out and added points of the constraint tables, since every cell of each table, and every line of a delay table, is read between its index points: the decks of both cells at the three corners took 34,752 core-seconds, 31,053 of them constraint decks (the Held-out points section of the flow manual). No `make library` from an empty cache was run as a whole with them, so no wall time of the whole is given; before them `make library JOBS=8` of 14abe0f took 849 s (the Budgets of the flow manual). The merged libraries, the result cache and the run records go to `build/`, which is not committed. `make test` extracts the netlists that the ngspice tests use and runs pytest. `make signoff` characterises the CI sample again (dfxtp_1's delay arcs at the three corners and its constraint tables at tt_025C_1v80, from the result cache when `make library` has filled it), merges the library and runs the sign-off. The packages are numpy, scipy, lmfit, liberty-parser and pytest, pinned in `requirements.txt`, and matplotlib is added for plots. pip only writes into `.venv`, so the system interpreter is never changed and no root access is needed.

The project does not install the tools below. The machines that the project is developed and checked on, CI included, all run one Debian 13 image set up for chip design, which has these tools on `PATH` and the sky130A PDK under `PDK_ROOT` (`/opt/pdk`). On any other machine they must be installed before `make library`.

| Tool | Use |
|---|---|
| Python 3.11 or later, as `python3` with its `venv` module | creates `.venv` and runs the package, which reads its TOML files with the standard library's `tomllib` (new in 3.11); `python3 --version` gives 3.11.7 on these machines |
| signoff | extraction of the cell netlists and sign-off of the library |
| ngspice 45, built with KLU | simulation; every deck names its linear solver and a run whose output names another fails |
| Magic | layout extraction, run by signoff |
| OpenSTA (`sta`) | reads the library in sign-off |
| Yosys | reads the library in sign-off and maps the counters of `make map` |
| sky130A PDK under `$PDK_ROOT` | device models, cell layouts and the kit's Liberty |

## Make targets

| Target | Action |
|---|---|
| `library` | `install`, `netlists`, `models`, `fragments` and `merge` in that order |
| `install` | creates `.venv` and installs the packages of `requirements.txt` into it, again only when that file changes |
| `netlists` | writes the extracted netlists of each corner to `build/netlists/extracted/CORNER` |
| `models` | characterises the built cells at the three corners into `models/`; `ARCS=RELATED:PIN` builds only those arcs again into the committed model files, and `ARCS=constraints` only the constraint tables |
| `fragments` | writes a Liberty fragment per cell and corner to `lib/` from the model files |
| `merge` | merges the fragments of `lib/` into `build/lib/extracted/CORNER/nuance_CORNER.lib` |
| `map` | maps the two counters of `designs/` with Yosys onto the merged library of each corner, which `merge` must have written, and checks the flops they get |
| `test` | `install` and `netlists`, then pytest |
| `sample` | characterises dfxtp_1 into `build/sample`, with a result cache and run records of its own, the cache starting empty: the whole cell at tt_025C_1v80, and at the ss corners its CLK to Q arc, built again into copies of the committed model files, whose constraint tables it keeps |
| `signoff` | `netlists`, `merge` and the sample (taking results from `build/cache`), then `signoff run signoff/extracted.toml` |
| `check` | runs the fit, held-out and playback checks on `models/` and `lib/` (`MODELS=DIR LIB=DIR` for others) |
| `report` | rewrites `reports/` from the model files and the last sign-off report, and draws delay against h in `build/plots` |
| `pending` | prints `signoff/pending` and fails when a row names an accuracy check |
| `clean` | removes `build/` |

`JOBS` sets the number of ngspice runs in parallel (default: the number of cores the process may run on) and `PYTHON` the interpreter that creates `.venv` (default: `python3`, which needs its `venv` module).

## Sign-off

`make signoff` runs the whole sign-off, which takes several minutes. Its `rebuilt` items compare the committed fragments of dfxtp_1 with those of the sample in `build/sample`, so the target makes the sample first. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all failures are listed in `signoff/pending`.

CI runs `.ci/run`, which installs what it uses, characterises a sample afresh, runs the tests, merges the committed fragments, maps the two counters of `designs/` onto the merged libraries with Yosys, runs the sign-off and the project's own checks (fits, held-out points and playback of the model files), and prints the wall time of each step.

## Repository

| Path | Contents |
|---|---|
| `nuance/` | the Python package (`python -m nuance`) |
| `cells/` | cell descriptions (kind, pins, arcs and stimulus vectors); those that set `library = true` make up the library |
| `decks/` | ngspice deck templates and the linear solver and error control of each bench kind (`error_control.toml`) |
| `models/` | committed model files, `VIEW/CORNER/CELL.json` |
| `lib/` | committed Liberty fragments, `VIEW/CORNER/CELL.lib` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `designs/` | the counters that `make map` maps, the Yosys script and the flops each must get (`flops.toml`) |
| `tests/` | pytest tests, recorded cases and fault patches |
| `doc/` | the reference manual, starting at `doc/index.rst` |
| `tools/` | studies that write a committed record, such as the side-by-side run of two constraint searches |
