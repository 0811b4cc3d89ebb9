import io
import os
import re

import numpy as np
import pytest

from ilmint import post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCH = os.path.join(ROOT, "benches", "linearity.sp")
LOG_HEIGHTS = [0.0001, 0.00019307, 0.000372759, 0.000719686, 0.0013895, 0.0026827, 0.00517947, 0.01]
TOP_LOSS = 0.014


def deck_heights(path):
    """Pulse heights of the deck's one 'foreach height' loop, in amperes."""
    with open(path) as handle:
        loops = [line.split()[2:] for line in handle
                 if re.match(r"\s*foreach\s+height\s", line, re.IGNORECASE)]
    if len(loops) != 1:
        raise ValueError(f"{path}: {len(loops)} 'foreach height' lines, not one")
    try:
        heights = [float(word) for word in loops[0]]
    except ValueError as error:
        raise ValueError(f"{path}: a height is not a number ({error})") from None
    if len(heights) < 3:
        raise ValueError(f"{path}: fewer than three heights")
    return heights


def _write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def linearity_inl(folder, heights, loss_at_top):
    """inl_pct_fs of the linearity post on a run whose largest height alone falls short by loss_at_top."""
    with open(folder / "points.txt", "w") as handle:
        handle.write("vcm 0.3\nvdd 1.8\n")
        for index, height in enumerate(heights):
            handle.write(f"ipk{index} {height:.9g}\n")
    with open(folder / "run.log", "w") as handle:
        handle.write("clean\n")
    t = np.linspace(0, 300e-9, 301)
    shape = np.clip((t - 50e-9) / 90e-9, 0, 1)
    for index, height in enumerate(heights):
        swing = 80.0 * height * (1 - loss_at_top * (height == max(heights)))
        _write_table(folder / f"point{index}.txt", ["time", "v(xch.int)", "v(x1)"],
                     [t, 0.3 + swing * shape, 1.3 - swing * shape])
    out = io.StringIO()
    post.linearity(str(folder), post.Report(out))
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return float(figures["inl_pct_fs"])


# BENCH HEIGHTS

def test_bench_keeps_the_log_heights_and_adds_three_at_the_top():
    heights = deck_heights(BENCH)
    assert heights == sorted(heights) and len(set(heights)) == len(heights)
    assert set(LOG_HEIGHTS) <= set(heights)
    assert len([h for h in heights if 5e-3 < h < 10e-3 and h not in LOG_HEIGHTS]) >= 3
    assert min(heights) == 1e-4 and max(heights) == 1e-2


def test_top_loss_reads_in_full_on_the_bench_heights(tmp_path):
    assert linearity_inl(tmp_path, deck_heights(BENCH), TOP_LOSS) >= 0.8


def test_top_loss_reads_short_on_the_log_heights(tmp_path):
    inl = linearity_inl(tmp_path, LOG_HEIGHTS, TOP_LOSS)
    assert inl == pytest.approx(0.506, abs=0.005)
    assert inl < 0.8


def test_top_loss_on_linear_heights(tmp_path):
    assert linearity_inl(tmp_path, list(np.linspace(1e-4, 1e-2, 8)), TOP_LOSS) == pytest.approx(0.828, abs=0.005)


@pytest.mark.parametrize("name", ["linearity_no_heights.sp", "linearity_garbled_heights.sp",
                                  "linearity_two_height_loops.sp", "no_such_deck.sp"])
def test_deck_without_one_clean_height_loop_fails(name):
    with pytest.raises((ValueError, OSError)):
        deck_heights(os.path.join(CASES, name))
