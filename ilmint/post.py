"""Figures of the ilmint benches, from the tables that each deck writes.

Run as `python3 -m ilmint.post BENCH` in the project's root, with SIGNOFF_DIR set
to the run's folder. Figures go to stdout as 'name = value'. A figure that cannot
be measured is left out, with the reason on stderr, so its row fails as not
measured. The exit status is 1 when no figure at all could be given.
"""

import os
import re
import sys

import numpy as np

from . import measure
from .measure import MeasureError
from .waves import column, read_table, read_values

TERMINATION_OHM = 50.0
X1_NOMINAL_V = 1.30
X8_TOLERANCE_V = 0.011
INT_WINDOW_V = 0.025
RAIL_MARGIN_V = 0.1
VG_LOW_V = 0.8
VG_HEADROOM_V = 0.2
NOISE_BAND_HZ = (1e4, 1e8)
TAU_CENTRE_US = 2.0
SETTLE_V = 0.001
PAIR_WINDOW_S = 1e-6


class Report:
    def __init__(self, stream=sys.stdout):
        self.stream = stream
        self.failed = []

        self.printed = 0

    def figure(self, name, value):
        print(f"{name} = {value:.6g}", file=self.stream)
        self.printed += 1

    def attempt(self, name, compute):
        try:
            value = compute()
        except MeasureError as error:
            self.fail(name, str(error))
            return None
        if value is None:
            self.fail(name, "no result in the record")
            return None
        self.figure(name, value)
        return value

    def fail(self, name, reason):
        self.failed.append(name)
        print(f"{name}: not measured: {reason}", file=sys.stderr)


# OPERATING POINT

def transient_fallback(log_text):
    """True when ngspice replaced a failed operating point by a transient one."""
    return re.search(r"transient op", log_text, re.IGNORECASE) is not None


def operating_point_problems(values, log_text):
    """Reasons why a run's operating point cannot be trusted (empty when it can)."""
    problems = []
    if transient_fallback(log_text):
        problems.append("ngspice fell back to a transient operating point")
    for name in ("int", "vcm", "vdd"):
        if name not in values:
            problems.append(f"no {name} in the operating point")
    if problems:
        return problems
    vdd = values["vdd"]
    if abs(values["int"] - values["vcm"]) > INT_WINDOW_V:
        problems.append(f"INT {values['int']:.4f} V is more than {INT_WINDOW_V * 1e3:.0f} mV from VCM")
    if "vg" in values and not VG_LOW_V <= values["vg"] <= vdd - VG_HEADROOM_V:
        problems.append(f"VG {values['vg']:.4f} V is outside {VG_LOW_V} V to VDD - {VG_HEADROOM_V} V")
    for name in ("x1", "x8"):
        if name in values and not RAIL_MARGIN_V <= values[name] <= vdd - RAIL_MARGIN_V:
            problems.append(f"{name.upper()} {values[name]:.4f} V is within {RAIL_MARGIN_V} V of a rail")
    return problems


def _read_log(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no simulator log")
    with open(path, errors="replace") as handle:
        return handle.read()


def checked_operating_point(folder, name="op.txt"):
    values = read_values(os.path.join(folder, name))
    problems = operating_point_problems(values, _read_log(folder))
    if problems:
        raise MeasureError("operating point refused: " + "; ".join(problems))
    return values


# FULL SCALE

def charge_share_pct(time, v_tap, v_sum, r2, q_pulse, r_net, stop=1e-6):
    """Charge into the summing node up to stop, in percent of the resistive share.

    The current through R2 is taken from the voltage across it, less its value at
    rest, and counted positive out of SUM towards the input (the PMT draws current).
    """
    if not r2 > 0 or not r_net > 0 or not q_pulse > 0:
        raise MeasureError("charge: R2, R_net and the pulse charge must be positive")
    drop = np.asarray(v_sum, dtype=float) - np.asarray(v_tap, dtype=float)
    current = (drop - drop[0]) / r2
    charge = measure.integrate(time, current, time[0], stop)
    share = q_pulse * TERMINATION_OHM / (TERMINATION_OHM + r_net)
    return 100.0 * charge / share


def catcher_charge_fc(time, current, start, stop):
    """Charge in fC that the catcher's output device feeds into SUM from start to stop.

    Nothing is subtracted, not even a rest current, because all of it flows
    through the catcher.
    """
    return 1e15 * measure.integrate(time, current, start, stop)


def x8_gain(time, integrator, x8, after=200e-9, span=2e-6):
    """x8 gain fitted against INT on the decay of an unclipped pulse."""
    t = np.asarray(time, dtype=float)
    vint = np.asarray(integrator, dtype=float)
    out = np.asarray(x8, dtype=float)
    peak = int(np.argmax(vint))
    window = (t >= t[peak] + after) & (t <= t[peak] + after + span)
    if np.count_nonzero(window) < 10 or np.ptp(vint[window]) <= 0:
        raise MeasureError("x8 gain: the unclipped record is too short")
    slope, _ = np.polyfit(vint[window], out[window], 1)
    return -float(slope)


def fullscale(folder, report):
    op = checked_operating_point(folder)
    network = read_values(os.path.join(folder, "network.txt"))
    r_net = (1.3 - 0.3) / network["copy_current"]
    r2 = (network["copy_tap"] - 0.3) / network["copy_current"]
    report.figure("r_net_ohm", r_net)

    fine_path = os.path.join(folder, "fine.txt")
    fine = read_table(fine_path)
    t = column(fine, "time", fine_path)
    vint = column(fine, "v(xch.int)", fine_path)
    q_pulse = measure.integrate(t, column(fine, "i(vpmt_probe)", fine_path), t[0], t[-1])
    report.attempt("charge_pct", lambda: charge_share_pct(
        t, column(fine, "v(xch.xnet.tap)", fine_path), column(fine, "v(xch.sum)", fine_path),
        r2, q_pulse, r_net))

    def termination_check():
        i_term = column(fine, "i(vterm_probe)", fine_path)
        q_term = measure.integrate(t, i_term - i_term[0], t[0], t[-1])
        share = q_pulse * TERMINATION_OHM / (TERMINATION_OHM + r_net)
        return 100.0 * (q_pulse - q_term) / share

    report.attempt("charge_check_pct", termination_check)
    report.attempt("rise_ns", lambda: 1e9 * measure.rise_time(t, vint, baseline=op["int"]))
    report.attempt("x1_swing_v", lambda: -measure.peak_excursion(column(fine, "v(x1)", fine_path), op["x1"]))
    report.attempt("int_swing_v", lambda: measure.peak_excursion(vint, op["int"]))

    def sum_excursion():
        if "sum" not in op:
            raise MeasureError("op.txt: no SUM rest level")
        return 1e3 * measure.largest_departure(
            t, column(fine, "v(xch.sum)", fine_path), op["sum"], t[0], PAIR_WINDOW_S)

    def steering():
        pair_path = os.path.join(folder, "pair.txt")
        pair = read_table(pair_path)
        return 100.0 * measure.pair_steering(
            column(pair, "time", pair_path), column(pair, "pair_one", pair_path),
            column(pair, "pair_two", pair_path), column(pair, "pair_tail", pair_path),
            t[0], PAIR_WINDOW_S)

    def catcher():
        catcher_path = os.path.join(folder, "catcher.txt")
        record = read_table(catcher_path)
        return catcher_charge_fc(column(record, "time", catcher_path),
                                 column(record, "catcher_current", catcher_path), t[0], PAIR_WINDOW_S)

    report.attempt("sum_excursion_mv", sum_excursion)
    report.attempt("sum_min_v", lambda: float(np.min(column(fine, "v(xch.sum)", fine_path))))
    report.attempt("pair_steering_pct", steering)
    report.attempt("catcher_fc", catcher)

    def recovery():
        small_path = os.path.join(folder, "small.txt")
        small = read_table(small_path)
        gain = x8_gain(column(small, "time", small_path), column(small, "v(xch.int)", small_path),
                       column(small, "v(x8)", small_path))
        report.figure("x8_gain", gain)
        long_path = os.path.join(folder, "long.txt")
        run = read_table(long_path)
        delay = measure.x8_recovery(
            column(run, "time", long_path), column(run, "v(x8)", long_path),
            column(run, "v(xch.int)", long_path), op["x8"], op["int"], gain, X8_TOLERANCE_V)
        return None if delay is None else 1e9 * delay

    report.attempt("x8_recovery_ns", recovery)

    def leak_gate_peak():
        long_path = os.path.join(folder, "long.txt")
        return float(np.max(column(read_table(long_path), "leak_gate", long_path)))

    report.attempt("lg_peak_v", leak_gate_peak)


# LINEARITY AND RATIO

def linearity(folder, report):
    points = read_values(os.path.join(folder, "points.txt"))
    if transient_fallback(_read_log(folder)):
        raise MeasureError("operating point refused: ngspice fell back to a transient operating point")
    peaks, swings = [], []
    count = len([key for key in points if key.startswith("ipk")])
    if count < 3:
        raise MeasureError("points.txt: fewer than three pulse heights")
    for index in range(count):
        key = f"ipk{index}"
        if key not in points:
            raise MeasureError(f"points.txt: no {key}")
        path = os.path.join(folder, f"point{index}.txt")
        run = read_table(path)
        x1 = column(run, "v(x1)", path)
        vint = column(run, "v(xch.int)", path)
        problems = operating_point_problems(
            {"int": vint[0], "vcm": points["vcm"], "vdd": points["vdd"], "x1": x1[0]}, "")
        if problems:
            raise MeasureError(f"point {index}: operating point refused: " + "; ".join(problems))
        peaks.append(points[key])
        swings.append(-measure.peak_excursion(x1, x1[0]))
    report.figure("x1_fullscale_v", max(swings))
    report.attempt("inl_pct_fs", lambda: measure.best_fit_inl(peaks, swings))


def ratio(folder, report):
    op = checked_operating_point(folder)
    path = os.path.join(folder, "pulse.txt")
    run = read_table(path)
    x1 = -measure.peak_excursion(column(run, "v(x1)", path), op["x1"])
    x8 = -measure.peak_excursion(column(run, "v(x8)", path), op["x8"])
    report.figure("x1_peak_v", x1)
    report.figure("x8_peak_v", x8)
    if not x1 > 0:
        raise MeasureError("ratio: x1 did not respond")
    report.figure("x8_x1", x8 / x1)


# BASELINE, NOISE, POWER

def baseline(folder, report):
    checked_operating_point(folder)
    path = os.path.join(folder, "idle.txt")
    run = read_table(path)
    x1 = column(run, "v(x1)", path)
    report.figure("x1_error_mv", 1e3 * (x1[-1] - X1_NOMINAL_V))
    skew = read_values(os.path.join(folder, "skew.txt"))
    for name in ("low", "high"):
        values = {key: skew[f"{key}_{name}"] for key in ("int", "vcm", "vdd")}
        problems = operating_point_problems(values, "")
        if problems:
            report.fail(f"x1_error_{name}_mv", "; ".join(problems))
            continue
        report.figure(f"x1_error_{name}_mv", 1e3 * (skew[f"x1_{name}"] - X1_NOMINAL_V))


def noise(folder, report):
    checked_operating_point(folder)
    path = os.path.join(folder, "spectrum.txt")
    spectrum = read_table(path)
    density = column(spectrum, "onoise_spectrum", path)
    rms = measure.band_noise_rms(column(spectrum, "frequency", path), np.abs(density), *NOISE_BAND_HZ)
    report.figure("x1_rms_mv", 1e3 * rms)


def power(folder, report):
    op = checked_operating_point(folder)
    path = os.path.join(folder, "idle.txt")
    run = read_table(path)
    t = column(run, "time", path)
    current = -column(run, "i(vsupply)", path)
    settled = t >= t[-1] / 2
    if np.count_nonzero(settled) < 5:
        raise MeasureError("power: the idle record is too short")
    average = measure.integrate(t, current, t[settled][0], t[-1]) / (t[-1] - t[settled][0])
    report.figure("supply_ma", 1e3 * average)
    report.figure("supply_mw", 1e3 * average * op["vdd"])


# DECAY AND START-UP

def _tau_of(path, rest):
    run = read_table(path)
    t = column(run, "time", path)
    return 1e6 * measure.decay_tau(t, column(run, "v(xch.int)", path), rest)


def decay(folder, report):
    op = checked_operating_point(folder)
    small = report.attempt("tau_small_us", lambda: _tau_of(os.path.join(folder, "small.txt"), op["int"]))
    large = report.attempt("tau_fullscale_us", lambda: _tau_of(os.path.join(folder, "large.txt"), op["int"]))
    if small is None or large is None:
        report.fail("tau_us", "a decay was not measured")
        return
    report.figure("amplitude_ratio", large / small)
    report.figure("tau_us", measure.worst_from_centre([small, large], TAU_CENTRE_US))


def settling_time(time, signal, final_time, tolerance):
    """Last time before final_time at which signal lies farther than tolerance from its value there."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(signal, dtype=float)
    if not t[0] < final_time <= t[-1]:
        raise MeasureError("settling: the final time lies outside the record")
    final = float(np.interp(final_time, t, v))
    before = t <= final_time
    away = np.nonzero(np.abs(v[before] - final) > tolerance)[0]
    if away.size == 0:
        return float(t[0])
    return float(t[before][away[-1]])


def startup(folder, report):
    if transient_fallback(_read_log(folder)):
        raise MeasureError("operating point refused: ngspice fell back to a transient operating point")
    marks = read_values(os.path.join(folder, "marks.txt"))
    path = os.path.join(folder, "wake.txt")
    run = read_table(path)
    t = column(run, "time", path)
    vint = column(run, "v(xch.int)", path)
    vcm = column(run, "v(vcm)", path)
    ready = marks["pulse_time"] - marks["guard"]
    report.figure("settle_ms", 1e3 * settling_time(t, vint, ready, SETTLE_V))
    level = float(np.interp(ready, t, vint))
    offset = level - float(np.interp(ready, t, vcm))
    report.figure("int_offset_mv", 1e3 * offset)
    report.figure("x1_error_mv", 1e3 * (float(np.interp(ready, t, column(run, "v(x1)", path))) - X1_NOMINAL_V))
    if abs(offset) > SETTLE_V:
        raise MeasureError(f"start-up: INT is {offset * 1e3:.2f} mV from VCM when the pulse comes")
    if abs(float(np.interp(ready - marks["guard"], t, vint)) - level) > SETTLE_V:
        raise MeasureError("start-up: INT is still moving by more than 1 mV when the pulse comes")
    after = t >= marks["pulse_time"] - 1e-7
    report.attempt("tau_us", lambda: 1e6 * measure.decay_tau(t[after], vint[after], level))


# HEADROOM

def read_device_table(path):
    """Vds and Vdsat by device from ngspice's 'show m : vds vdsat' listing."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no device table")
    devices = {}
    names = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0] in ("model",) or ":" in words[0]:
                continue
            if words[0] == "device":
                names = words[1:]
                for name in names:
                    devices.setdefault(name, {})
                continue
            if words[0] in ("vds", "vdsat"):
                if len(words) - 1 != len(names):
                    raise MeasureError(f"{path}:{number}: {len(words) - 1} values for {len(names)} devices")
                for name, word in zip(names, words[1:]):
                    try:
                        devices[name][words[0]] = float(word)
                    except ValueError:
                        raise MeasureError(f"{path}:{number}: '{word}' is not a number") from None
    if not devices:
        raise MeasureError(f"{path}: no devices")
    for name, values in devices.items():
        if set(values) != {"vds", "vdsat"}:
            raise MeasureError(f"{path}: {name} lacks vds or vdsat")
    return devices


def headroom(folder, report):
    devices = read_device_table(os.path.join(folder, "devices.txt"))
    for name, values in sorted(devices.items()):
        label = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
        report.figure(f"margin_{label}_v", abs(values["vds"]) - abs(values["vdsat"]))


# OVERLOAD

RETURN_TOLERANCE_V = 0.008
SWING_LEAD_S = 50e-9
SWING_SPAN_S = 1e-6
OVERLOAD_RECORDS = ("alone.txt", "pair.txt", "single.txt")


def _leak_devices():
    chain = ["sum"] + [f"lk{k}" for k in range(1, 11)] + ["int"]
    return {f"ml{k}": ("lg", ["vss", chain[k - 1], chain[k]]) for k in range(1, len(chain))}


# Gate oxides on LG, SUM and INT: the leak string, the integrator's input pair and
# every device of the catcher, each gate against its body, source and drain.
OXIDE_DEVICES = {
    **_leak_devices(),
    "m1": ("sum", ["vdd", "amp_tail", "f1"]),
    "m2": ("vplus", ["vdd", "amp_tail", "f2"]),
    "mnb": ("nb", ["vss", "vl", "nb"]),
    "mnp": ("nb", ["vss", "vl", "pb"]),
    "mgs": ("nb", ["vss", "vl", "g"]),
    "mpb": ("pb", ["vdd", "pb"]),
    "mpt": ("pb", ["vdd", "tail"]),
    "mpy": ("pb", ["vdd", "e"]),
    "ma": ("vss", ["tail"]),
    "mb": ("sum", ["tail", "d"]),
    "md": ("d", ["vss", "d"]),
    "mn": ("d", ["vss", "e"]),
    "mpe": ("e", ["vdd", "e"]),
    "mpg": ("e", ["vdd", "g"]),
    "mgd": ("g", ["vss", "g"]),
    "mc": ("g", ["vss", "sum", "vdd"]),
}

OXIDE_COLUMNS = {
    "vdd": "v(vdd)", "sum": "v(xch.sum)", "int": "v(xch.int)", "vplus": "v(xch.vplus)",
    "lg": "v(xch.xcore.xfb_lg)", "amp_tail": "v(xch.xcore.xamp_tail)",
    "f1": "v(xch.xcore.xamp_f1)", "f2": "v(xch.xcore.xamp_f2)",
    **{f"lk{k}": f"v(xch.xcore.xfb_lk{k})" for k in range(1, 11)},
    **{name: f"v(xch.xcore.xclamp_{name})" for name in ("g", "d", "e", "tail", "nb", "pb", "vl")},
}


def oxide_waves(table, path):
    """Node voltages by the short names of OXIDE_DEVICES, with VSS at 0 V."""
    waves = {name: column(table, vector, path) for name, vector in OXIDE_COLUMNS.items()}
    waves["vss"] = np.zeros_like(waves["sum"])
    return waves


def overload(folder, report):
    op = checked_operating_point(folder)
    if "x1" not in op:
        raise MeasureError("op.txt: no x1")
    marks = read_values(os.path.join(folder, "marks.txt"))
    for name in ("tpk", "tpk_second"):
        if name not in marks:
            raise MeasureError(f"marks.txt: no {name}")
    runs = {}
    for name in OVERLOAD_RECORDS:
        path = os.path.join(folder, name)
        runs[name] = (read_table(path), path)

    def oxide():
        peaks = [measure.oxide_peak(oxide_waves(table, path), OXIDE_DEVICES) for table, path in runs.values()]
        volts, device, node = max(peaks, key=lambda peak: peak[0])
        print(f"oxide_v: worst on {device}, gate against {node}", file=sys.stderr)
        return volts

    report.attempt("oxide_v", oxide)
    report.attempt("sum_min_v", lambda: min(float(np.min(column(table, "v(xch.sum)", path)))
                                            for table, path in runs.values()))
    report.attempt("lg_peak_v", lambda: max(float(np.max(column(table, "v(xch.xcore.xfb_lg)", path)))
                                            for table, path in runs.values()))

    alone, alone_path = runs["alone.txt"]
    t = column(alone, "time", alone_path)
    for name, vector in (("int", "v(xch.int)"), ("x1", "v(x1)")):
        report.attempt(f"{name}_return_us", lambda vector=vector, name=name: 1e6 * measure.return_time(
            t, column(alone, vector, alone_path), op[name], RETURN_TOLERANCE_V, marks["tpk"]))

    def swing(run, peak):
        table, path = runs[run]
        return -measure.pulse_swing(column(table, "time", path), column(table, "v(x1)", path),
                                    peak - SWING_LEAD_S, peak + SWING_SPAN_S)

    isolated = report.attempt("x1_isolated_swing_v", lambda: swing("single.txt", marks["tpk"]))
    second = report.attempt("x1_second_swing_v", lambda: swing("pair.txt", marks["tpk_second"]))
    if isolated is None or second is None:
        report.fail("second_pulse_error_pct_fs", "a swing was not measured")
        return
    if not isolated > 0:
        report.fail("second_pulse_error_pct_fs", "the isolated pulse gave no x1 swing")
        return
    report.figure("second_pulse_error_pct_fs", 100.0 * (second - isolated) / isolated)


BENCHES = {
    "fullscale": fullscale,
    "linearity": linearity,
    "ratio": ratio,
    "baseline": baseline,
    "noise": noise,
    "power": power,
    "decay": decay,
    "startup": startup,
    "overload": overload,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ilmint.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("SIGNOFF_DIR is not set to a run folder", file=sys.stderr)
        return 2
    report = Report()
    try:
        BENCHES[argv[0]](folder, report)
    except MeasureError as error:
        print(f"{argv[0]}: no figures: {error}", file=sys.stderr)
        return 1
    return 0 if report.printed else 1


if __name__ == "__main__":
    sys.exit(main())
