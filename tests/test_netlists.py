# Shipped netlist tests
import glob
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
SHIPPED = ("cells", "circuits")

# ngspice elements that are no part of the kit: sources, XSPICE models, ideal switches and lines
IDEAL = {
    "v": "independent voltage source",
    "i": "independent current source",
    "e": "voltage-controlled voltage source",
    "f": "current-controlled current source",
    "g": "voltage-controlled current source",
    "h": "current-controlled voltage source",
    "b": "behavioural source",
    "a": "XSPICE element",
    "s": "ideal voltage-controlled switch",
    "w": "ideal current-controlled switch",
    "t": "ideal transmission line",
    "o": "ideal lossy transmission line",
    "u": "ideal RC line",
}


class NetlistError(Exception):
    pass


def ideal_elements(path):
    """Return (subcircuit, line, element, kind) for every ideal element in a netlist file."""
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")

    found = []
    subcircuits = 0
    current = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*") or line.startswith("+"):
            continue
        word = line.split()[0].lower()

        # subcircuit bounds
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current}")
            if len(line.split()) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            current = line.split()[1].lower()
            subcircuits += 1
            continue
        if word == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends outside a subcircuit")
            current = None
            continue

        # files this reader cannot see
        if word.startswith(".inc") or word.startswith(".lib"):
            raise NetlistError(f"{path}:{number}: {word} pulls in a netlist that this check cannot read")
        if word.startswith("."):
            continue

        if not word[0].isalpha():
            raise NetlistError(f"{path}:{number}: cannot read '{line}'")
        if word[0] in IDEAL:
            found.append((current or "(top level)", number, line.split()[0], IDEAL[word[0]]))

    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    if subcircuits == 0:
        raise NetlistError(f"{path}: holds no subcircuit")
    return found


class ShippedNetlists(unittest.TestCase):

    def test_no_ideal_elements(self):
        files = sorted(path for folder in SHIPPED for path in glob.glob(os.path.join(ROOT, folder, "*.spice")))
        self.assertGreater(len(files), 10, "too few shipped netlists found")
        for path in files:
            with self.subTest(netlist=os.path.relpath(path, ROOT)):
                found = ideal_elements(path)
                print(f"{os.path.relpath(path, ROOT)}: {len(found)} ideal elements")
                self.assertEqual(found, [], "\n".join(
                    f"{os.path.relpath(path, ROOT)}:{line}: {element} in {subcircuit}, {kind}"
                    for subcircuit, line, element, kind in found))


class Reader(unittest.TestCase):

    def case(self, name):
        return os.path.join(HERE, "cases", name)

    def test_every_kind_found(self):
        found = ideal_elements(self.case("netlist_ideal_elements.spice"))
        self.assertEqual([(subcircuit, element) for subcircuit, _, element, _ in found], [
            ("sources", "Vsense"), ("sources", "ibias"),
            ("controlled", "Egain"), ("controlled", "fmirror"), ("controlled", "Vx"),
            ("controlled", "G1"), ("controlled", "Hsense"), ("controlled", "Bexpr"),
            ("xspice", "aand"),
            ("switches", "S1"), ("switches", "W1"), ("switches", "Vx"), ("switches", "T1"),
        ])
        self.assertEqual(found[0][1], 9)
        self.assertEqual(found[1][3], "independent current source")

    def test_kit_devices_and_wire_loads_pass(self):
        found = ideal_elements(self.case("opamp_netlist.spice"))
        self.assertEqual(found, [])

    def test_missing(self):
        with self.assertRaisesRegex(NetlistError, "cannot read"):
            ideal_elements(self.case("no_such_netlist.spice"))

    def test_unended(self):
        with self.assertRaisesRegex(NetlistError, "has no .ends"):
            ideal_elements(self.case("netlist_unended.spice"))

    def test_include(self):
        with self.assertRaisesRegex(NetlistError, "cannot read"):
            ideal_elements(self.case("netlist_include.spice"))

    def test_no_subcircuit(self):
        with self.assertRaisesRegex(NetlistError, "holds no subcircuit"):
            ideal_elements(self.case("netlist_no_subcircuit.spice"))


if __name__ == "__main__":
    unittest.main()
