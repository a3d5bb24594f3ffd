"""Writes the tables of network_model.md to standard output and its plot to network_model.png.

    .venv/bin/python doc/network_model.py

The plot needs the doc extra (pip install -e ".[doc]").
"""

import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from dampix import equations as eq
from dampix import kernel
from dampix import network as nw

HERE = Path(__file__).resolve().parent
CASES = HERE.parent / "tests" / "cases" / "network_review.toml"
RATIO = 7.5
CYCLES = 10
SIZE = 41


def cycle_table():
    print("| Cycles | Updates | Sigma, equation 11, C_P / C_E = 7.5 |")
    print("| ---: | ---: | ---: |")
    for cycles in (1, 5, 10):
        updates = nw.updates_for(cycles)
        print(f"| {cycles} | {updates} | {eq.sigma_after(updates, RATIO, 1.0):.3f} |")
    print()


def sigma_table():
    print("| C_P / C_E | alpha | Equation 10 | Equation 11, one update | Difference |")
    print("| ---: | ---: | ---: | ---: | ---: |")
    for ratio in (2, 3, 4, 5, 6, 7.5, 10, 12.5, 15, 20):
        per_update = eq.sigma_per_update(ratio, 1.0)
        variance = eq.sigma_after(1, ratio, 1.0)
        print(f"| {ratio:g} | {eq.alpha(ratio, 1.0):.4f} | {per_update:.3f} | {variance:.3f} | "
              f"{100 * (per_update / variance - 1):+.0f} % |")


def gaussian(sigma):
    offset = np.arange(SIZE) - SIZE // 2
    profile = np.exp(-offset ** 2 / (2 * sigma ** 2))
    surface = np.outer(profile, profile)
    return surface / surface.sum()


def kernel_figures():
    updates = nw.updates_for(CYCLES)
    trace = nw.Network.uniform(SIZE, SIZE, RATIO, 1.0).run(nw.impulse(SIZE, SIZE, SIZE // 2, SIZE // 2), updates)
    final = trace[-1]
    variance = kernel.second_moment(final)
    readings = {
        "Equation 11": eq.sigma_after(updates, RATIO, 1.0),
        "Equation 10, composed": math.sqrt(updates) * eq.sigma_per_update(RATIO, 1.0),
    }
    print()
    print(f"Kernel after {CYCLES} cycles ({updates} updates), C_P / C_E = {RATIO:g}, {SIZE}x{SIZE} pixels")
    print(f"second moment per axis: {variance[0]:.4f} and {variance[1]:.4f} pixels squared, "
          f"sigma {math.sqrt(variance[0]):.4f}")
    print("| Sampled Gaussian | Sigma | Largest difference, % of the peak |")
    print("| --- | ---: | ---: |")
    for name, sigma in readings.items():
        difference = np.abs(final - gaussian(sigma)).max() / final.max()
        print(f"| {name} | {sigma:.3f} | {100 * difference:.1f} |")
    return final, readings


def review_figures():
    cases = tomllib.loads(CASES.read_text())
    rows, cols = cases["rows"], cases["cols"]
    updates = nw.updates_for(cases["cycles"])
    ideal = nw.Network.ideal(rows, cols, 1 / (cases["c_p_over_c_e"] + 4))
    print()
    print("| Drawn C_E (N, E, S, W) | Step between | Model | Review |")
    print("| --- | --- | ---: | ---: |")
    for case in cases["case"]:
        image = nw.step(rows, cols, case["orientation"])
        drawn = nw.Network.uniform(rows, cols, cases["c_p_over_c_e"], case["scale"]).run(image, updates)
        error = kernel.node_error_pct(nw.cycle_ends(drawn), nw.cycle_ends(ideal.run(image, updates)), 1.0)
        scale = ", ".join(f"{value:g}" for value in case["scale"])
        print(f"| {scale} | {case['orientation']} | {error:.3f} % | {case['error_pct']:g} % |")

    alpha = 1 / (cases["c_p_over_c_e"] + 4)
    image = nw.step(rows, cols, "columns")
    high = nw.Network.ideal(rows, cols, 1.05 * alpha).run(image, updates)
    error = kernel.node_error_pct(nw.cycle_ends(high), nw.cycle_ends(ideal.run(image, updates)), 1.0)
    print(f"alpha 5 % high: {error:.3f} %")


def plot(final, readings):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    offset = np.arange(SIZE) - SIZE // 2
    figure, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.plot(offset, final[SIZE // 2], "o", color="black", markersize=4, label="network model")
    for (name, sigma), style in zip(readings.items(), ("-", "--")):
        axes.plot(offset, gaussian(sigma)[SIZE // 2], style, label=f"{name}, sigma {sigma:.2f}")
    axes.set_xlim(-8, 8)
    axes.set_xlabel("pixel offset from the impulse")
    axes.set_ylabel("weight on the centre row")
    axes.set_title(f"Inner impulse after {CYCLES} cycles, C_P / C_E = {RATIO:g}")
    axes.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "network_model.png", metadata={"Software": None})


def main():
    cycle_table()
    sigma_table()
    final, readings = kernel_figures()
    review_figures()
    plot(final, readings)
    return 0


if __name__ == "__main__":
    sys.exit(main())
