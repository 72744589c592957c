# gm/ID table and sizing tests

import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "sizing"))

import gmid  # noqa: E402

# square-law case, as typed into the case generator
KPRIME = 200e-6


def threshold(width):
    return 0.4 + 0.05 / width


def say(text):
    print(f"  {text}", file=sys.stderr, flush=True)


class SquareLaw(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.table = gmid.read_sweep(os.path.join(CASES, "square_law_sweep.tsv"))

    def test_gm_id_is_two_over_overdrive(self):
        for overdrive in (0.1, 0.2, 0.25, 0.4):
            vgs = gmid.lookup(self.table, "VGS", L=2.0, W=5.0, gm_id=2 / overdrive)
            found = vgs - threshold(5.0)
            say(f"gm/ID {2 / overdrive:.1f}: overdrive {found:.4f} V, expected {overdrive:.4f} V")
            self.assertAlmostEqual(found, overdrive, delta=0.01 * overdrive)

    def test_gm_id_on_the_grid(self):
        # VGS 0.66 V at W = 5 um is an overdrive of 0.25 V
        ratio = self.table.curve("gm_id", L=1.0, W=5.0)
        index = int(round(0.66 / 0.01))
        say(f"gm/ID at an overdrive of 0.25 V: {ratio[index]:.4f}, expected 8")
        self.assertAlmostEqual(ratio[index], 8.0, delta=0.01)

    def test_density(self):
        for length in (1.0, 2.0, 4.0):
            density = gmid.lookup(self.table, "density", L=length, W=2.0, gm_id=10.0)
            expected = 0.5 * KPRIME / length * 0.2 ** 2
            say(f"ID/W at gm/ID 10 and L {length}: {density * 1e6:.3f} uA/um, expected {expected * 1e6:.3f}")
            self.assertAlmostEqual(density / expected, 1.0, delta=0.01)


class SwappedGeometry(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.table = gmid.read_sweep(os.path.join(CASES, "square_law_sweep.tsv"))

    def test_grids_differ(self):
        say(f"length grid {self.table.lengths}, width grid {self.table.widths}")
        self.assertNotEqual(len(self.table.lengths), len(self.table.widths))

    def test_swap_of_length_and_width_fails(self):
        for length, width in ((2.0, 5.0), (4.0, 2.0)):
            right = gmid.lookup(self.table, "VGS", L=length, W=width, gm_id=10.0)
            self.assertAlmostEqual(right, threshold(width) + 0.2, delta=0.002)
            with self.assertRaises(ValueError) as caught:
                gmid.lookup(self.table, "VGS", L=width, W=length, gm_id=10.0)
            say(f"L={length} W={width} gives VGS {right:.3f} V; swapped: {caught.exception}")

    def test_width_and_length_move_different_answers(self):
        narrow = gmid.lookup(self.table, "VGS", L=2.0, W=2.0, gm_id=10.0)
        wide = gmid.lookup(self.table, "VGS", L=2.0, W=5.0, gm_id=10.0)
        short = gmid.lookup(self.table, "density", L=1.0, W=2.0, gm_id=10.0)
        long = gmid.lookup(self.table, "density", L=4.0, W=2.0, gm_id=10.0)
        say(f"VGS {narrow:.3f} V at W 2 um against {wide:.3f} V at W 5 um; "
            f"ID/W ratio of L 1 um to L 4 um {short / long:.2f}")
        self.assertAlmostEqual(narrow - wide, 0.015, delta=0.002)
        self.assertAlmostEqual(short / long, 4.0, delta=0.05)

    def test_positional_geometry_refused(self):
        with self.assertRaises(TypeError):
            gmid.lookup(self.table, "VGS", 2.0, 5.0, 10.0)
        say("positional L and W are refused")


class DamagedFiles(unittest.TestCase):

    def test_truncated_file_fails(self):
        with self.assertRaises(gmid.SweepError) as caught:
            gmid.read_sweep(os.path.join(CASES, "truncated_sweep.tsv"))
        say(f"truncated: {caught.exception}")
        self.assertIn("truncated", str(caught.exception))

    def test_garbled_file_fails(self):
        with self.assertRaises(gmid.SweepError) as caught:
            gmid.read_sweep(os.path.join(CASES, "garbled_sweep.tsv"))
        say(f"garbled: {caught.exception}")
        self.assertIn("unreadable", str(caught.exception))

    def test_missing_file_fails(self):
        with self.assertRaises(gmid.SweepError) as caught:
            gmid.read_sweep(os.path.join(CASES, "no_such_sweep.tsv"))
        say(f"missing: {caught.exception}")


class DesignEquations(unittest.TestCase):

    def test_second_pole_without_node1(self):
        pole = gmid.second_pole(600e-6, 0.0, 2e-12, 1e-12)
        say(f"P2 with no node-1 capacitance: {pole / 1e6:.2f} MHz, expected gm6/CL")
        self.assertAlmostEqual(pole, 600e-6 / (2 * math.pi * 2e-12), delta=1.0)

    def test_node1_lowers_second_pole(self):
        bare = gmid.second_pole(600e-6, 0.0, 2e-12, 1e-12)
        loaded = gmid.second_pole(600e-6, 0.2e-12, 2e-12, 1e-12)
        say(f"P2 falls from {bare / 1e6:.1f} to {loaded / 1e6:.1f} MHz with 0.2 pF on node 1")
        self.assertAlmostEqual(bare / loaded, (0.2 * 2 + 2.2) / 2.0, delta=1e-6)

    def test_needed_gm_inverts_second_pole(self):
        for c1, c2 in ((0.1e-12, 2e-12), (0.3e-12, 1e-12)):
            gm = gmid.stage2_gm_needed(30e6, c1, c2, 1e-12)
            pole = gmid.second_pole(gm, c1, c2, 1e-12)
            say(f"C1 {c1 * 1e12:.1f} pF, C2 {c2 * 1e12:.1f} pF: gm6 {gm * 1e6:.0f} uS gives P2 {pole / 1e6:.2f} MHz")
            self.assertAlmostEqual(pole, 30e6, delta=1.0)

    def test_nulling_resistor_puts_zero_on_pole(self):
        gm6, pole, cc = 700e-6, 45e6, 1e-12
        rz = gmid.nulling_resistor(gm6, pole, cc)
        zero = 1 / (2 * math.pi * cc * (rz - 1 / gm6))
        say(f"Rz {rz / 1e3:.2f} kOhm puts the zero at {zero / 1e6:.2f} MHz, left half-plane")
        self.assertGreater(rz, 1 / gm6)
        self.assertAlmostEqual(zero, pole, delta=1.0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
