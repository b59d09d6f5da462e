# ============================================================================
# standin.py  stand-in for the extracted core, for bench tests
# ============================================================================
# Until the drawn core is extracted, the benches are proved on this copy: the
# schematic core flattened with names joined by _, as the extraction names
# its nets, its devices renumbered X0, X1 and so on, its capacitors Cw0, Cw1,
# and the drain and source of every other MOSFET swapped, as Magic may list
# them either way. It holds no parasitics and simulates like the schematic.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import netlist  # noqa: E402


def standin(text=None):
    """The stand-in's flat copy of core, from the schematic or a given netlist."""
    core = netlist.flatten(text or netlist.read_file(ROOT / "ip/core.spice"), "core")
    devices, capacitors = 0, 0
    for part in core.elements:
        if part.model:
            part.name = f"x{devices}"
            if part in core.mosfets() and devices % 2:
                part.nodes[0], part.nodes[2] = part.nodes[2], part.nodes[0]
            devices += 1
        elif part.name.startswith("c"):
            part.name = f"cw{capacitors}"
            capacitors += 1
        else:
            raise netlist.NetlistError(f"{part.name}: the stand-in takes kit devices and capacitors only")
    return core


def main(path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("* core, stand-in for its extraction, written by tests/standin.py\n" + standin().text())
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 tests/standin.py OUTPUT.spice")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
