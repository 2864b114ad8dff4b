import math
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bias, files, spec
from .errors import InputError, known_keys, read_toml

SETTLE_BENCH = bias.ROOT / "benches" / "settle.sp"
AC_BENCH = bias.ROOT / "benches" / "ac.sp"
NETLIST_INCLUDE = "../cells/ota1.spice"
VALUES_INCLUDE = "ota1_values.spice"
WAVEFORM = "v1.txt"
CORNER = "tt"
CLOCK = 1e6  # Hz, fclk of the tt corner

# Every ratio is held to 15 %. The phase-1 figures (beta_sampling, load_sampling_pf and the phase-1 ugf of
# 9.6 MHz) and a factor of 2 in the slew rate or the time constant all land far outside it.
TOLERANCE = 0.15
SETTLING_ERROR = 1e-3  # of the step

# FIT WINDOWS
SLEW_WINDOW = (0.45, 0.80)  # of the distance to the final value at the jump
TAU_WINDOW = (3e-4, 3e-2)  # of the step
LEAST_POINTS = 5

FIELDS = ("beta_integration", "beta_sampling", "load_integration_pf", "load_sampling_pf", "kick_ratio", "step_v",
          "settle_time_ns")
STEPS = ("up", "down")

Row = namedtuple("Row", "name measured predicted ratio tolerance unit how")


class MeasureError(bias.RunError):
    """A waveform that does not show the figure asked of it."""


@dataclass(frozen=True)
class Step:
    name: str
    start: float  # s, phase 2 begins
    stop: float  # s, end of the long phase 2
    before: float  # V
    final: float  # V

    @property
    def size(self):
        return abs(self.final - self.before)

    @property
    def direction(self):
        return 1.0 if self.final > self.before else -1.0


# INTEGRATOR FILE

def read_integrator(path, index=1):
    """The figures of one [[integrator]] of the generated integrator file."""
    path = Path(path)
    data = read_toml(path)

    known_keys(path, data, ("loop", "integrator"))
    if isinstance(data.get("loop"), dict):
        known_keys(path, data["loop"], spec.SUMMARY_FIELDS, "loop.")
    tables = data.get("integrator")
    if not isinstance(tables, list):
        raise InputError(path, "integrator", "holds no [[integrator]] table")
    found = [table for table in tables if isinstance(table, dict) and spec.is_index(table.get("index"), index)]
    if len(found) != 1:
        raise InputError(path, f"integrator {index}", f"must appear exactly once, found {len(found)} times")
    known_keys(path, found[0], spec.INTEGRATOR_FIELDS, f"integrator {index}: ")
    figures = {}
    for key in FIELDS:
        if key not in found[0]:
            raise InputError(path, f"integrator {index}: {key}", "is missing")
        value = found[0][key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise InputError(path, f"integrator {index}: {key}", f"must be a number above 0, not {value!r}")
        if key.startswith("beta") and value > 1:
            raise InputError(path, f"integrator {index}: {key}", f"must be a feedback factor of at most 1, not {value!r}")
        figures[key] = float(value)
    return figures


# DECKS

def bench_deck(bench, netlist, condition, control=(), cards=(), values=bias.BENCH_VALUES, kit="sky130A", view="kit"):
    """A bench with the kit's models (the model card's res_xhigh_po ahead of them in the card view), whole include
    paths, the condition's levels and extra lines."""
    bench = Path(bench)
    try:
        lines = bench.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(bench, "(file)", "does not exist") from None
    if not lines:
        raise InputError(bench, "title", "the bench is empty")
    includes = {NETLIST_INCLUDE: Path(netlist).resolve(), VALUES_INCLUDE: Path(values).resolve()}

    out = [lines[0], *bias.view_lines(view, condition, kit, None)]
    seen = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] in includes:
            line = f'.include "{includes[words[1]]}"'
            seen.append(words[1])
        elif line.strip().lower() == ".endc":
            out += control
            seen.append(".endc")
        elif line.strip().lower() == ".end":
            # The bench's own defaults come earlier, and the last .param wins.
            out += [f".temp {condition.temperature:g}", f".param vdd = {condition.supply:g}", f".param fclk = {CLOCK:g}",
                    *cards]
            seen.append(".end")
        out.append(line)
    for needed in [*includes, *([".endc"] if control else []), ".end"]:
        if seen.count(needed) != 1:
            raise InputError(bench, needed, f"must appear exactly once, found {seen.count(needed)} times")
    return "\n".join(out) + "\n"


def step_names(step):
    return [f"t_end_{step}", f"t_final_{step}", f"v1_before_{step}", f"v1_final_{step}"]


def settle_deck(netlist, condition, bench=SETTLE_BENCH):
    """The settling bench with v1 written out and the times and levels of both steps printed."""
    names = ["t_phase", *sum((step_names(step) for step in STEPS), []), "settling_error_pct"]
    # print is used rather than echo of $&name, which rounds to six figures.
    control = [f"wrdata {WAVEFORM} v1", *[f"print {name}" for name in names[:-1]]]
    return bench_deck(bench, netlist, condition, control), names


def ac_deck(netlist, condition, bench=AC_BENCH):
    return bench_deck(bench, netlist, condition), ["ugf_mhz"]


# RUNS

def read_waveform(path):
    """Time and v1 from a wrdata file, as two arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise bias.RunError(f"{path}: ngspice wrote no waveform") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            row = (float(words[0]), float(words[1]))
        except ValueError:
            raise bias.RunError(f"{path}: line {number} is not a time and a value ({line.strip()!r})") from None
        if not all(math.isfinite(value) for value in row):
            raise bias.RunError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise bias.RunError(f"{path}: the waveform holds {len(rows)} points")
    time, v1 = np.array(rows).T
    if np.any(np.diff(time) < 0):
        raise bias.RunError(f"{path}: time runs backwards")
    return time, v1


def run_settle(text, names, folder, ngspice=("ngspice",)):
    folder = Path(folder)
    # A waveform left from an earlier run must never be measured in place of this one.
    (folder / WAVEFORM).unlink(missing_ok=True)
    values = bias.run(text, names, folder, ngspice, SETTLE_BENCH.name)
    return values, *read_waveform(folder / WAVEFORM)


def steps(values, time, v1, hold):
    """Both steps from the printed times and levels of the settling bench. Each step starts from v1 as held at
    the end of phase 1, hold seconds before phase 2 begins. The bench's own v1_before is read at the phase-2
    edge, where the opening phase-1 switches have already moved v1 by about 4 % of the step."""
    found = []
    for name in STEPS:
        end, stop, _, final = (values[key] for key in step_names(name))
        start = end - values["t_phase"]
        if not time[0] <= start - hold < start <= time[-1]:
            raise MeasureError(f"step {name}: the waveform does not hold the end of phase 1 at {start - hold:.6g} s")
        found.append(Step(name, start, stop, float(np.interp(start - hold, time, v1)), final))
    return found


# MEASUREMENTS

def _window(time, v1, step):
    inside = (time >= step.start) & (time <= step.stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"step {step.name}: the waveform holds no phase 2 from {step.start:.6g} s")
    return time[inside], v1[inside]


def _extreme(time, v1, step):
    away = step.direction * (v1 - step.before)
    return int(np.argmin(away))


def jump(time, v1, step):
    """Largest excursion of v1 against the step's direction, as a ratio to the step."""
    time, v1 = _window(time, v1, step)
    index = _extreme(time, v1, step)
    return step.direction * (step.before - v1[index]) / step.size


def _fit(time, values, step, what):
    if len(time) < LEAST_POINTS:
        raise MeasureError(f"step {step.name}: {len(time)} points in the {what} window, at least {LEAST_POINTS} needed")
    return np.polyfit(time - time[0], values, 1)[0]


def slew_rate(time, v1, step, window=SLEW_WINDOW):
    """Slope of v1 towards its final value while the distance lies in the window, in V/s."""
    time, v1 = _window(time, v1, step)
    index = _extreme(time, v1, step)
    distance = step.direction * (step.final - v1)
    low, high = window[0] * distance[index], window[1] * distance[index]
    below = np.nonzero(distance[index:] < low)[0]
    if not below.size:
        raise MeasureError(f"step {step.name}: v1 never comes within {window[0]:.0%} of its distance at the jump")
    span = slice(index, index + below[0])
    keep = distance[span] <= high
    return step.direction * _fit(time[span][keep], v1[span][keep], step, "slew")


def time_constant(time, v1, step, window=TAU_WINDOW):
    """Time constant of the exponential approach to the final value, from a log-linear fit."""
    time, v1 = _window(time, v1, step)
    index = _extreme(time, v1, step)
    error = np.abs(step.final - v1[index:]) / step.size
    time = time[index:]
    entered = np.nonzero(error < window[1])[0]
    if not entered.size:
        raise MeasureError(f"step {step.name}: v1 never comes within {window[1]:.2%} of the step")
    left = np.nonzero(error[entered[0]:] < window[0])[0]
    if not left.size:
        raise MeasureError(f"step {step.name}: v1 never comes within {window[0]:.2%} of the step")
    span = slice(entered[0], entered[0] + left[0])
    keep = error[span] <= window[1]
    slope = _fit(time[span][keep], np.log(error[span][keep]), step, "time-constant")
    if slope >= 0:
        raise MeasureError(f"step {step.name}: the error does not fall in the time-constant window")
    return -1 / slope


def settling_time(time, v1, step, error=SETTLING_ERROR):
    """Time from the start of phase 2 to the last crossing of the error band about the final value."""
    time, v1 = _window(time, v1, step)
    relative = np.abs(v1 - step.final) / step.size
    outside = np.nonzero(relative > error)[0]
    if not outside.size:
        raise MeasureError(f"step {step.name}: v1 never leaves {error:.2%} of its final value, so no step is seen")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"step {step.name}: v1 is still outside {error:.2%} of its final value at {time[-1]:.6g} s")
    share = (relative[last] - error) / (relative[last] - relative[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - step.start


# PREDICTIONS

def predict(integrator, fu, tail, error=SETTLING_ERROR):
    """Jump, slew rate (V/s), time constant and settling time (s) that the integrator rules give."""
    slew = tail / (integrator["load_integration_pf"] * 1e-12)
    tau = spec.time_constant(integrator["beta_integration"], fu)
    kick = integrator["kick_ratio"]
    return {"jump": kick, "slew": slew, "tau": tau,
            "settle": spec.settle_time(slew / integrator["step_v"], tau, kick, error)}


def within(ratio, tolerance=TOLERANCE):
    return math.isfinite(ratio) and abs(ratio - 1) <= tolerance


def failures(rows):
    return [row.name for row in rows if not within(row.ratio, row.tolerance)]


# COMPARISON

def condition(name=CORNER):
    for found in bias.read_conditions():
        if found.name == name:
            return found
    raise InputError("signoff corners", name, "is not a corner")


def measure(time, v1, step):
    return {"jump": jump(time, v1, step), "slew": slew_rate(time, v1, step),
            "tau": time_constant(time, v1, step), "settle": settling_time(time, v1, step)}


def rows_for(step, measured, predicted, integrator, fu, tail):
    hows = {
        "jump": ("of the step", 1, "kick_ratio"),
        "slew": ("V/us", 1e-6, f"I_tail/CL, {tail * 1e6:.3g} uA over {integrator['load_integration_pf']:.3g} pF"),
        "tau": ("ns", 1e9, f"1/(2 pi beta fu), beta {integrator['beta_integration']:.3g}, fu {fu / 1e6:.3g} MHz"),
        "settle": ("ns", 1e9, f"settle_time to {SETTLING_ERROR:.1%} of {integrator['step_v']:.3g} V"),
    }
    rows = []
    for key, (unit, scale, how) in hows.items():
        if not math.isfinite(measured[key]):
            raise MeasureError(f"step {step.name}: {key} is not finite")
        rows.append(Row(f"{key} {step.name}", measured[key] * scale, predicted[key] * scale,
                        measured[key] / predicted[key], TOLERANCE, unit, how))
    return rows


def compare(netlist="cells/ota1.spice", integrators="design/integrators.toml", folder="build/rules", workers=3):
    """Rows of (name, measured, predicted, ratio, tolerance, unit, how) for both steps of the settling bench."""
    # Every input is checked before the first of the runs.
    integrator = read_integrator(integrators)
    summary, _ = spec.load(integrators)
    bias.transistors(netlist)
    corner = condition()
    folder = Path(folder)
    files.check_apart([(folder, "run folder", "folder")],
                      [(netlist, "--netlist"), (integrators, "--integrators"), (SETTLE_BENCH, "bench"), (AC_BENCH, "bench"),
                       *[(path, "corners") for path in bias.CORNER_FILES]])
    files.check_runs(folder, ("settle", "ac", "bias"))
    settle_text, settle_names = settle_deck(netlist, corner)
    ac_text, ac_names = ac_deck(netlist, corner)

    # THREE RUNS
    jobs = [(run_settle, (settle_text, settle_names, folder / "settle")),
            (bias.run, (ac_text, ac_names, folder / "ac", ("ngspice",), AC_BENCH.name)),
            (bias.operating_points, (netlist, folder / "bias", (corner,), ("kit",), 1))]
    (values, time, v1), ac, points = bias.parallel(jobs, workers)

    phase = values["t_phase"] * 1e9
    if not math.isclose(phase, integrator["settle_time_ns"], rel_tol=1e-5):
        raise InputError(integrators, "integrator 1: settle_time_ns",
                         f"is {integrator['settle_time_ns']:g} ns, but the settling bench's phase 2 lasts {phase:g} ns")

    fu = ac["ugf_mhz"] * 1e6
    tail = points[0].tail
    predicted = predict(integrator, fu, tail)
    hold = (summary["nonoverlap_ns"] + summary["edge_ns"]) * 1e-9
    rows = []
    for step in steps(values, time, v1, hold):
        rows += rows_for(step, measure(time, v1, step), predicted, integrator, fu, tail)
    return rows


# REPORT

def report(rows):
    header = ["figure", "measured", "predicted", "ratio", "tolerance", "unit", "result", "prediction"]
    cells = [[row.name, f"{row.measured:.4g}", f"{row.predicted:.4g}", f"{row.ratio:.3f}", f"{row.tolerance:.0%}",
              row.unit, "pass" if within(row.ratio, row.tolerance) else "FAIL", row.how] for row in rows]
    widths = [max(len(line[column]) for line in [header, *cells]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in cells]
    missed = failures(rows)
    text += [rule, f"{len(rows) - len(missed)} of {len(rows)} figures within their tolerance"
             + (f", outside: {', '.join(missed)}" if missed else "")]
    return text
