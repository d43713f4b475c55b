#!/usr/bin/env python3
"""Plot VOUT1 to VOUT3 of an oscillator bench run."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nenquad import measure  # noqa: E402

NAMES = ["vout1", "vout2", "vout3", "ckout", "ivdd", "ctrl", "v1", "v2", "v3"]


def main(source, target):
    data = measure.read_wrdata(source, NAMES)
    t = data["time"] * 1e3
    figure, (whole, last) = plt.subplots(2, 1, figsize=(8, 5.5))
    for name in ("vout1", "vout2", "vout3"):
        whole.plot(t, data[name], linewidth=0.4, label=name.upper())
        tail = t > t[-1] - 0.06
        last.plot(t[tail], data[name][tail], label=name.upper())
    whole.set_title("Start-up from the supply ramp")
    last.set_title("Last three cycles")
    for axes in (whole, last):
        axes.set_xlabel("time (ms)")
        axes.set_ylabel("V")
        axes.grid(alpha=0.3)
    last.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(target, dpi=60)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_outputs.py WHOLE.TXT OUT.PNG")
    main(sys.argv[1], sys.argv[2])
