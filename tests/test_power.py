# ============================================================================
# test_power.py   Power bench figures, kit-cell netlist and Liberty leakage
# ============================================================================
import json

import pytest

from snipt import cell_netlist, leakage, power
from snipt.whole import LogError

# ----------------------------------------------------------------------------
# Power bench measures
# ----------------------------------------------------------------------------
# 75 ns at 1.8 V: 2.5e-10 C from the core is 6.0 mW, 2.5e-11 C from the logic 0.6 mW
PROBES = {"core_charge": -2.5e-10, "logic_charge": -2.5e-11, "window_from": 512.8e-9,
          "window_to": 587.8e-9, "supply_v": 1.8, "started_at": 512.7e-9, "window_cal": 1.8,
          "window_enable": 1.79, "frozen_at": 589.9e-9}


def measure_log(**changes):
    values = {**PROBES, **changes}
    return "\n".join(["Circuit: SNIPT power"] + [f"{name:<14}=  {value:.6e}" for name, value in values.items()
                                                  if value is not None]) + "\n"


def test_power_known_answer():
    result = power.figures(measure_log())
    assert result["core_mw"] == pytest.approx(6.0)
    assert result["logic_mw"] == pytest.approx(0.6)
    assert result["supply_mw"] == pytest.approx(6.6)


def test_power_scales_with_window_and_supply():
    result = power.figures(measure_log(window_to=662.8e-9, frozen_at=700e-9, supply_v=0.9))
    assert result["supply_mw"] == pytest.approx(6.6 * 0.5 / 2)


@pytest.mark.parametrize("changes", [
    {"core_charge": None},
    {"window_to": 512.8e-9},
    {"started_at": 513e-9},
    {"window_cal": 0.1},
    {"window_enable": 0.0},
    {"frozen_at": 580e-9},
    {"logic_charge": 2.5e-11},
    {"supply_v": 0.0},
])
def test_power_refuses_a_missing_probe_or_a_window_outside_run(changes):
    with pytest.raises(LogError):
        power.figures(measure_log(**changes))


def test_power_refuses_a_garbled_or_repeated_line():
    with pytest.raises(LogError):
        power.figures(measure_log().replace("-2.500000e-10", "nan?"))
    with pytest.raises(LogError):
        power.figures(measure_log() + measure_log())


def test_quiet_leakage(tmp_path):
    path = tmp_path / "leakage.txt"
    path.write_text("leakage_nw = 5.5\ncells = 1393\n")
    assert power.quiet_leakage(path) == 5.5
    for text in ("", "leakage_nw = x\n", "leakage_nw = 0\n", "leakage_nw = 1\nleakage_nw = 2\n"):
        path.write_text(text)
        with pytest.raises(LogError):
            power.quiet_leakage(path)
    with pytest.raises(LogError):
        power.quiet_leakage(tmp_path / "missing.txt")


def test_power_from_a_missing_log(tmp_path):
    with pytest.raises(LogError):
        power.from_file(tmp_path / "run.log")


# ----------------------------------------------------------------------------
# Kit-cell netlist
# ----------------------------------------------------------------------------
LIBRARY = """* cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.SUBCKT sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""


def netlist(cells):
    return {"modules": {"top": {
        "ports": {"clock": {"direction": "input", "bits": [2]},
                  "data": {"direction": "input", "bits": [3, 4]},
                  "out": {"direction": "output", "bits": [5]}},
        "netnames": {"inner": {"hide_name": 0, "bits": [6]}},
        "cells": cells}}}


FLOP = {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "D": [6], "RESET_B": ["1"], "Q": [5]}}
INVERTER = {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [4], "Y": [6]}}


def test_netlist_known_answer():
    lines = cell_netlist.subcircuit(netlist({"b": FLOP, "a": INVERTER}), "top",
                                    cell_netlist.cell_ports(LIBRARY))
    assert lines == [
        ".subckt top clock data0 data1 out vdd vss",
        "x0 data1 vss vss vdd vdd inner sky130_fd_sc_hd__inv_1",
        "x1 clock inner vdd vss vss vdd vdd out sky130_fd_sc_hd__dfrtp_1",
        ".ends top",
    ]


@pytest.mark.parametrize("cells", [
    {"a": {**INVERTER, "type": "sky130_fd_sc_hd__nokit_1"}},
    {"a": {**INVERTER, "connections": {"A": [4]}}},
    {"a": {**INVERTER, "connections": {"A": [3, 4], "Y": [6]}}},
    {"a": {**INVERTER, "connections": {"A": ["x"], "Y": [6]}}},
])
def test_netlist_refuses_unknown_cells_and_bad_pins(cells):
    with pytest.raises(cell_netlist.NetlistError):
        cell_netlist.subcircuit(netlist(cells), "top", cell_netlist.cell_ports(LIBRARY))


def test_netlist_refuses_a_missing_module_or_library():
    with pytest.raises(cell_netlist.NetlistError):
        cell_netlist.subcircuit(netlist({}), "other", cell_netlist.cell_ports(LIBRARY))
    with pytest.raises(cell_netlist.NetlistError):
        cell_netlist.cell_ports("* nothing here\n")


# ----------------------------------------------------------------------------
# Liberty leakage
# ----------------------------------------------------------------------------
LIBERTY = """library (test) {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 0.25;
        leakage_power () { value : 9.0; }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0;
        cell_leakage_power : 2.0;
    }
}
"""


def test_leakage_known_answer():
    table = leakage.cell_leakage(LIBERTY)
    assert table == {"sky130_fd_sc_hd__inv_1": 0.25, "sky130_fd_sc_hd__dfrtp_1": 2.0}
    total, count = leakage.module_leakage(netlist({"a": INVERTER, "b": FLOP, "c": INVERTER}), "top", table)
    assert total == pytest.approx(2.5) and count == 3


def test_leakage_follows_the_unit():
    table = leakage.cell_leakage(LIBERTY.replace('"1nW"', '"1uW"'))
    assert table["sky130_fd_sc_hd__inv_1"] == pytest.approx(250.0)


@pytest.mark.parametrize("text", [
    LIBERTY.replace('leakage_power_unit : "1nW";', ""),
    LIBERTY.replace('"1nW"', '"3nW"'),
    LIBERTY.replace("cell_leakage_power", "area"),
    "",
])
def test_leakage_refuses_a_library_without_units_or_values(text):
    with pytest.raises(leakage.LibertyError):
        leakage.cell_leakage(text)


def test_leakage_refuses_an_unknown_cell_or_an_empty_module():
    table = leakage.cell_leakage(LIBERTY)
    with pytest.raises(leakage.LibertyError):
        leakage.module_leakage(netlist({"a": {**INVERTER, "type": "sky130_fd_sc_hd__nokit_1"}}), "top", table)
    with pytest.raises(leakage.LibertyError):
        leakage.module_leakage(netlist({}), "top", table)


def test_tools_exit_non_zero_on_a_garbled_netlist(tmp_path):
    source = tmp_path / "netlist.json"
    source.write_text("{ not json")
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    with pytest.raises(json.JSONDecodeError):
        cell_netlist.main([str(source), "top", str(library), str(tmp_path / "out.sp")])
