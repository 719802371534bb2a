import contextlib
import io
import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "synth"))

import gate_spice

LIBRARY = """* two kit-like cells
.subckt inv Y A VDD VSS
.ends inv
.subckt flop Q CLK D RESET_B VDD VSS
.ends flop
"""


def netlist(cells, ports=None, netnames=None):
    ports = ports or {"A": {"direction": "input", "bits": [2]},
                      "CLK": {"direction": "input", "bits": [3]},
                      "Q": {"direction": "output", "bits": [5, 6]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": netnames or {}}}}


INVERTER = {"hide_name": 1, "type": "inv", "connections": {"A": [2], "Y": [4]}}
FLOP = {"hide_name": 0, "type": "flop", "connections": {"CLK": [3], "D": [4], "Q": [6], "RESET_B": [2]}}


class Subcircuit(unittest.TestCase):
    def setUp(self):
        self.library = gate_spice.cell_ports(LIBRARY)

    def test_ports_of_library(self):
        self.assertEqual(self.library["flop"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])

    def test_known_netlist(self):
        text = gate_spice.subcircuit(netlist({"$inv": INVERTER, "state": FLOP}), "top", self.library)
        self.assertEqual(text.splitlines(), [
            ".subckt top A CLK Q1 Q0 VDD VSS",
            "xg1 n4 A VDD VSS inv",
            "xstate Q1 CLK n4 A VDD VSS flop",
            ".ends top",
        ])

    def test_pin_order_follows_library(self):
        swapped = gate_spice.cell_ports(LIBRARY.replace("inv Y A", "inv A Y"))
        text = gate_spice.subcircuit(netlist({"$inv": INVERTER}), "top", swapped)
        self.assertIn("xg1 A n4 VDD VSS inv", text)

    def test_named_net(self):
        text = gate_spice.subcircuit(netlist({"$inv": INVERTER}, netnames={"shift": {"bits": [4]}}),
                                     "top", self.library)
        self.assertIn("xg1 shift A VDD VSS inv", text)

    def test_open_pin(self):
        loose = dict(FLOP, connections={"CLK": [3], "D": [2], "RESET_B": [2]})
        text = gate_spice.subcircuit(netlist({"state": loose}), "top", self.library)
        self.assertIn("xstate open_state_Q CLK A A VDD VSS flop", text)

    def test_unknown_cell(self):
        with self.assertRaises(gate_spice.NetlistError):
            gate_spice.subcircuit(netlist({"x": dict(INVERTER, type="nand9")}), "top", self.library)

    def test_unknown_pin(self):
        with self.assertRaises(gate_spice.NetlistError):
            gate_spice.subcircuit(netlist({"x": dict(INVERTER, connections={"A": [2], "Z": [4]})}),
                                  "top", self.library)

    def test_constant_port(self):
        ports = {"A": {"direction": "input", "bits": [2]}, "Q": {"direction": "output", "bits": ["0"]}}
        with self.assertRaises(gate_spice.NetlistError):
            gate_spice.subcircuit(netlist({}, ports), "top", self.library)

    def test_ports_on_one_net(self):
        ports = {"A": {"direction": "input", "bits": [2]}, "Q": {"direction": "output", "bits": [2]}}
        with self.assertRaises(gate_spice.NetlistError):
            gate_spice.subcircuit(netlist({}, ports), "top", self.library)

    def test_missing_top(self):
        with self.assertRaises(gate_spice.NetlistError):
            gate_spice.subcircuit(netlist({}), "other", self.library)

    def test_empty_library(self):
        with self.assertRaises(gate_spice.NetlistError):
            gate_spice.cell_ports("* nothing\n")


class Command(unittest.TestCase):
    def run_main(self, arguments):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = gate_spice.main(arguments)
        return status, output.getvalue()

    def test_writes_subcircuit(self):
        with tempfile.TemporaryDirectory() as folder:
            json_path = Path(folder) / "top.json"
            cells_path = Path(folder) / "cells.spice"
            json_path.write_text(json.dumps(netlist({"$inv": INVERTER})))
            cells_path.write_text(LIBRARY)
            status, output = self.run_main([str(json_path), str(cells_path), "top"])
        self.assertEqual(status, 0)
        self.assertIn(".subckt top A CLK Q1 Q0 VDD VSS", output)

    def test_missing_netlist(self):
        status, output = self.run_main(["missing.json", "missing.spice", "top"])
        self.assertEqual((status, output), (1, ""))

    def test_garbled_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            json_path = Path(folder) / "top.json"
            json_path.write_text("{ not json")
            status, output = self.run_main([str(json_path), "missing.spice", "top"])
        self.assertEqual((status, output), (1, ""))


if __name__ == "__main__":
    unittest.main()
