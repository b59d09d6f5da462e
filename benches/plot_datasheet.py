# ============================================================================
# plot_datasheet.py  gain and noise curves of the datasheet
# ============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN  = ROOT / "build/signoff/moipong.sim.model/spec/model/tt"

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def table(path, columns):
    data = np.loadtxt(path, comments="#")
    if data.ndim != 2 or data.shape[1] != columns or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {columns} columns and at least 10 rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not numbers")
    return data


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------


def gain(folder, output):
    data = table(folder / "closed_loop_ac.txt", 3)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label="A1 online")
    axis.semilogx(data[:, 0], 20 * np.log10(data[:, 2]), "--", label="A2 online")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("closed-loop gain (dB)")
    axis.set_ylim(-20, 35)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("Closed-loop gain, tt, 5 pF per side, transistors")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def noise(folder, output):
    data = table(folder / "noise_density.txt", 4)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.loglog(data[:, 0], data[:, 1] * 1e9, label="transistors, A1 online, .noise")
    axis.loglog(data[:, 0], data[:, 3] * 1e9, "--", label="model, auto-zeroed, sampled term included")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("Input-referred noise density, tt, feedback resistors left out")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    try:
        gain(folder, ROOT / "doc/gain_frequency.png")
        noise(folder, ROOT / "doc/noise_density.png")
    except (OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
