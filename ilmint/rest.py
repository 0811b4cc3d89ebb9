"""Nodesets at the channel's rest levels, from operating points printed by ngspice.

python3 -m ilmint.rest OUTPUT SOURCE LEVELS... reads the 'name = value' lines of
`print all` after an op of the channel at the top of a deck as Xch, one file for
each supply (each gives its own as vdd_source), and writes OUTPUT as .nodeset
lines that pick the levels of the supply nearest the run's. SOURCE names the runs.
Device-internal nodes, branch currents, the unlabelled nets of the extracted core
and the nets that benches/channel.spice already sets are left out. With --blocks
the names suit a deck with the blocks at the top (stability, the model's loop run).
"""

import re
import sys

from .measure import MeasureError

CHANNEL = "xch."
PRESET = {"xch.int", "xch.sum", "xch.vplus", "x1", "x8"}
UNLABELLED = re.compile(r"^xch\.xcore\.(net_|x\d+\.)")
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
PER_LINE = 6
SUPPLY = "vdd_source"
SPLIT = "xch.vplus"


def read_levels(path):
    """Net voltages by name from the 'name = value' lines of ngspice's print all."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: expected 'name = value'")
        name, word = match.groups()
        try:
            levels[name] = float(word)
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{word}' is not a number") from None
    return levels


def lasting_nets(levels, blocks=False):
    """The nets worth a nodeset, sorted by name.

    With blocks, the names are those of a deck that places the channel's blocks at
    the top: Xch's prefix is dropped, and so is VPLUS, which such a deck splits.
    """
    nets = {}
    for name, value in levels.items():
        if "#" in name or name.startswith(("m.", "@")) or "(" in name or UNLABELLED.match(name):
            continue
        if blocks:
            if name == SPLIT:
                continue
            name = name.removeprefix(CHANNEL)
        elif name in PRESET:
            continue
        nets[name] = value
    if not any(name.startswith(CHANNEL) for name in levels):
        raise MeasureError("no net of the channel (Xch) in the operating point")
    return dict(sorted(nets.items()))


def level_expression(values):
    """One net's nodeset for runs at any supply: the level of the nearest supply among (vdd, volts) pairs."""
    values = sorted(values)
    text = f"{values[-1][1]:.5g}"
    for (low, volts), (high, _) in reversed(list(zip(values, values[1:]))):
        text = f"vdd < {(low + high) / 2:.4g} ? {volts:.5g} : {text}"
    return text if len(values) == 1 else "{" + text + "}"


def nodeset_text(sets, source):
    """Nodeset lines from (vdd, nets) pairs, which must name the same nets."""
    if not sets:
        raise MeasureError("no operating point to take levels from")
    names = list(sets[0][1])
    for vdd, nets in sets:
        if list(nets) != names:
            raise MeasureError(f"the operating point at {vdd} V has other nets than the first")
    if len({vdd for vdd, _ in sets}) != len(sets):
        raise MeasureError("two operating points at the same supply")
    lines = ["* Rest levels of the channel for Newton's first step, at the supply nearest the run's,",
             f"* written by make rest-levels from {source}; do not edit"]
    items = [f"v({name})={level_expression([(vdd, nets[name]) for vdd, nets in sets])}" for name in names]
    per_line = PER_LINE if len(sets) == 1 else 1
    for start in range(0, len(items), per_line):
        lines.append(".nodeset " + " ".join(items[start:start + per_line]))
    return "\n".join(lines) + "\n"


def supply_of(levels, path):
    if SUPPLY not in levels:
        raise MeasureError(f"{path}: no {SUPPLY}, so the run's supply is not known")
    return levels[SUPPLY]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    blocks = bool(argv) and argv[0] == "--blocks"
    if blocks:
        argv = argv[1:]
    if len(argv) < 3:
        print("usage: python3 -m ilmint.rest [--blocks] OUTPUT SOURCE LEVELS...", file=sys.stderr)
        return 2
    output, source, paths = argv[0], argv[1], argv[2:]
    try:
        sets = []
        for path in paths:
            levels = read_levels(path)
            sets.append((supply_of(levels, path), lasting_nets(levels, blocks)))
        text = nodeset_text(sets, source)
    except MeasureError as error:
        print(f"rest: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
