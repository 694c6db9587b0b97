# ----------------------------------------------------------------------------
# test_ctrl_spice.py           the controller netlist writer
# ----------------------------------------------------------------------------
import pytest

import ctrl_spice

KIT = ctrl_spice.kit_ports("""
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
""")


def netlist(cells, ports=None):
    ports = ports or {
        "a": {"direction": "input", "bits": [2]},
        "b": {"direction": "input", "bits": [3]},
        "y": {"direction": "output", "bits": [4, 5]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {"inner": {"bits": [6]}}}}}


def test_pins_connect_by_name_in_kit_order():
    cells = {"$g1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [4], "B": [3], "A": [2]}},
             "$g2": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [3], "Y": [5], "B": [6]}}}
    text = ctrl_spice.write_spice(netlist(cells), KIT, top="top")
    lines = [line for line in text.splitlines() if line.startswith("x")]
    assert lines[0] == "xg1 a b vss vss vdd vdd y0 sky130_fd_sc_hd__nand2_1"
    assert lines[1] == "xg2 b n6 vss vss vdd vdd y1 sky130_fd_sc_hd__nand2_1"
    assert ".subckt top a b y0 y1 vdd vss" in text


def test_unknown_cell_fails():
    cells = {"$g1": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {"A": [2]}}}
    with pytest.raises(KeyError):
        ctrl_spice.write_spice(netlist(cells), KIT, top="top")


def test_unconnected_input_pin_fails():
    cells = {"$g1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "Y": [4]}}}
    with pytest.raises(KeyError):
        ctrl_spice.write_spice(netlist(cells), KIT, top="top")


def test_ports_sharing_a_net_fail():
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2, 3]}}
    cells = {"$g1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [2], "Y": [3]}}}
    with pytest.raises(ValueError):
        ctrl_spice.write_spice(netlist(cells, ports), KIT, top="top")


def test_constant_output_fails():
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": ["1"]}}
    with pytest.raises(ValueError):
        ctrl_spice.write_spice(netlist({}, ports), KIT, top="top")
