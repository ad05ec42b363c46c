import re
import sys
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spice2sch  # noqa: E402

LEVELS = {"integ_core", "channel"}
CELLS = tomllib.loads((ROOT / "signoff/beadle.toml").read_text())["library"]["cells"]
TYPED = sorted(p for p in (ROOT / "design").glob("*.spice") if p.stem not in LEVELS)
DRAWN = sorted(cell for cell in CELLS if not (ROOT / "design" / f"{cell}.spice").exists())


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


def device_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith(("*", ".")):
            lines.append(re.sub(r"\s+m=1$", "", line) if line.upper().startswith("C") else line)
    return sorted(lines)


class Schematics(unittest.TestCase):
    def test_every_leaf_has_one_source(self):
        self.assertEqual(sorted([p.stem for p in TYPED] + DRAWN), sorted(CELLS))
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.assertTrue((ROOT / "xschem" / f"{cell}.sch").is_file())

    def test_drawn_schematics_are_wired(self):
        for cell in DRAWN:
            with self.subTest(cell=cell):
                text = (ROOT / "xschem" / f"{cell}.sch").read_text()
                self.assertNotIn("typed out by", text)
                self.assertRegex(text, re.compile(r"^N ", re.M))

    def test_every_net_is_labelled_and_connected(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                netlist = (ROOT / "build/netlist" / f"{cell}.spice").read_text()
                self.assertEqual(stray_nets(netlist), [])

    def test_committed_schematics_are_current(self):
        for leaf in TYPED:
            with self.subTest(leaf=leaf.stem):
                _, text = spice2sch.schematic(leaf.read_text())
                self.assertEqual((ROOT / "xschem" / f"{leaf.stem}.sch").read_text(), text)

    def test_xschem_netlist_matches_the_leaf(self):
        for leaf in TYPED:
            with self.subTest(leaf=leaf.stem):
                netlist = (ROOT / "build/netlist" / f"{leaf.stem}.spice").read_text()
                header = re.search(r"^\.subckt (.*)$", netlist, re.M).group(1).split()
                name, ports, _ = spice2sch.parse(leaf.read_text())
                self.assertEqual(header, [name] + ports)
                self.assertEqual(device_lines(netlist), device_lines(leaf.read_text()))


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


class Format(unittest.TestCase):
    GOOD = ".subckt cell a b\n* why\nXM1 a b b b sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends cell\n"

    def test_good_cell(self):
        name, ports, devices = spice2sch.parse(self.GOOD)
        self.assertEqual((name, ports), ("cell", ["a", "b"]))
        self.assertEqual(devices[0][4], "why")

    def test_continuation_line_fails(self):
        with self.assertRaises(spice2sch.FormatError):
            spice2sch.parse(self.GOOD.replace("m=1\n", "\n+ m=1\n"))

    def test_multiplier_fails(self):
        with self.assertRaises(spice2sch.FormatError):
            spice2sch.parse(self.GOOD.replace("m=1", "m=4"))

    def test_unknown_device_fails(self):
        with self.assertRaises(spice2sch.FormatError):
            spice2sch.parse(self.GOOD.replace("sg13_lv_nmos", "nfet_made_up"))

    def test_unterminated_cell_fails(self):
        with self.assertRaises(spice2sch.FormatError):
            spice2sch.parse(self.GOOD.replace(".ends cell\n", ""))

    def test_pins_land_on_labels(self):
        _, text = spice2sch.schematic(self.GOOD)
        self.assertIn("C {lab_pin.sym} 20 -30 0 0 {name=l_M1_20_-30 lab=a}", text)
        self.assertIn("C {lab_pin.sym} -20 0 0 0 {name=l_M1_-20_0 lab=b}", text)


if __name__ == "__main__":
    unittest.main()
