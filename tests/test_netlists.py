"""Netlist structure tests"""

import glob
import os
import re
import sys
import tomllib
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

from netlist import logical_lines as spice_lines  # noqa: E402

OWN_CELLS = ("prot", "tgate", "ota", "bias", "precharge", "mux8", "core", "whelkmux")


def project_netlists():
    return sorted(glob.glob(os.path.join(ROOT, "bench", "*.sp")) +
                  glob.glob(os.path.join(ROOT, "bench", "*.spice")) +
                  glob.glob(os.path.join(ROOT, "spice", "*.spice")))


def core_problems(paths):
    """Places where a deck could carry its own copy of core beside signoff's."""
    problems = []
    for path in paths:
        name = os.path.relpath(path, ROOT)
        for line in spice_lines(path):
            words = line.split()
            if words[0].lower() == ".include" and "core" in os.path.basename(words[-1].strip("'\"")):
                problems.append(f"{name} includes {words[-1]}")
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "core" \
                    and not name.endswith(os.path.join("spice", "core.spice")):
                problems.append(f"{name} defines core")
    return problems


def multiplied_instances(paths):
    """Instances of the project's own cells that carry an m= multiplier."""
    found = []
    for path in paths:
        for line in spice_lines(path):
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            cells = [word for word in words[1:] if "=" not in word]
            if cells and cells[-1].lower() in OWN_CELLS and \
                    any(re.match(r"(?i)^m\s*=", word) for word in words):
                found.append(f"{os.path.relpath(path, ROOT)}: {line.strip()}")
    return found


class CoreDefinition(unittest.TestCase):
    def test_core_comes_only_from_signoff(self):
        print("netlists: no deck or level includes or defines core")
        self.assertEqual(core_problems(project_netlists()), [])

    def test_core_is_a_listed_cell(self):
        print("netlists: signoff lists core, from spice/core.spice")
        with open(os.path.join(ROOT, "signoff", "whelkmux.toml"), "rb") as handle:
            configuration = tomllib.load(handle)
        self.assertIn("core", configuration["library"]["cells"])
        cores = [cell for cell in configuration.get("cell", []) if cell["name"] == "core"]
        self.assertEqual(len(cores), 1)
        self.assertTrue(cores[0].get("layout") or cores[0].get("schematic") == "spice/core.spice")

    def test_a_second_core_is_caught(self):
        print("netlists: a deck with its own core is caught")
        case = os.path.join(ROOT, "tests", "cases", "netlists", "second_core.sp")
        self.assertEqual(len(core_problems([case])), 2)


class Multipliers(unittest.TestCase):
    def test_no_multiplier_on_own_cells(self):
        print("netlists: no m= on the project's own subcircuits")
        self.assertEqual(multiplied_instances(project_netlists()), [])

    def test_a_multiplier_is_caught(self):
        print("netlists: an m= on an own cell is caught, one on a kit device is not")
        case = os.path.join(ROOT, "tests", "cases", "netlists", "multiplied.sp")
        self.assertEqual(len(multiplied_instances([case])), 1)


if __name__ == "__main__":
    unittest.main()
