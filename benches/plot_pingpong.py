# ============================================================================
# plot_pingpong.py  output and input of a pingpong run as a PNG
# ============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np                # noqa: E402


def main(folder, target):
    found = sorted(Path(folder).rglob("pingpong_wave.txt"))
    if not found:
        print(f"Error: no pingpong_wave.txt under {folder}")
        return 1
    lines = found[-1].read_text().split("\n")
    data = np.loadtxt(lines[1:], ndmin=2)
    time, output, source, online = data[:, 0] * 1e6, data[:, 1] * 1e3, data[:, 2] * 1e3, data[:, 3]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    top.plot(time, output, color="tab:blue", linewidth=0.8)
    top.set_ylabel("outp - outn (mV)")
    top.grid(alpha=0.3)
    bottom.plot(time, source * 20, color="tab:gray", linewidth=0.8, label="20 x source")
    bottom.plot(time, online * 10 - 9, color="tab:orange", linewidth=0.8, label="online (A2 high)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("mV")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(alpha=0.3)
    figure.suptitle(f"moipong pingpong bench at {found[-1].parent.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target} from {found[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
