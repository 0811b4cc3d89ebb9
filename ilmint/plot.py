"""Plot of a full-scale run: python3 -m ilmint.plot RUN_FOLDER OUTPUT.png"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .measure import MeasureError, peak_excursion  # noqa: E402
from .waves import column, read_table  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m ilmint.plot RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = argv
    path = os.path.join(folder, "fine.txt")
    try:
        run = read_table(path)
        t = column(run, "time", path) * 1e9
        traces = {name: column(run, f"v({node})", path)
                  for name, node in (("INT", "xch.int"), ("X1", "x1"), ("X8", "x8"))}
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1

    for name, trace in traces.items():
        print(f"{name} peak excursion: {peak_excursion(trace, trace[0]) * 1e3:.1f} mV "
              f"from {trace[0]:.4f} V")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, trace in traces.items():
        axis.plot(t, trace, label=name)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"Full-scale pulse, {os.path.basename(os.path.normpath(folder))}")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
