"""The stability bench: each op-amp loop broken at its amplifier's inverting-input gate.

Run as `python3 -m ilmint.stability` (bench stability) or `python3 -m ilmint.stability
headroom` (the review's device table from the same run) in the project's root by
signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. Figures go to
stdout as 'name = value'; the exit status is 1 when a run fails or no figure is given.
"""

import os
import re
import sys
from collections import namedtuple

import numpy as np

from . import measure, post
from .measure import MeasureError
from .model import render, run_ngspice
from .waves import column, read_table, read_values

DECK = "benches/stability.sp"
CELLS = "open_cells.spice"

# BREAK POINTS
# A gate is found by its net and the nets of its channel, in the drawn core's flat
# netlist (xamp_tail for xamp/tail) or in a block's schematic. path is the cell's
# instance in the deck, and back the node that drives the gate, as the deck names it.
Break = namedtuple("Break", "cell path net channel back")

BREAKS = {
    "integrator": Break("ilmint_core", "xcore", "sum", ("xamp_tail", "xamp_f1"), "sum"),
    "x1": Break("ilmint_x1", "xx1", "inv", ("tail", "d1"), "xx1.inv"),
    "x8": Break("ilmint_x8", "xx8", "inv", ("tail", "d1"), "xx8.inv"),
    "replica": Break("ilmint_core", "xcore", "xrep_drep", ("xrep_tail", "xrep_y"), "xcore.xrep_drep"),
}

# Record files of each loop: the voltage run and the current run.
RECORDS = {
    "integrator": ("loop_int_voltage.txt", "loop_int_current.txt"),
    "x1": ("loop_x1_voltage.txt", "loop_x1_current.txt"),
    "x8": ("loop_x8_voltage.txt", "loop_x8_current.txt"),
    "replica": ("loop_replica_voltage.txt", "loop_replica_current.txt"),
}
SERVO_RECORD = "loop_servo.txt"

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


# NETLIST

def _statements(lines):
    """Physical lines grouped into statements, a line and its '+' continuations."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _joined(group):
    return " ".join([group[0].rstrip("\n")] + [line[1:].strip() for line in group[1:]])


def open_gate(text, cell, net, channel):
    """The netlist with the gates on net of cell's devices whose channel lies in channel
    moved to the new net '<net>_gate', and the number of devices moved."""
    net, channel = net.lower(), {name.lower() for name in channel}
    lines = text.splitlines(keepends=True)
    groups = _statements(lines)
    start = next((k for k, group in enumerate(groups)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", group[0])), None)
    if start is None:
        raise MeasureError(f"netlist: no cell {cell}")
    stop = next((k for k in range(start + 1, len(groups)) if re.match(r"(?i)\.ends\b", groups[k][0])), None)
    if stop is None:
        raise MeasureError(f"netlist: cell {cell} has no .ends")

    new_net = f"{net}_gate"
    if any(new_net in _joined(group).lower().split() for group in groups[start:stop]):
        raise MeasureError(f"netlist: cell {cell} already has a net {new_net}")

    moved = 0
    for k in range(start + 1, stop):
        words = _joined(groups[k]).split(None, 6)
        if len(words) < 6 or not words[0].lower().startswith("x") or not MOSFET.match(words[5]):
            continue
        drain, gate, source = words[1:4]
        if gate.lower() == net and {drain.lower(), source.lower()} <= channel:
            words[2] = new_net
            groups[k] = [" ".join(words) + "\n"]
            moved += 1
    if not moved:
        raise MeasureError(f"netlist: no device of {cell} has its gate on {net} and its channel in "
                           + ", ".join(sorted(channel)))
    return "".join(line for group in groups for line in group), moved


def open_loops(text):
    """The netlist with every loop's gate opened, and each loop's gate and return nodes."""
    nodes = {}
    for loop, place in BREAKS.items():
        text, _ = open_gate(text, place.cell, place.net, place.channel)
        nodes[loop] = (f"{place.path}.{place.net}_gate", place.back)
    return text, nodes


# MARGINS

def _frequency(table, path):
    return np.real(column(table, "frequency", path))


def loop_gain(folder, loop):
    voltage_path, current_path = (os.path.join(folder, name) for name in RECORDS[loop])
    voltage, current = read_table(voltage_path), read_table(current_path)
    f = _frequency(voltage, voltage_path)
    if not np.array_equal(f, _frequency(current, current_path)):
        raise MeasureError(f"{loop}: the voltage and current runs have different frequencies")
    gain = measure.return_ratio_double_injection(column(voltage, "gate", voltage_path),
                                                 column(voltage, "back", voltage_path),
                                                 column(current, "into_gate", current_path))
    return f, gain


def servo_gain(folder):
    path = os.path.join(folder, SERVO_RECORD)
    table = read_table(path)
    return _frequency(table, path), measure.return_ratio_injection(
        column(table, "v(vplus_amp)", path), column(table, "v(vplus_servo)", path))


def margins(folder, report):
    gains = {loop: (lambda loop=loop: loop_gain(folder, loop)) for loop in RECORDS}
    gains["servo"] = lambda: servo_gain(folder)
    for loop in ("integrator", "servo", "x1", "x8", "replica"):
        def margin(loop=loop):
            degrees, unity = measure.phase_margin(*gains[loop]())
            report.figure(f"unity_{loop}_hz", unity)
            return degrees

        report.attempt(f"pm_{loop}_deg", margin)


# BENCH

def run(folder, header, netlist, root):
    """Writes the opened netlist and the deck, runs it and checks its operating point;
    returns the simulator's log."""
    with open(netlist) as handle:
        opened, nodes = open_loops(handle.read())
    with open(os.path.join(folder, CELLS), "w") as handle:
        handle.write(opened)
    values = {"HEADER": header, "NETLIST": os.path.join(folder, CELLS), "ROOT": root}
    for loop, key in (("integrator", "INT"), ("x1", "X1"), ("x8", "X8"), ("replica", "REP")):
        values[f"{key}GATE"], values[f"{key}BACK"] = nodes[loop]
    render(os.path.join(root, DECK), os.path.join(folder, "stability.sp"), values)
    log = run_ngspice(folder, "stability.sp")
    problems = post.operating_point_problems(read_values(os.path.join(folder, "op.txt")), log)
    if problems:
        raise MeasureError("operating point refused: " + "; ".join(problems))
    return log


def bench(folder, header, netlist, root, stream=sys.stdout):
    run(folder, header, netlist, root)
    report = post.Report(stream)
    margins(folder, report)
    return report


def headroom_bench(folder, header, netlist, root, stream=sys.stdout):
    run(folder, header, netlist, root)
    report = post.Report(stream)
    post.headroom(folder, report)
    return report


BENCHES = {"stability": bench, "headroom": headroom_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0] not in BENCHES):
        print(f"usage: python3 -m ilmint.stability [{'|'.join(BENCHES)}]", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"stability: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    for path in (folder, header, netlist):
        if not os.path.exists(path):
            print(f"stability: {path} does not exist", file=sys.stderr)
            return 2
    try:
        report = BENCHES[argv[0] if argv else "stability"](
            os.path.abspath(folder), os.path.abspath(header), os.path.abspath(netlist), os.getcwd())
    except MeasureError as error:
        print(f"stability: no figures: {error}", file=sys.stderr)
        return 1
    return 0 if report.printed else 1


if __name__ == "__main__":
    sys.exit(main())
