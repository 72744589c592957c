"""Sign-off configuration tests"""

import os
import tomllib
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def load(name):
    with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
        return tomllib.load(handle)


class LeafCorners(unittest.TestCase):
    def test_leaves_carry_the_locked_corners(self):
        print("configs: prot, prot33, limbias, tgate and both macros are judged at the locked corners, parameters included")
        locked = load("whelkmux.limits.toml")["corner"]
        for name in ("prot.toml", "prot33.toml", "limbias.toml", "tgate.toml", "macro.toml", "macro33.toml"):
            with self.subTest(config=name):
                self.assertEqual(load(name)["corner"], locked)


class LeafLayouts(unittest.TestCase):
    def test_channel_simulates_the_drawn_leaves(self):
        print("configs: the channel's configuration gives prot and tgate their built layouts")
        cells = {cell["name"]: cell for cell in load("whelkmux.toml")["cell"]}
        for name in ("prot", "tgate"):
            with self.subTest(cell=name):
                self.assertEqual(cells[name].get("layout"), f"build/layout/{name}.gds")
                self.assertEqual(load(f"{name}.toml")["library"]["layout"], f"build/layout/{name}.gds")

    def test_variant_simulates_the_drawn_leaves(self):
        print("configs: whelkmux33's configuration gives prot33, tgate and limbias their built layouts")
        cells = {cell["name"]: cell for cell in load("whelkmux33.toml")["cell"]}
        for name in ("prot33", "tgate", "limbias"):
            with self.subTest(cell=name):
                self.assertEqual(cells[name].get("layout"), f"build/layout/{name}.gds")
                self.assertEqual(load(f"{name}.toml")["library"]["layout"], f"build/layout/{name}.gds")


if __name__ == "__main__":
    unittest.main()
