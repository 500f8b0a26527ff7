import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gates2spice  # noqa: E402

CELLS = gates2spice.read_cell_ports(ROOT / "tests/cases/tiny_cells.spice")


def netlist():
    """Every port of the control logic, one inverter and one flip-flop."""
    ports = {}
    bit = 2
    for name in gates2spice.PORT_ORDER:
        base = name.split("[")[0]
        if base in ports:
            ports[base]["bits"].append(bit)
        else:
            direction = "input" if name in gates2spice.PORT_ORDER[:8] else "output"
            ports[base] = {"direction": direction, "bits": [bit]}
        bit += 1
    ports["thr"]["bits"].reverse()
    ports["thr"]["offset"] = 0
    ports["seg_vss"]["bits"].reverse()
    ports["seg_vss"]["offset"] = 1
    cells = {
        "u_inv": {"type": "sg13g2_inv_1", "connections": {"A": [ports["trip"]["bits"][0]], "Y": [100]}},
        "u_ff": {"type": "sg13g2_dfrbpq_1", "connections": {
            "CLK": [ports["clk"]["bits"][0]], "D": [100], "RESET_B": ["1"],
            "Q": [ports["flag"]["bits"][0]]}},
    }
    netnames = {"inner$1": {"bits": [100]}}
    return {"modules": {"headsag_ctrl": {"ports": ports, "cells": cells, "netnames": netnames}}}


def test_known_netlist():
    text = gates2spice.convert(netlist(), CELLS, "headsag_ctrl")
    lines = text.splitlines()
    assert lines[1].split()[4:7] == ["thr_2", "thr_1", "thr_0"]
    assert lines[1].split()[-4:] == ["flag", "rst_n", "vdd", "vss"]
    assert "seg_vss_8 seg_vss_7" in lines[1]
    assert "xg0 flag clk inner_1 vdd vdd vss sg13g2_dfrbpq_1" in lines
    assert "xg1 inner_1 trip vdd vss sg13g2_inv_1" in lines
    assert lines[-1] == ".ends headsag_ctrl_gates"


def test_constant_zero_goes_to_ground():
    design = netlist()
    design["modules"]["headsag_ctrl"]["cells"]["u_ff"]["connections"]["RESET_B"] = ["0"]
    text = gates2spice.convert(design, CELLS, "headsag_ctrl")
    assert "xg0 flag clk inner_1 vss vdd vss sg13g2_dfrbpq_1" in text


def test_missing_port_fails():
    design = netlist()
    del design["modules"]["headsag_ctrl"]["ports"]["rst_n"]
    with pytest.raises(ValueError, match="rst_n"):
        gates2spice.convert(design, CELLS, "headsag_ctrl")


def test_unknown_cell_fails():
    design = copy.deepcopy(netlist())
    design["modules"]["headsag_ctrl"]["cells"]["u_inv"]["type"] = "sg13g2_inv_9"
    with pytest.raises(ValueError, match="sg13g2_inv_9"):
        gates2spice.convert(design, CELLS, "headsag_ctrl")


def test_unconnected_pin_fails():
    design = netlist()
    del design["modules"]["headsag_ctrl"]["cells"]["u_ff"]["connections"]["D"]
    with pytest.raises(ValueError, match="pin D"):
        gates2spice.convert(design, CELLS, "headsag_ctrl")


def test_garbled_json_fails(tmp_path):
    garbled = tmp_path / "netlist.json"
    garbled.write_text('{"modules": {"headsag_ctrl": ')
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts/gates2spice.py"), str(garbled),
         str(ROOT / "tests/cases/tiny_cells.spice"), str(tmp_path / "out.sp")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()


def test_wrong_top_fails(tmp_path):
    source = tmp_path / "netlist.json"
    source.write_text(json.dumps(netlist()))
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts/gates2spice.py"), str(source),
         str(ROOT / "tests/cases/tiny_cells.spice"), str(tmp_path / "out.sp"), "--top", "nokit_top"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit_top" in result.stderr
