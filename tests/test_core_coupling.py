# ============================================================================
# test_core_coupling.py  main gates' coupling to the summing nodes, extracted
# ============================================================================
# Each main gate must couple to each summing node as its mirror image does:
# gp1 and gp2 alike, gn1 and gn2 alike, and the p gates to sum_p as the n
# gates to sum_n (cross terms likewise), within 0.5 fF. Each phase net must
# couple to the p and n members of every signal pair alike, within 0.02 fF.
# The figures come from the sign-off extraction of build/gds/core.gds,
# which the test makes.

import re
import subprocess
from itertools import combinations
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
NETLIST   = ROOT / "build/extracted/core.spice"
LAYOUT    = ROOT / "build/gds/core.gds"
TOLERANCE = 0.5          # fF
PHASE_TOLERANCE = 0.02   # fF

# gate: (its own summing node, the other one)
GATES = {
    "gp1": ("sum_p", "sum_n"),
    "gn1": ("sum_n", "sum_p"),
    "gp2": ("sum_p", "sum_n"),
    "gn2": ("sum_n", "sum_p"),
}

# phase nets of both halves: driver input, middle, true and bar
PHASE_NETS = [net for phase in ("on", "sh", "az") for half in (1, 2)
              for net in (f"{phase}{half}", f"xsw_{phase}{half}_mid",
                          f"xsw_{phase}{half}_true", f"xsw_{phase}{half}_bar")]

# p member, n member
SIGNAL_PAIRS = [("sum_p", "sum_n"), ("cp", "cn")] + \
               [(f"{p}{half}", f"{n}{half}") for p, n in (("gp", "gn"), ("yp", "yn"), ("hp", "hn"))
                for half in (1, 2)]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def farads(text):
    found = VALUE.match(text)
    if not found:
        raise ValueError(f"unparsed capacitance {text!r}")
    number, suffix = found.groups()
    suffix = suffix.lower()
    # mega would read as milli
    if suffix.startswith("meg"):
        raise ValueError(f"unparsed capacitance {text!r}")
    if suffix == "":
        return float(number)
    if suffix[0] not in SCALE:
        raise ValueError(f"unparsed capacitance {text!r}")
    return float(number) * SCALE[suffix[0]]


def couplings(path):
    """Net pair: summed capacitance in fF, from a flat extracted netlist."""
    found = {}
    nets = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", "+", ".")):
            continue
        nets.update(words[1:3])
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: unparsed capacitor {line!r}")
        pair = frozenset(words[1:3])
        found[pair] = found.get(pair, 0.0) + farads(words[3]) * 1e15
    if not found:
        raise ValueError(f"no capacitor in {path}")
    return found, nets


@pytest.fixture(scope="module")
def extracted():
    if not LAYOUT.is_file():
        raise FileNotFoundError(f"{LAYOUT} is missing: run make layout")
    done = subprocess.run(["signoff", "extract", "signoff/core.toml", "core"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    found, nets = couplings(NETLIST)
    missing = (set(GATES) | set(PHASE_NETS) | {net for pair in SIGNAL_PAIRS for net in pair}) - nets
    if missing:
        raise ValueError(f"nets missing from the extraction: {sorted(missing)}")
    return found


def table(found):
    rows = {}
    for gate, (own, other) in GATES.items():
        rows[gate] = (found.get(frozenset((gate, own)), 0.0), found.get(frozenset((gate, other)), 0.0))
    print()
    print(f"{'gate':6}{'own node, fF':>14}{'other node, fF':>16}")
    for gate, (own, other) in rows.items():
        print(f"{gate:6}{own:14.3f}{other:16.3f}")
    return rows


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_parser_reads_units(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text("* title\nC1 a b 1.5f\nC2 b a 2e-15\nC3 a c 0.001p\nR1 a c 10\n")
    found, nets = couplings(path)
    assert found[frozenset(("a", "b"))] == pytest.approx(3.5)
    assert found[frozenset(("a", "c"))] == pytest.approx(1.0)
    assert nets == {"a", "b", "c"}


def test_parser_refuses_garbage(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text("C1 a b lots\n")
    with pytest.raises(ValueError):
        couplings(path)


def test_parser_refuses_empty_list(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text("M1 d g s b nfet\n")
    with pytest.raises(ValueError):
        couplings(path)


@pytest.mark.parametrize("column, name", [(0, "own summing node"), (1, "other summing node")])
def test_gates_couple_alike(extracted, column, name):
    rows = table(extracted)
    for first, second in combinations(rows, 2):
        a, b = rows[first][column], rows[second][column]
        assert abs(a - b) <= TOLERANCE, f"{first} {a:.3f} fF against {second} {b:.3f} fF to its {name}"


@pytest.mark.parametrize("phase", PHASE_NETS)
def test_phase_couples_alike(extracted, phase):
    print()
    print(f"{'phase net':18}{'p member':>10}{'fF':>8}{'n member':>10}{'fF':>8}{'difference':>12}")
    misses = []
    for p_net, n_net in SIGNAL_PAIRS:
        p_value = extracted.get(frozenset((phase, p_net)), 0.0)
        n_value = extracted.get(frozenset((phase, n_net)), 0.0)
        print(f"{phase:18}{p_net:>10}{p_value:8.3f}{n_net:>10}{n_value:8.3f}{p_value - n_value:12.3f}")
        if abs(p_value - n_value) > PHASE_TOLERANCE:
            misses.append(f"{p_net} {p_value:.3f} fF against {n_net} {n_value:.3f} fF")
    assert not misses, f"{phase}: " + ", ".join(misses)
