import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fit_kernels", ROOT / "tools" / "fit_kernels.py")
kernels = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kernels)

MODEL = {"generated_by": "first", "tau_ns": 0.02160622, "arcs": [{"pin": "Q", "cell_rise": [[0.5, 1.0]]}]}


def write(folder, model, name="tt_025C_1v80/cell.json"):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(model))


def moved(value):
    model = json.loads(json.dumps(MODEL))
    model["arcs"][0]["cell_rise"][0][1] = value
    return model


def test_equal_files_differ_in_nothing(tmp_path):
    write(tmp_path / "a", MODEL)
    write(tmp_path / "b", dict(MODEL, generated_by="second"))
    assert kernels.compare(tmp_path / "a", tmp_path / "b") == {"files": 1, "identical": 0, "numbers": 0, "worst": 0.0}


@pytest.mark.parametrize("first, second", [(1.0, 1.0000001), (1.0000001, 1.0)])
def test_a_moved_number_counts_in_either_order(tmp_path, first, second):
    write(tmp_path / "a", moved(first))
    write(tmp_path / "b", moved(second))
    result = kernels.compare(tmp_path / "a", tmp_path / "b")
    assert result["numbers"] == 1 and result["worst"] == pytest.approx(1e-7 / 1.0000001, rel=1e-6)
    assert kernels.differences(moved(first), moved(second)) == [("/arcs/0/cell_rise/0/1", result["worst"])]


@pytest.mark.parametrize("other", [dict(MODEL, pin="D"), dict(MODEL, arcs=[{"pin": "D", "cell_rise": [[0.5, 1.0]]}]),
                                   dict(MODEL, arcs=[]), dict(MODEL, tau_ns="0.02160622")])
def test_files_that_hold_other_things_fail(tmp_path, other):
    write(tmp_path / "a", MODEL)
    write(tmp_path / "b", other)
    with pytest.raises(kernels.KernelError):
        kernels.compare(tmp_path / "a", tmp_path / "b")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(kernels.KernelError, match="no model files"):
        kernels.compare(tmp_path / "a", tmp_path / "b")
    write(tmp_path / "a", MODEL)
    with pytest.raises(kernels.KernelError, match="missing"):
        kernels.compare(tmp_path / "a", tmp_path / "b")
    (tmp_path / "b" / "tt_025C_1v80").mkdir(parents=True)
    (tmp_path / "b" / "tt_025C_1v80" / "cell.json").write_text("{")
    with pytest.raises(json.JSONDecodeError):
        kernels.compare(tmp_path / "a", tmp_path / "b")
