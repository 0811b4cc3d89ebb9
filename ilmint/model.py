"""The model benches: block runs, fitted Verilog-A channel, and its agreement with the transistors.

Run as `python3 -m ilmint.model` (bench model) or `python3 -m ilmint.model ratio`
(bench model_ratio, the block runs and the model's gain ratio alone) in the
project's root by signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR
set. Figures go to stdout as 'name = value'; the exit status is 1 when a run or a
fit fails.
"""

import os
import re
import subprocess
import sys

import numpy as np

from . import fit, measure
from .measure import MeasureError
from .post import operating_point_problems
from .waves import column, read_table, read_values

OSDI = "build/model/ilmint_channel.osdi"
CARD_NAME = "ilmint_fitted"
SWEEP_POINTS = [1e-4 * 100 ** (k / 7) for k in range(8)]
FINE_POINTS = [1e-4 * 100 ** (k / 100) for k in range(101)]
LINEAR_POINTS = [1e-4 + (1e-2 - 1e-4) * k / 100 for k in range(101)]
RATIO_POINT = 1e-3
# Every x1 peak falls between 110 and 170 ns at the five corners.
TRAN = "tran 0.25n 400n 0 0.25n"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
osdi {osdi}
"""

NGSPICE_ERROR = re.compile(r"^(error|.*\berror:)|no such vector|simulation\(s\) aborted|singular matrix",
                           re.IGNORECASE | re.MULTILINE)


# DECKS

def render(template, target, values):
    with open(template) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise MeasureError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    with open(target, "w") as handle:
        handle.write(text)


def point_lines(heights, prefix, vectors):
    lines = []
    for index, height in enumerate(heights):
        lines += [f"alter vheight dc={height:.6g}", TRAN, f"wrdata {prefix}{index}.txt {vectors}", ""]
    return "\n".join(lines)


def run_ngspice(folder, deck):
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {result.returncode} (see {log})")
    problem = NGSPICE_ERROR.search(text)
    if problem:
        raise MeasureError(f"{deck}: ngspice reported '{problem.group(0).strip()}' (see {log})")
    return text


# BLOCK RUNS AND FIT

def fit_blocks(folder, loop_log=""):
    """Every model parameter, from the network, loop and amplifier runs in folder."""
    path = lambda name: os.path.join(folder, name)
    parameters = {}

    network_ac = read_table(path("network_ac.txt"))
    parameters.update(fit.network(read_values(path("network_op.txt")),
                                  column(network_ac, "frequency").real,
                                  column(network_ac, "tap_gain")))

    loop_op = read_values(path("loop_op.txt"))
    problems = operating_point_problems(loop_op, loop_log)
    if problems:
        raise MeasureError("loop run: operating point refused: " + "; ".join(problems))
    loop = read_table(path("loop.txt"))
    gain = fit.loop_gain(column(loop, "frequency").real, column(loop, "gain"))
    gain.pop("loop_fit_db")
    parameters.update(gain)
    parameters.update(fit.steering(loop_op))

    feedback = read_table(path("feedback.txt"))
    parameters.update(fit.feedback(column(feedback, "frequency").real, column(feedback, "admittance")))
    leak = read_table(path("leak.txt"))
    parameters.update(fit.leak_fall(column(leak, "time"), column(leak, "v(int)"), column(leak, "v(sum)"),
                                    column(leak, "i(vnet)"), parameters["c_f"], parameters["g_leak"]))

    catcher = read_table(path("catcher.txt"))
    r_net = parameters["r1"] + parameters["r2"]
    parameters.update(fit.catcher(column(catcher, "i-sweep"), column(catcher, "v(sum)"),
                                  column(catcher, "v(in)"), r_net))
    parameters["int_high"] = float(np.max(column(catcher, "v(int)")))

    servo_gain = read_table(path("servo_gain.txt"))
    servo_impedance = read_table(path("servo_impedance.txt"))
    parameters.update(fit.servo(column(servo_gain, "frequency").real,
                                column(servo_gain, "servo_gain"),
                                column(servo_gain, "servo_divider"),
                                column(servo_impedance, "servo_impedance"),
                                column(servo_impedance, "servo_input")))

    amplifiers_ac = read_table(path("amplifiers_ac.txt"))
    amplifiers_dc = read_table(path("amplifiers_dc.txt"))
    frequency = column(amplifiers_ac, "frequency").real
    for name in ("x1", "x8"):
        parameters.update(fit.amplifier(frequency, column(amplifiers_ac, f"{name}_gain"), name))
        parameters.update(fit.output_range(column(amplifiers_dc, f"v({name})"), name))
    return parameters


# SWEEPS

def swings(folder, prefix, count, checked=None):
    """x1 swing of each point (rest minus lowest level), with each point's start checked."""
    result = []
    for index in range(count):
        path = os.path.join(folder, f"{prefix}{index}.txt")
        run = read_table(path)
        x1 = column(run, "v(x1)", path)
        if checked is not None:
            values = dict(checked, x1=x1[0], int=column(run, "v(xch.int)", path)[0])
            problems = operating_point_problems(values, "")
            if problems:
                raise MeasureError(f"{path}: operating point refused: " + "; ".join(problems))
        result.append(-measure.peak_excursion(x1, x1[0]))
    return np.array(result)


def agreement_pct_fs(transistor, model):
    """Largest difference of the x1 swings, in percent of the transistors' full scale."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.ndim != 1 or transistor.size == 0:
        raise MeasureError("agreement: sweeps must be 1-D and of equal length")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise MeasureError("agreement: a swing is not finite")
    full_scale = float(np.max(np.abs(transistor)))
    if not full_scale > 0:
        raise MeasureError("agreement: the transistors gave no swing")
    return 100.0 * float(np.max(np.abs(model - transistor))) / full_scale


def fine_inl(log_swings, linear_swings):
    """INL of the log-spaced and the linearly spaced fine sweeps, and the worse of the two."""
    log = measure.best_fit_inl(FINE_POINTS, log_swings)
    linear = measure.best_fit_inl(LINEAR_POINTS, linear_swings)
    return {"inl_fine_log_pct_fs": log, "inl_fine_linear_pct_fs": linear,
            "inl_fine_pct_fs": max(log, linear)}


def write_sweep(path, heights, **columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["ipk"] + names) + "\n")
        for index, height in enumerate(heights):
            handle.write(" ".join([f"{height:.6g}"] + [f"{columns[name][index]:.8g}" for name in names]) + "\n")


# BENCH

def fitted_channel(folder, header, netlist, root):
    """Block runs, the fit and the model card; returns the deck values and the parameters."""
    osdi = os.path.join(root, OSDI)
    if not os.path.isfile(osdi):
        raise MeasureError(f"{osdi}: not built (make model)")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(osdi=osdi))

    values = {"HEADER": header, "NETLIST": netlist, "ROOT": root}
    logs = {}
    for deck in ("network.sp", "loop.sp", "amplifiers.sp"):
        render(os.path.join(root, "model", deck), os.path.join(folder, deck), values)
        logs[deck] = run_ngspice(folder, deck)
    parameters = fit_blocks(folder, logs["loop.sp"])
    with open(os.path.join(folder, "parameters.txt"), "w") as handle:
        for key, value in sorted(parameters.items()):
            handle.write(f"{key} {value:.8g}\n")
    card = os.path.join(folder, "card.spice")
    with open(card, "w") as handle:
        handle.write(fit.model_card(CARD_NAME, parameters))
    return dict(values, CARD=card), parameters


def peak_ratio(path):
    """x8/x1 ratio of the peak swings in one model run, each from its first sample."""
    run = read_table(path)
    x1 = -measure.peak_excursion(column(run, "v(x1)", path), column(run, "v(x1)", path)[0])
    x8 = -measure.peak_excursion(column(run, "v(x8)", path), column(run, "v(x8)", path)[0])
    if not x1 > 0:
        raise MeasureError(f"{path}: x1 did not respond")
    return x8 / x1


def bench(folder, header, netlist, root, stream=sys.stdout):
    values, parameters = fitted_channel(folder, header, netlist, root)

    render(os.path.join(root, "model", "channel.sp"), os.path.join(folder, "channel.sp"),
           dict(values, POINTS=point_lines(SWEEP_POINTS, "point", "v(xch.int) v(x1)")))
    channel_log = run_ngspice(folder, "channel.sp")
    channel_op = read_values(os.path.join(folder, "op.txt"))
    problems = operating_point_problems(channel_op, channel_log)
    if problems:
        raise MeasureError("channel run: operating point refused: " + "; ".join(problems))
    transistor = swings(folder, "point", len(SWEEP_POINTS), checked=channel_op)

    points = "\n".join([point_lines(SWEEP_POINTS, "model", "v(x1)"),
                        point_lines(FINE_POINTS, "fine", "v(x1)"),
                        point_lines(LINEAR_POINTS, "linear", "v(x1)")])
    render(os.path.join(root, "model", "model.sp"), os.path.join(folder, "model.sp"),
           dict(values, POINTS=points))
    run_ngspice(folder, "model.sp")
    model = swings(folder, "model", len(SWEEP_POINTS))
    fine = swings(folder, "fine", len(FINE_POINTS))
    linear = swings(folder, "linear", len(LINEAR_POINTS))
    write_sweep(os.path.join(folder, "sweep.txt"), SWEEP_POINTS, transistor_v=transistor, model_v=model)
    write_sweep(os.path.join(folder, "fine.txt"), FINE_POINTS, model_v=fine)
    write_sweep(os.path.join(folder, "fine_linear.txt"), LINEAR_POINTS, model_v=linear)

    print(f"x1_error_pct_fs = {agreement_pct_fs(transistor, model):.6g}", file=stream)
    for name, value in fine_inl(fine, linear).items():
        print(f"{name} = {value:.6g}", file=stream)
    print(f"fullscale_v = {fine[-1]:.6g}", file=stream)
    print(f"tau_us = {1e6 * parameters['c_f'] / parameters['g_leak']:.6g}", file=stream)


def ratio_bench(folder, header, netlist, root, stream=sys.stdout):
    """The model's x8/x1 ratio alone, with no transistor sweep."""
    values, _ = fitted_channel(folder, header, netlist, root)
    render(os.path.join(root, "model", "model.sp"), os.path.join(folder, "model.sp"),
           dict(values, POINTS=point_lines([RATIO_POINT], "ratio", "v(x1) v(x8)")))
    run_ngspice(folder, "model.sp")
    print(f"x8_x1 = {peak_ratio(os.path.join(folder, 'ratio0.txt')):.6g}", file=stream)


BENCHES = {"channel": bench, "ratio": ratio_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0] not in BENCHES):
        print(f"usage: python3 -m ilmint.model [{'|'.join(BENCHES)}]", file=sys.stderr)
        return 2
    run = BENCHES[argv[0] if argv else "channel"]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    for path in (folder, header, netlist):
        if not os.path.exists(path):
            print(f"model: {path} does not exist", file=sys.stderr)
            return 2
    try:
        run(os.path.abspath(folder), os.path.abspath(header), os.path.abspath(netlist), os.getcwd())
    except MeasureError as error:
        print(f"model: no figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
