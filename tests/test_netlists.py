"""Netlist structure tests"""

import glob
import os
import re
import sys
import tomllib
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

from netlist import logical_lines as spice_lines, subcircuits  # noqa: E402

OWN_CELLS = ("prot", "tgate", "ota", "bias", "precharge", "mux8", "core", "whelkmux", "wire_loads",
             "prot33", "limbias", "whelkmux33")
CHANNELS = ("whelkmux.spice", "whelkmux33.spice")
LEAF_JOINS = {"inner0": 5e-15, "inner1": 5e-15, "inner2": 5e-15, "inner3": 5e-15, "inner4": 5e-15,
              "inner5": 5e-15, "inner6": 5e-15, "inner7": 5e-15, "muxout": 20e-15}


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


def included(path):
    return [os.path.basename(line.split()[-1].strip("'\"")) for line in spice_lines(path)
            if line.split()[0].lower() == ".include"]


def instantiated(path):
    """Cells that a netlist instantiates at its top level, outside any .subckt."""
    cells = []
    depth = 0
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            cells.append([word for word in words[1:] if "=" not in word][-1].lower())
    return cells


def missing_wire_loads(paths):
    """Decks that join the leaves without the estimated loads of the wires between them."""
    problems = []
    for path in paths:
        name = os.path.relpath(path, ROOT)
        cells = instantiated(path)
        for channel in CHANNELS:
            if channel in included(path) and "wire_loads.spice" not in included(path):
                problems.append(f"{name} includes {channel} without wire_loads.spice")
        if "mux8" in cells and "wire_loads" not in cells:
            problems.append(f"{name} joins the leaves through mux8 without wire_loads")
    return problems


def capacitors(path, cell):
    """Capacitance on each node of a cell's C lines, in farads."""
    loads = {}
    inside = False
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            value = words[3].lower().rstrip("f")
            node = words[1] if words[2] in ("vss", "0") else words[2]
            loads[node] = loads.get(node, 0.0) + float(value) * 1e-15
    return loads


class WireLoads(unittest.TestCase):
    def test_every_deck_has_the_loads_between_the_leaves(self):
        print("netlists: every deck that joins the leaves carries wire_loads")
        decks = project_netlists() + sorted(glob.glob(os.path.join(ROOT, "model", "decks", "*.sp")))
        self.assertEqual(missing_wire_loads(decks), [])

    def test_a_deck_without_them_is_caught(self):
        print("netlists: a deck without wire_loads is caught")
        case = os.path.join(ROOT, "tests", "cases", "netlists", "no_wire_loads.sp")
        self.assertEqual(len(missing_wire_loads([case])), 2)

    def test_load_values(self):
        print("netlists: 5 fF on each inner node and 20 fF on muxout")
        loads = capacitors(os.path.join(ROOT, "spice", "wire_loads.spice"), "wire_loads")
        self.assertEqual(set(loads), set(LEAF_JOINS))
        for node, value in LEAF_JOINS.items():
            self.assertAlmostEqual(loads[node], value, delta=1e-18, msg=node)

    def test_leaves_hold_no_load_between_them(self):
        print("netlists: the inner nodes of prot and prot33 and tgate's b carry no load of their own")
        for cell, node in (("prot", "inner"), ("prot33", "inner"), ("tgate", "b")):
            path = os.path.join(ROOT, "build", f"{cell}.spice")
            self.assertTrue(os.path.isfile(path), f"{path} is not built")
            self.assertNotIn(node, capacitors(path, cell), cell)

    def test_macro_lvs_views_leave_them_out(self):
        for macro in ("whelkmux", "whelkmux33"):
            print(f"netlists: {macro}'s LVS view has no wire_loads and no ideal capacitor")
            path = os.path.join(ROOT, "build", "lvs", f"{macro}.spice")
            self.assertTrue(os.path.isfile(path), f"{path} is not built")
            cells = subcircuits(path)
            self.assertIn(macro, cells)
            self.assertNotIn("wire_loads", cells)
            for name in cells:
                with self.subTest(macro=macro, cell=name):
                    self.assertEqual(capacitors(path, name), {})
                    self.assertFalse(any(line.split()[-1].lower() == "wire_loads" for line in cells[name]["lines"]))


def variant_problems(path):
    """Ways in which whelkmux33 differs from whelkmux beyond its inputs and its limiter bias."""
    problems = []
    base = subcircuits(os.path.join(ROOT, "spice", "whelkmux.spice"))["whelkmux"]
    variant = subcircuits(path).get("whelkmux33")
    if variant is None:
        return [f"{os.path.relpath(path, ROOT)} defines no whelkmux33"]
    if variant["ports"] != base["ports"][:-1] + ["vddh", "vss"]:
        problems.append(f"ports {' '.join(variant['ports'])}")

    # the mux, the wire loads and the core join exactly as in whelkmux
    shared = [line.split() for line in base["lines"] if not line.split()[-1].lower() == "prot"]
    lines = [line.split() for line in variant["lines"]]
    for words in shared:
        if words not in lines:
            problems.append(f"{words[0]} differs from whelkmux")

    # eight protection cells on one vlim, and one bias for it
    wanted = [["xprot%d" % index, "in%d" % index, "inner%d" % index, "vlim", "vddh", "vdd", "vss", "prot33"]
              for index in range(8)] + [["xlimbias", "vlim", "vddh", "vdd", "vss", "limbias"]]
    for words in wanted:
        if words not in lines:
            problems.append(f"{words[0]} is not {' '.join(words[1:])}")
    extra = [words[0] for words in lines if words not in wanted and words not in shared]
    if extra:
        problems.append(f"other instances: {' '.join(extra)}")
    return problems


class Variant(unittest.TestCase):
    def test_variant_joins_the_leaves_as_whelkmux(self):
        print("netlists: whelkmux33 joins mux8, wire_loads and core as whelkmux does")
        self.assertEqual(variant_problems(os.path.join(ROOT, "spice", "whelkmux33.spice")), [])

    def test_a_wrong_join_is_caught(self):
        print("netlists: a variant with a limiter gate on vdd and no limbias is caught")
        case = os.path.join(ROOT, "tests", "cases", "netlists", "variant_wrong_join.spice")
        self.assertEqual(len(variant_problems(case)), 3)

    def test_a_missing_variant_is_caught(self):
        print("netlists: a file without whelkmux33 is caught")
        self.assertEqual(len(variant_problems(os.path.join(ROOT, "spice", "mux8.spice"))), 1)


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
