import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python -m lavco.plot STARTUP_TXT OUT_PNG")
    source, target = Path(argv[0]), Path(argv[1])
    data = np.loadtxt(source)

    # wrdata puts a time column before every vector
    time_ns = data[:, 0] * 1e9
    tank = data[:, 1] - data[:, 3]
    buffer = data[:, 5] - data[:, 7]
    divided = data[:, 9] - data[:, 11]

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time_ns, tank, linewidth=0.3)
    axes[0].set_ylabel("dp - dn (V)")
    axes[1].plot(time_ns, buffer, linewidth=0.3)
    axes[1].set_ylabel("outp - outn (V)")
    axes[2].plot(time_ns, divided, linewidth=0.3)
    axes[2].set_ylabel("divider (V)")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(source.parent.name + ", " + source.parent.parent.name)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
