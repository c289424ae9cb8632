import argparse
import sys
from pathlib import Path

import numpy as np

from lavco import model


def report(estimate, offsets=model.REPORTED_OFFSETS):
    lines = []
    shares = estimate.shares()
    for offset in offsets:
        total = estimate.at(offset)
        parts = ", ".join(f"{name} {100 * estimate.at(offset, values) / total:.0f}%"
                          for name, values in sorted(shares.items(), key=lambda item: -estimate.at(offset, item[1])))
        lines.append(f"{offset / 1e6:g} MHz: {model.dbc(total):.1f} dBc/Hz ({parts})")
    return lines


def gains(inputs):
    """The gains through which the slow noise reaches the carrier, as the model bench measured them."""
    found = {}
    for name, (gain, _) in inputs["slow_noise"].items():
        if name.endswith("(core current)"):
            found.setdefault("current pushing", set()).add(f"{gain / 1e9:.4g} MHz/mA")
        elif name.endswith("(control)"):
            found.setdefault("tuning gain", set()).add(f"{gain / 1e6:.4g} MHz/V")
        elif name.endswith("(gate bias)"):
            found.setdefault("gate-bias gain", set()).add(f"{gain / 1e6:.4g} MHz/V")
    return ", ".join(f"{name} {' and '.join(sorted(values))}" for name, values in found.items())


def plot(estimate, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.semilogx(estimate.offsets, model.dbc(estimate.total), color="black", linewidth=1.4, label="total")
    for name, values in sorted(estimate.shares().items()):
        if np.max(model.dbc(values)) > -180:
            axes.semilogx(estimate.offsets, model.dbc(values), linewidth=0.9, linestyle="--", label=name)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(-180, -60)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lavco.noise")
    parser.add_argument("inputs", help="model_MODE_inputs.json written by the model bench")
    parser.add_argument("--coils", default="cells/lavco_coils.spice")
    parser.add_argument("--plot", required=True)
    options = parser.parse_args(arguments)
    try:
        inputs = model.read_inputs(options.inputs)
        estimate = model.estimate(inputs, model.read_coils(options.coils))
    except model.ModelError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    title = f"{inputs['mode']} at {inputs['corner']}, {model.LABEL}"
    print(title)
    print(gains(inputs))
    for line in report(estimate):
        print(line)
    plot(estimate, title, options.plot)
    print(f"plot: {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
