"""Datasheet plots from a sign-off run's folders.

python3 -m ilmint.figures SPEC_FOLDER OUTPUT_FOLDER RUN_NAME, where SPEC_FOLDER is
build/signoff/NAME/spec of a run and RUN_NAME names that run in each caption.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402
from .measure import MeasureError  # noqa: E402
from .waves import column, read_table  # noqa: E402

PULSE_CORNERS = ("ss_hot", "tt", "ff_cold")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SIZE = (6.4, 3.6)


def _save(figure, output, run_name):
    figure.text(0.99, 0.01, run_name, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"wrote {output}")


def fullscale_pulse(spec, output, run_name):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in PULSE_CORNERS:
        path = os.path.join(spec, "fullscale", corner, "fine.txt")
        run = read_table(path)
        time = column(run, "time", path) * 1e9
        line, = axis.plot(time, column(run, "v(x1)", path), label=f"X1 {corner}")
        axis.plot(time, column(run, "v(xch.int)", path), color=line.get_color(), linestyle="--",
                  label=f"INT {corner}")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Full-scale pulse (10 mA peak), transistors, core extracted")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    _save(figure, output, run_name)


def _residual_pct_fs(heights, swings, slope, offset, full_scale):
    return 100.0 * (np.asarray(swings) - (slope * np.asarray(heights) + offset)) / full_scale


def inl_fine(spec, output, run_name):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = os.path.join(spec, "model", corner)
        fine = read_table(os.path.join(folder, "fine.txt"))
        sweep = read_table(os.path.join(folder, "sweep.txt"))
        heights, model = column(fine, "ipk"), column(fine, "model_v")
        slope, offset = np.polyfit(heights, model, 1)
        full_scale = float(np.max(np.abs(model)))
        line, = axis.plot(heights * 1e3, _residual_pct_fs(heights, model, slope, offset, full_scale),
                          label=f"model {corner}")
        linear = read_table(os.path.join(folder, "fine_linear.txt"))
        heights, model = column(linear, "ipk"), column(linear, "model_v")
        slope, offset = np.polyfit(heights, model, 1)
        axis.plot(heights * 1e3, _residual_pct_fs(heights, model, slope, offset, float(np.max(np.abs(model)))),
                  ":", color=line.get_color())
        # transistor points against their own best-fit line
        points, transistor = column(sweep, "ipk"), column(sweep, "transistor_v")
        slope, offset = np.polyfit(points, transistor, 1)
        axis.plot(points * 1e3, _residual_pct_fs(points, transistor, slope, offset,
                                                 float(np.max(np.abs(transistor)))),
                  "o", color=line.get_color(), markersize=4)
    axis.set_xscale("log")
    axis.set_xlabel("pulse peak (mA)")
    axis.set_ylabel("x1 peak INL (% of full scale)")
    axis.set_title("INL, model over 101 log-spaced (solid) and 101 linearly spaced (dotted) heights, transistors (dots)", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    _save(figure, output, run_name)


def noise_density(spec, output, run_name):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(spec, "noise", corner, "spectrum.txt")
        run = read_table(path)
        frequency = column(run, "frequency", path).real
        density = np.abs(column(run, "onoise_spectrum", path))
        axis.loglog(frequency, density * 1e9, label=corner)
    axis.axvspan(1e4, 1e8, color="0.9", zorder=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("X1 noise (nV/rtHz)")
    axis.set_title("X1 output noise density (.noise), 10 kHz to 100 MHz shaded")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    _save(figure, output, run_name)


PLOTS = {
    "fullscale_pulse.png": fullscale_pulse,
    "inl_fine.png": inl_fine,
    "noise_density.png": noise_density,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m ilmint.figures SPEC_FOLDER OUTPUT_FOLDER RUN_NAME", file=sys.stderr)
        return 2
    spec, output, run_name = argv
    os.makedirs(output, exist_ok=True)
    try:
        for name, plot in PLOTS.items():
            plot(spec, os.path.join(output, name), run_name)
    except MeasureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
