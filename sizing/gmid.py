# ============================================================================
# gmid.py  gm/ID tables from ngspice sweeps of kit devices
# ============================================================================

import csv
import os
import subprocess
import tempfile
from multiprocessing.pool import ThreadPool
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sizing"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# ----------------------------------------------------------------------------
# Sweep plan
# ----------------------------------------------------------------------------

DEVICES = {
    "nfet_01v8":     {"polarity": +1, "lengths": [0.15, 0.5, 1, 2, 4, 8]},
    "pfet_01v8":     {"polarity": -1, "lengths": [0.35, 0.5, 1, 2, 4, 8]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1, 2, 4, 8]},
}
WIDTH  = 10.0    # um, sweep device
VDS    = 0.6     # V, magnitude
VSTEP  = 0.005   # V
COLUMNS = ["vgs", "id", "gm", "gds", "vth", "vdsat"]


def junction(w):
    """Single-finger source and drain diffusion, 0.29 um long."""
    area = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}


# ----------------------------------------------------------------------------
# Table build
# ----------------------------------------------------------------------------

def _deck(device, length, corner, temp, out):
    sign = DEVICES[device]["polarity"]
    inner = f"@m.xdut.msky130_fd_pr__{device}"
    fields = " ".join(f"{inner}[{name}]" for name in ("id", "gm", "gds", "vth", "vdsat"))
    return f"""gm/ID sweep {device} L={length}
.lib {KIT} {corner}
.temp {temp}
vd  d 0 {sign * VDS}
vg  g 0 0
xdut d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {' '.join(f'{k}={v}' for k, v in junction(WIDTH).items())}
.control
set num_threads=1
save {fields}
dc vg 0 {sign * 1.8} {sign * VSTEP}
wrdata {out} {fields}
.endc
.end
"""


def build(corner="tt", temp=27, folder=TABLES, workers=4):
    """Sweep every device and length once, and write one CSV table each."""
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(device, length, corner, temp, folder) for device, plan in DEVICES.items() for length in plan["lengths"]]
    with ThreadPool(workers) as pool:
        pool.starmap(_sweep, jobs)


def _sweep(device, length, corner, temp, folder):
        target = folder / f"{device}_l{length}_{corner}.csv"
        with tempfile.TemporaryDirectory() as work:
            raw = Path(work) / "sweep.txt"
            deck = Path(work) / "sweep.sp"
            deck.write_text(_deck(device, length, corner, temp, raw))
            done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work)
            if done.returncode != 0 or not raw.exists():
                raise RuntimeError(f"ngspice sweep of {device} L={length} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
            rows = np.loadtxt(raw)
        # wrdata writes the sweep value before every vector
        vgs = np.abs(rows[:, 0])
        data = np.column_stack([vgs, np.abs(rows[:, 1]), rows[:, 3], rows[:, 5], np.abs(rows[:, 7]), np.abs(rows[:, 9])])
        with open(target, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(data.tolist())


# ----------------------------------------------------------------------------
# Look-up
# ----------------------------------------------------------------------------

class Table:
    """One device at one length, normalised to 1 um of width."""

    def __init__(self, device, length, corner="tt", folder=TABLES):
        path = folder / f"{device}_l{length}_{corner}.csv"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run 'make tables' first")
        data = np.genfromtxt(path, delimiter=",", names=True)
        keep = data["id"] > 1e-12
        self.device, self.length = device, length
        self.vgs = data["vgs"][keep]
        self.id_w = data["id"][keep] / WIDTH
        self.gm_id = data["gm"][keep] / data["id"][keep]
        self.gm_gds = data["gm"][keep] / np.maximum(data["gds"][keep], 1e-15)
        self.vth = data["vth"][keep]
        self.vdsat = data["vdsat"][keep]

    def at_gm_id(self, gm_id):
        """Operating point at a gm/ID, on the strong-inversion side of the peak."""
        peak = int(np.argmax(self.gm_id))
        order = slice(peak, None)
        x = self.gm_id[order][::-1]
        pick = lambda values: float(np.interp(gm_id, x, values[order][::-1]))
        if not x[0] <= gm_id <= x[-1]:
            raise ValueError(f"{self.device} L={self.length}: gm/ID {gm_id} lies outside {x[0]:.1f} to {x[-1]:.1f}")
        return {"id_w": pick(self.id_w), "vgs": pick(self.vgs), "gm_gds": pick(self.gm_gds),
                "vth": pick(self.vth), "vdsat": pick(self.vdsat)}

    def at_vgs(self, vgs):
        pick = lambda values: float(np.interp(vgs, self.vgs, values))
        return {"id_w": pick(self.id_w), "gm_id": pick(self.gm_id), "gm_gds": pick(self.gm_gds),
                "vth": pick(self.vth), "vdsat": pick(self.vdsat)}

    def width(self, current, gm_id, grid=0.05):
        """Width in um that carries a current at a gm/ID, on a grid."""
        raw = current / self.at_gm_id(gm_id)["id_w"]
        return snap(raw, grid)


def snap(value, grid=0.05):
    return round(round(value / grid) * grid, 4)


if __name__ == "__main__":
    build()
