"""Run stamp and cell view tests"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import provenance  # noqa: E402
from provenance import ProvenanceError  # noqa: E402

CASES = os.path.join(HERE, "cases", "provenance")
ORDER = ["prot", "tgate", "ota", "bias", "precharge", "core"]


def case(name):
    return os.path.join(CASES, name)


class Stamp(unittest.TestCase):
    def test_stamp_is_read(self):
        print("provenance: a stamp gives its commit and date")
        self.assertEqual(provenance.read_stamp(case("stamp.txt")), ("046a252", "2026-12-25"))

    def test_stamp_without_date_or_file_fails(self):
        print("provenance: a stamp with no date, or no stamp, fails")
        for name in ("stamp_no_date.txt", "no_such.txt"):
            with self.assertRaises(ProvenanceError):
                provenance.read_stamp(case(name))


class Views(unittest.TestCase):
    def test_extracted_and_kit_cells(self):
        print("provenance: extracted cells and a kit cell are told apart")
        views = provenance.cell_views(case("extracted.spice"))
        self.assertEqual(views, {"prot": "extraction", "core": "extraction", "sky130_fd_sc_hd__buf_2": "netlist"})
        self.assertEqual(provenance.views_text(views, ORDER),
                         "``prot`` and ``core`` from Magic's capacitance-only extraction of their layouts "
                         "and the kit's ``sky130_fd_sc_hd__buf_2`` from its netlist")

    def test_schematic_core_with_its_blocks(self):
        print("provenance: a schematic core is one cell, whose blocks come under its heading")
        views = provenance.cell_views(case("schematic.spice"))
        self.assertEqual(views, {"prot": "netlist", "core": "netlist"})
        self.assertEqual(provenance.views_text(views, ORDER), "``prot`` and ``core`` from their schematics")

    def test_unknown_source_or_no_headings_fail(self):
        print("provenance: an unknown source, no headings or no netlist fail")
        for name in ("unknown_source.spice", "no_headings.spice", "no_such.spice"):
            with self.assertRaises(ProvenanceError):
                provenance.cell_views(case(name))

    def test_drawn_cell_from_schematic_fails(self):
        print("provenance: a drawn cell that ran from its schematic, or in no run, fails")
        with self.assertRaises(ProvenanceError):
            provenance.merge_views([case("schematic.spice")], drawn=["core"])
        with self.assertRaises(ProvenanceError):
            provenance.merge_views([case("extracted.spice")], drawn=["tgate"])
        views = provenance.merge_views([case("extracted.spice")] * 2, drawn=["prot", "core"])
        self.assertEqual(views["core"], "extraction")

    def test_two_views_of_one_cell_fail(self):
        print("provenance: a cell that ran from two views fails")
        with self.assertRaises(ProvenanceError):
            provenance.merge_views([case("extracted.spice"), case("schematic.spice")])


if __name__ == "__main__":
    unittest.main()
