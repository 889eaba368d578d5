import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nuance import liberty, names, tables

ROOT = Path(__file__).resolve().parent.parent
DFF = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "ss_n40C_1v60"
FRAGMENT = ROOT / "lib" / "extracted" / CORNER / f"{DFF}.lib"
# OpenSTA holds tables in single precision and prints 6 decimals
TOLERANCE = 1e-5
ARCS = {"^": ("cell_rise", "rise_transition"), "v": ("cell_fall", "fall_transition")}

NETLIST = f"""module top (clk, d, q);
  input clk;
  input d;
  output q;
  {DFF} u1 (.CLK(clk), .D(d), .Q(q));
endmodule
"""

SCRIPT = """read_liberty {{{library}}}
read_verilog {{{netlist}}}
link_design top
set_cmd_units -time ns -capacitance pF
report_units
set_input_transition {slew:.9g} [get_ports {{clk d}}]
set_load {load:.9g} [get_ports q]
report_dcalc -from [get_pins u1/CLK] -to [get_pins u1/Q] -digits 6
"""

BLOCK = re.compile(r"input_net_transition = (\S+)\s*\n\|\s*total_output_net_capacitance = (\S+)"
                   r".*?^Table value = (\S+)$", re.S | re.M)


@pytest.fixture(scope="module")
def q_tables():
    cell = liberty.read_library(FRAGMENT)
    (timing,) = cell.get_group("pin", "Q").get_groups("timing")
    assert str(timing["related_pin"]).strip('"') == "CLK"
    assert str(timing["timing_type"]).strip('"') == "rising_edge"
    found = {}
    for name in names.TABLES:
        (group,) = timing.get_groups(name)
        found[name] = (group.get_array("index_1").flatten(), group.get_array("index_2").flatten(),
                       group.get_array("values"))
    return found


def along(axis, position):
    """The value at a fractional position on an axis, extended linearly past either end."""
    interval = min(max(int(np.floor(position)), 0), len(axis) - 2)
    return float(axis[interval] + (position - interval) * (axis[interval + 1] - axis[interval]))


def compared_points(index_1, index_2):
    # unequal fractions in the two axes, so a transposed table gives another value
    heaviest = max((point for point in tables.heldout_points(index_1, index_2) if point.axis == "index_2"),
                   key=lambda point: point.load)
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    return {
        "3/4 of last load interval": (heaviest.slew, heaviest.load),
        "interior": (along(index_1, 2.3), along(index_2, 3.6)),
        "last interval": (along(index_1, last_1 + 0.75), along(index_2, last_2 + 0.25)),
        "past both ends": (along(index_1, last_1 + 2.2), along(index_2, last_2 + 2.6)),
    }


def report_dcalc(tmp_path, slew, load):
    """Units and {table name: value} of the CLK to Q arcs in OpenSTA at one slew and load."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not installed")
    library = tmp_path / f"nuance_{CORNER}.lib"
    if not library.exists():
        liberty.merge("extracted", CORNER, ROOT / "lib", library)
    netlist = tmp_path / "top.v"
    netlist.write_text(NETLIST)
    script = tmp_path / "dcalc.tcl"
    script.write_text(SCRIPT.format(library=library, netlist=netlist, slew=slew, load=load))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Error" not in output and "Warning" not in output, output

    units = dict(re.findall(r"^ (time|capacitance) (\S+)$", output, re.M))
    values = {}
    arcs = re.split(r"^CLK \^ -> Q ([\^v])$", output, flags=re.M)
    assert len(arcs) == 5, output
    for edge, text in zip(arcs[1::2], arcs[2::2]):
        blocks = BLOCK.findall(text)
        assert len(blocks) == 2, text
        for name, (transition, capacitance, value) in zip(ARCS[edge], blocks):
            assert float(transition) == pytest.approx(slew, abs=1e-6), text
            assert float(capacitance) == pytest.approx(load, abs=1e-6), text
            values[name] = float(value)
    return units, values


@pytest.mark.parametrize("point", ["3/4 of last load interval", "interior", "last interval", "past both ends"])
def test_interpolate_matches_opensta(tmp_path, q_tables, point):
    index_1, index_2, _ = q_tables["cell_rise"]
    slew, load = compared_points(index_1, index_2)[point]

    # the point must tell a swapped axis or a transposed table apart
    expected = {}
    for name, (slews, loads, values) in q_tables.items():
        expected[name] = tables.interpolate(slews, loads, values, slew, load)
        swapped = tables.interpolate(slews, loads, values, load, slew)
        transposed = tables.interpolate(slews, loads, values.T, slew, load)
        assert min(abs(swapped - expected[name]), abs(transposed - expected[name])) > 100 * TOLERANCE, name

    units, reported = report_dcalc(tmp_path, slew, load)
    assert units == {"time": "1ns", "capacitance": "1pF"}
    for name in names.TABLES:
        assert reported[name] == pytest.approx(expected[name], abs=TOLERANCE), f"{name} at {slew} ns, {load} pF"
