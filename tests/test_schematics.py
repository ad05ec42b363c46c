import re
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = tomllib.loads((ROOT / "signoff/beadle.toml").read_text())["library"]["cells"]


def net_terminals(text):
    count = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "Cc":
            nodes = words[1:3]
        else:
            nodes = [w for w in words[1:] if "=" not in w][:-1]
        for node in nodes:
            count[node] = count.get(node, 0) + 1
    return count


def stray_nets(text):
    header = re.search(r"^\.subckt \S+ (.*)$", text, re.M)
    if header is None:
        raise ValueError("no .subckt line")
    ports = header.group(1).split()
    count = net_terminals(text)
    return sorted(net for net, n in count.items()
                  if re.fullmatch(r"net\d+", net) or (n < 2 and net not in ports))


class Schematics(unittest.TestCase):
    def test_every_leaf_has_one_source(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.assertTrue((ROOT / "xschem" / f"{cell}.sch").is_file())
                self.assertFalse((ROOT / "design" / f"{cell}.spice").exists())

    def test_drawn_schematics_are_wired(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                text = (ROOT / "xschem" / f"{cell}.sch").read_text()
                self.assertNotIn("typed out by", text)
                self.assertRegex(text, re.compile(r"^N ", re.M))

    def test_every_net_is_labelled_and_connected(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                netlist = (ROOT / "build/netlist" / f"{cell}.spice").read_text()
                self.assertEqual(stray_nets(netlist), [])



class StrayNets(unittest.TestCase):
    GOOD = ".subckt cell a b\nXM1 a b n1 b sg13_lv_nmos w=1u l=1u ng=1 m=1\nC1 n1 b 1f m=1\n.ends\n"

    def test_good_cell(self):
        self.assertEqual(stray_nets(self.GOOD), [])

    def test_unlabelled_node_is_found(self):
        self.assertEqual(stray_nets(self.GOOD.replace("n1 b sg13", "net3 b sg13")), ["n1", "net3"])

    def test_load_on_a_floating_label_is_found(self):
        self.assertEqual(stray_nets(self.GOOD.replace("C1 n1", "C1 n2")), ["n1", "n2"])

    def test_missing_header_fails(self):
        with self.assertRaises(ValueError):
            stray_nets(self.GOOD.replace(".subckt cell a b", "* no header"))



if __name__ == "__main__":
    unittest.main()
