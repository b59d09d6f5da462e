# ============================================================================
# check.py  netlist sizes against the sizing scripts
# ============================================================================

import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
from gmid import junction  # noqa: E402

TOLERANCE = 1e-6
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")


def scripts():
    """Every sizing script that names a netlist."""
    found = {}
    for path in sorted((ROOT / "sizing").glob("*.py")):
        if path.stem in ("gmid", "check"):
            continue
        spec = importlib.util.spec_from_file_location(f"sizing_{path.stem}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        if hasattr(module, "NETLIST"):
            found[module.NETLIST] = module
    return found


def devices(path):
    """Kit device instances of one netlist: {name: (model, {key: value})}."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.split("\n"):
        line = re.sub(r"\s[$;].*", "", line).strip()
        if not line or line[0] in "*." or line[0].lower() != "x":
            continue
        words = line.split()
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        if not model.startswith("sky130_fd_pr__"):
            continue
        values = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key.lower()] = float(value)
        if words[0] in found:
            raise ValueError(f"{path}: {words[0]} appears twice")
        found[words[0]] = (model, values)
    return found


def compare(netlist, module):
    """Lines that describe each difference; none when the netlist holds the computed sizes."""
    wanted = module.sizes()
    present = devices(ROOT / netlist)
    problems = []
    for name in sorted(set(wanted) - set(present)):
        problems.append(f"{netlist}: {name} is sized but not in the netlist")
    for name, (model, values) in present.items():
        if name not in wanted:
            problems.append(f"{netlist}: {name} has no computed size")
            continue
        if "m" in values or values.get("nf", 1) != 1:
            problems.append(f"{netlist}: {name} has m or nf")
        for key in ("w", "l"):
            if key not in values or abs(values[key] - wanted[name][key]) > TOLERANCE:
                problems.append(f"{netlist}: {name} {key}={values.get(key)} but the script gives {wanted[name][key]}")
        if MOSFET.match(model):
            for key, value in junction(values.get("w", 0)).items():
                if key not in values or abs(values[key] - value) > TOLERANCE:
                    problems.append(f"{netlist}: {name} {key}={values.get(key)} but its width gives {value}")
    return problems


def main():
    problems, count = [], 0
    sized = scripts()
    for path in sorted((ROOT / "ip").glob("*.spice")):
        netlist = str(path.relative_to(ROOT))
        if devices(path) and netlist not in sized:
            problems.append(f"{netlist}: kit devices but no sizing script")
    for netlist, module in sized.items():
        problems += compare(netlist, module)
        count += len(module.sizes())
    for line in problems:
        print(line)
    print(f"sizing check: {count} devices, {len(problems)} differences")
    return 1 if problems or not count else 0


if __name__ == "__main__":
    sys.exit(main())
