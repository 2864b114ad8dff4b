import hashlib
import json
import math
import os
import re
import resource
import sys
import threading
import time
import warnings
from dataclasses import dataclass, field
from pathlib import Path

from . import benchrun, bias, files, model, size, spec, tables
from . import sizes as sizing
from .errors import InputError, Stopped, read_toml, shown

ROOT = bias.ROOT
START = ROOT / "build" / "size" / "ota1.toml"
FOLDER = ROOT / "build" / "refine" / "ota1"
INTEGRATORS = size.INTEGRATORS
LIMITS = size.LIMITS
GENERATOR = "spuds refine ota1"

# CONDITIONS
# ss_cold binds ugf and settling and the hot 1.71 V crossings bind gain, so they run first, and a trial that misses a
# row at one stage stops there.
STAGES = (("ss_cold",), ("ss_hot_lv", "ss_hot_lv_low", "fs_hot_lv"), ("tt", "ff_hot"))
CORNERS = sum(STAGES, ())
CARD = ("ss_cold", "ss_hot_lv", "ss_hot_lv_low", "fs_hot_lv")  # run again in the model-card resistor view, last
HALVED = "ss_cold"  # the halved pair's corner
DCM = model.DCM
# Wiring of the extracted layout on each output beyond the schematic, calibrated on the extraction of the tool sizing
# at ss_cold. It also stands in for the parasitics of the internal nodes, so the phase margin reads about 8 deg high.
WIRING_PF = 0.14

# SEARCH SPACE
SIGNAL = ("pair", "pcas", "ncas", "sink")  # drawn from 1/span to span times the start's
CORE = ("ref_n", "ref_nk", "ref_p")  # drawn over the whole bounds
# Each mirrored branch is drawn as a ratio of its fingers to the device it is paired with and takes that device's
# length, because a mirror between two lengths does not keep its W/L ratio.
BRANCHES = {"tail": "ref_p", "ncas_src": "ref_p", "sink_bias": "sink", "rep_sink": "ref_n", "rep_pair": "pair",
            "rep_pcas": "pcas"}
DRAWN_RESISTORS = ("ref_po", "ref_nd")  # the level shifts and vcm are placed for each trial
SEARCHED = SIGNAL + CORE + tuple(BRANCHES)
LENGTH_STEP = 0.05  # um, ten times the layout grid
# Each size is drawn from 1/1.3 to 1.3 times the start's. No drawn trial held every row in 49 over the whole bounds
# (commit 1586b36) nor in 49 from half to twice the start's (commit 38aa560), with either sampler.
SPAN = 1.3
PAIR_STEP = size.PAIR_STEP
CANDIDATES = 5
SAMPLERS = ("tpe", "random")
SEED_MOST = 2**32 - 1  # the seeds that numpy, and so every Optuna sampler, takes

# ROWS
FIGURE = {"dc_gain": "dc_gain_db", "ugf": "ugf_mhz", "phase_margin": "phase_margin_deg", "settling": "settling_error_pct",
          "supply_current": "supply_current_ua"}
ROW = {figure: row for row, figure in FIGURE.items()}


OFFSETS = ("dc_gain", "phase_margin")  # margins in dB and deg; the other rows' margins are factors
FAILED_VIOLATION = 10.0  # the shortfall of every row that the sampler is told for a trial whose run failed
# What the sampler is told of each trial, in this order: each row's shortfall in its limit's scale, the saturation
# margin's in the margin's, the vcm window's in mV and a branch's count of fingers past its bound as a fraction of it.
# A trial that was stopped before a check counts as holding it.
CONSTRAINTS = (*size.ROWS, "saturation", "window", "bounds")


class TrialFailed(Exception):
    """A trial whose sizes or runs gave no figure to judge, with its reason."""


class OutOfBounds(Exception):
    """A drawn ratio that gives a branch a count of fingers outside its bounds, by a fraction of the bound."""

    def __init__(self, message, excess):
        super().__init__(message)
        self.excess = excess


# START FILE

def grid_length(value):
    return round(round(value / LENGTH_STEP) * LENGTH_STEP, 2)


def read_start(path):
    """The sizes to start from, refused when they lie off the search grid that the first trial must sit on, or when a
    mirrored branch has another length than the device it is paired with."""
    sizes = sizing.load(path)
    for name in SEARCHED:
        entry = sizes["device"][name]
        if abs(entry["l"] - grid_length(entry["l"])) > 1e-9:
            raise InputError(path, f"device.{name}.l", f"{entry['l']!r} um is off the {LENGTH_STEP:g} um grid of the search")
    if sizes["device"]["pair"]["fingers"] % PAIR_STEP:
        raise InputError(path, "device.pair.fingers", f"must be a multiple of {PAIR_STEP} for the search, not "
                                                      f"{sizes['device']['pair']['fingers']}")
    for branch, partner in BRANCHES.items():
        length, wanted = sizes["device"][branch]["l"], sizes["device"][partner]["l"]
        if abs(length - wanted) > 1e-9:
            raise InputError(path, f"device.{branch}.l", f"{length!r} um differs from the {wanted!r} um of {partner}, the "
                                                         "device it mirrors, so the search cannot hold its ratio")
    return sizes


def start_params(sizes):
    """The start as the parameters of a trial."""
    params = {}
    for name in SIGNAL + CORE:
        entry = sizes["device"][name]
        params[f"{name}.fingers"] = entry["fingers"]
        params[f"{name}.l"] = entry["l"]
    for branch, partner in BRANCHES.items():
        params[f"{branch}.ratio"] = sizes["device"][branch]["fingers"] / sizes["device"][partner]["fingers"]
    for name in DRAWN_RESISTORS:
        params[f"{name}.segments"] = sizes["resistor"][name]["segments"]
    return params


def sizes_of(params, start):
    """The sizes that a trial's parameters give: each branch the whole count of fingers nearest its ratio times its
    partner's, at its partner's length. A count outside the branch's bounds refuses the trial before any run."""
    changes = {}
    for name in SIGNAL + CORE:
        changes[name] = {"fingers": params[f"{name}.fingers"], "l": grid_length(params[f"{name}.l"])}
    for branch, partner in BRANCHES.items():
        ratio, fingers = params[f"{branch}.ratio"], changes[partner]["fingers"]
        count = round(ratio * fingers)
        least, greatest = sizing.BOUNDS["device"][branch]["fingers"]
        if not least <= count <= greatest:
            excess = (count - greatest) / greatest if count > greatest else (least - count) / least
            raise OutOfBounds(f"{branch}: {ratio:.4g} times the {fingers} fingers of {partner} gives {count}, outside the "
                              f"{least} to {greatest} of its bounds", excess)
        changes[branch] = {"fingers": count, "l": changes[partner]["l"]}
    for name in DRAWN_RESISTORS:
        changes[name] = {"segments": params[f"{name}.segments"]}
    return model.changed(start, **changes)


def around(value, bounds, span, step=1):
    """The range from value/span to value*span on a grid of step, inside the bounds; the whole bounds without a span."""
    least, greatest = bounds
    least = math.ceil(max(least, step) / step - 1e-9) * step
    greatest = math.floor(greatest / step + 1e-9) * step
    if span:
        least = max(least, math.ceil(value / span / step - 1e-9) * step)
        greatest = min(greatest, math.floor(value * span / step + 1e-9) * step)
    return least, greatest


def suggest(trial, start, span=SPAN):
    """One trial's sizes: the signal path and the resistor counts from value/span to value*span of the start's, the
    core over the whole bounds, and each branch's ratio from ratio/span to ratio*span of the start's, all inside the
    bounds, or everything over the whole bounds when span is 0."""
    params = {}
    for name in SIGNAL + CORE:
        bounds, entry = sizing.BOUNDS["device"][name], start["device"][name]
        step = PAIR_STEP if name == "pair" else 1
        reach = span if name in SIGNAL else 0
        params[f"{name}.fingers"] = trial.suggest_int(f"{name}.fingers", *around(entry["fingers"], bounds["fingers"], reach, step),
                                                      step=step)
        least, greatest = (round(value * LENGTH_STEP, 2) for value in
                           around(entry["l"] / LENGTH_STEP, [value / LENGTH_STEP for value in bounds["l"]], reach))
        params[f"{name}.l"] = trial.suggest_float(f"{name}.l", least, greatest, step=LENGTH_STEP)
    for branch, partner in BRANCHES.items():
        ratio = start["device"][branch]["fingers"] / start["device"][partner]["fingers"]
        if span:
            least, greatest = ratio / span, ratio * span
        else:
            own, other = sizing.BOUNDS["device"][branch]["fingers"], sizing.BOUNDS["device"][partner]["fingers"]
            least, greatest = own[0] / other[1], own[1] / other[0]
        params[f"{branch}.ratio"] = trial.suggest_float(f"{branch}.ratio", least, greatest, log=True)
    for name in DRAWN_RESISTORS:
        entry = start["resistor"][name]
        bounds = sizing.BOUNDS["resistor"][entry["model"]]["segments"]
        params[f"{name}.segments"] = trial.suggest_int(f"{name}.segments", *around(entry["segments"], bounds, span))
    return sizes_of(params, start)


# JUDGING

@dataclass
class Verdict:
    current: float  # uA, the greatest supply current of the runs made
    misses: list  # (row, condition, view, dcm, value, limit)
    violations: dict  # row to its worst shortfall against the limit, at most 0 when the row holds
    failures: list  # reasons of runs without figures


def shortfall(row, value, limit):
    """How far a figure lies past its limit, in the limit's own scale: above 0 misses, at most 0 holds."""
    if row == "settling":
        return math.log10(value / limit) if value > 0 else -math.inf
    if size.ROWS[row] == "min":
        return (limit - value) / abs(limit)
    return (value - limit) / abs(limit)


def derated(row, value, margins=None):
    """A nominal figure moved by the margin that the claim stage measured for its row: down by an offset in dB or deg
    for gain and phase margin, divided by a factor for ugf and multiplied by one for settling and supply current."""
    if not margins or row not in margins:
        return value
    if row in OFFSETS:
        return value - margins[row]
    return value / margins[row] if row == "ugf" else value * margins[row]


def judge(records, limits, margins=None):
    """Every figure of the runs against its row, moved by its margin. A run without figures is a failure, never a
    pass or a zero."""
    misses, failures, current = [], [], -math.inf
    violations = {row: -math.inf for row in size.ROWS}
    for record in records:
        where = f"{record.bench} {record.condition} {record.view} dcm {record.dcm * 1e3:+.0f} mV"
        if record.error:
            failures.append(f"{where}: {record.error}")
            continue
        for figure in benchrun.FIGURES[record.bench]:
            value = record.figures.get(figure)
            if value is None or not math.isfinite(value):
                failures.append(f"{where}: {figure} is {value!r}")
                continue
            row = ROW[figure]
            gap = shortfall(row, derated(row, value, margins), limits[row])
            violations[row] = max(violations[row], gap)
            if gap > 0:
                misses.append((row, record.condition, record.view, record.dcm, value, limits[row]))
            if figure == "supply_current_ua":
                current = max(current, value)
    return Verdict(current, misses, violations, failures)


def best(trials):
    """The feasible trial with the least worst-corner current, the earlier one on a tie, or None."""
    feasible = [trial for trial in trials if trial.feasible]
    if not feasible:
        return None
    return min(feasible, key=lambda trial: (trial.current, trial.number))


# TRIALS

@dataclass
class Outcome:
    number: int
    feasible: bool
    current: float
    runs: int
    records: list = field(default_factory=list)
    halved: dict = field(default_factory=dict)  # dcm to ugf in MHz
    misses: list = field(default_factory=list)
    failure: str = ""
    folder: str = ""
    saturation: float = math.nan  # V, the least margin over the headroom corners, when the tables were given
    refused: str = ""  # "bounds", "window" or "saturation" for a trial refused before any run


def halved_text(text):
    """A sizes file with the input pair at half its fingers, the generator of the half_input_pair fault."""
    found = re.search(r"^\[device\.pair\]\n(?:[^\[\n].*\n)*?fingers = (\d+)$", text, re.MULTILINE)
    if not found:
        raise InputError("(sizes)", "device.pair.fingers", "has no line of its own to halve")
    fingers = int(found.group(1))
    if fingers % 8:
        raise InputError("(sizes)", "device.pair.fingers", f"must be a multiple of 8 to halve into a quad, not {fingers}")
    start, end = found.span(1)
    return text[:start] + str(fingers // 2) + text[end:]


def record_rows(records):
    return [{"bench": record.bench, "condition": record.condition, "view": record.view, "dcm": record.dcm,
             "figures": record.figures, "error": record.error or ""} for record in records]


class Saturation:
    """Placement of the level shifts and vcm of a sizing, and its least saturation margin at every headroom corner of
    spuds size, from the full gm/ID tables. The passives are measured for the start's segments at the first use, so
    that a study with no trial left runs no deck."""

    def __init__(self, table_folder, start, folder, workers=1, kit="sky130A", ngspice=("ngspice",), integrators=INTEGRATORS,
                 limits_path=LIMITS, lookups=None):
        self.first = size.read_first(integrators, size.read_limits(limits_path))
        if lookups is None:
            lookups = model.Lookups(table_folder, start["finger"], kit)
            model.load_tables(lookups)
        self.lookups = lookups
        self.corners = model.headroom_corners()
        self.start, self.folder, self.workers, self.kit, self.ngspice = start, folder, workers, kit, ngspice
        self.model = None

    def measure(self):
        if self.model is None:
            passives = model.measure_passives(self.start, self.folder, self.workers, self.kit, ngspice=self.ngspice)
            self.model = model.Model(self.lookups, passives, self.first)

    def place(self, sizes):
        """The sizes placed as spuds size places them, twice."""
        self.measure()
        for _ in range(2):
            sizes = self.model.place(sizes, self.corners)
        return sizes

    def __call__(self, sizes):
        self.measure()
        return model.least(self.model.headroom(sizes, self.corners))


class Runner:
    """Runs the trials of one study: every trial in its own folder, W ngspice runs at a time."""

    def __init__(self, start_path, folder, limits, conditions, workers, integrators=INTEGRATORS, kit="sky130A",
                 ngspice=("ngspice",), wiring=WIRING_PF * 1e-12, card=CARD, halved=HALVED, margins=None, saturation=None):
        self.start_path, self.folder, self.limits = Path(start_path), Path(folder), limits
        self.start = read_start(start_path)
        self.conditions = conditions
        self.workers, self.integrators, self.kit, self.ngspice = workers, integrators, kit, ngspice
        self.wiring, self.halved = wiring, halved
        chosen = {condition.name: condition for condition in conditions}
        self.stages = [([chosen[name] for name in stage if name in chosen], "kit") for stage in STAGES]
        self.stages.append(([chosen[name] for name in card if name in chosen], "card"))
        self.stages = [(stage, view) for stage, view in self.stages if stage]
        self.margins = margins or {}
        self.saturation = saturation
        self.runs = 0

    def bench(self, sizes_path, folder, conditions, view="kit", benches=("ac", "settle")):
        records = benchrun.run(sizes_path, conditions, DCM, folder, self.workers, self.integrators, benches, self.kit,
                               self.ngspice, GENERATOR, self.wiring, view)
        self.runs += len(records)
        return records

    def write(self, number, folder, sizes):
        text = size.render(sizes, self.integrators, None, self.start_path,
                           head=f"# Written by {GENERATOR} from {self.start_path}, trial {number}. Do not edit.")
        files.write_all([(folder / "sizes.toml", text, "trial sizes")])
        try:
            sizing.load(folder / "sizes.toml")
        except InputError as error:
            raise TrialFailed(f"{error.field}: {error.problem}") from None
        return text

    def refused(self, outcome, reason, miss, gap):
        """A trial refused before any run, with its shortfall as the sampler's graded constraint."""
        outcome.refused, outcome.misses = reason, [miss]
        return outcome, Verdict(math.nan, outcome.misses, {reason: gap}, [])

    def evaluate(self, number, sizes):
        """Runs one trial and returns its outcome. It is placed first, and a trial that misses a row at one stage stops
        there."""
        folder = self.folder / f"trial-{number:04d}"
        runs_before = self.runs
        outcome = Outcome(number, False, math.nan, 0, folder=str(folder))
        try:
            size.check_fixed(self.start, sizes)
        except model.SizeError as error:
            raise TrialFailed(str(error)) from None

        # PLACEMENT AND HEADROOM
        # Both read only the tables, so a trial with no window or out of saturation costs no ngspice run. The
        # window's shortfall in mV is told to the sampler, so that it learns where the window closes.
        if self.saturation is not None:
            failed = dict.fromkeys(CONSTRAINTS, FAILED_VIOLATION)
            try:
                sizes = self.saturation.place(sizes)
            except model.NoRoom as error:
                self.write(number, folder, sizes)
                shortfall = error.shortfall * 1e3
                return self.refused(outcome, "window", ("window", str(error), "", 0.0, shortfall, 0.0), shortfall)
            except model.SizeError as error:
                outcome.failure = f"placement: {error}"
                return outcome, Verdict(math.nan, [], failed, [outcome.failure])
            text = self.write(number, folder, sizes)
            try:
                worst = self.saturation(sizes)
            except model.SizeError as error:
                outcome.failure = f"saturation: {error}"
                return outcome, Verdict(math.nan, [], failed, [outcome.failure])
            outcome.saturation = worst.margin
            gap = (model.SATURATION_MARGIN - worst.margin) / model.SATURATION_MARGIN
            if gap > 0:
                return self.refused(outcome, "saturation", ("saturation", worst.corner.name, worst.corner.view, worst.dcm,
                                                            worst.margin, model.SATURATION_MARGIN), gap)
        else:
            text = self.write(number, folder, sizes)

        # NOMINAL STAGES
        records = []
        for conditions, view in self.stages:
            records += self.bench(folder / "sizes.toml", folder, conditions, view)
            verdict = judge(records, self.limits, self.margins)
            if verdict.failures or verdict.misses:
                break
        if self.saturation is not None:
            verdict.violations["saturation"] = (model.SATURATION_MARGIN - outcome.saturation) / model.SATURATION_MARGIN
        outcome.records, outcome.misses, outcome.current = record_rows(records), verdict.misses, verdict.current
        outcome.runs = self.runs - runs_before
        if verdict.failures:
            outcome.failure = verdict.failures[0]
            return outcome, verdict
        outcome.feasible = not verdict.misses

        # HALVED PAIR
        if outcome.feasible:
            halved = folder / "halved"
            files.write_all([(halved / "sizes.toml", halved_text(text), "halved sizes")])
            condition = [condition for condition in self.conditions if condition.name == self.halved][:1] or \
                self.stages[0][0][:1]
            found = self.bench(halved / "sizes.toml", halved, condition, benches=("ac",))
            outcome.runs = self.runs - runs_before
            for record in found:
                if record.error or "ugf_mhz" not in record.figures:
                    outcome.failure = f"halved pair, dcm {record.dcm * 1e3:+.0f} mV: {record.error or 'no ugf_mhz'}"
                    outcome.feasible = False
                    return outcome, verdict
                outcome.halved[record.dcm] = record.figures["ugf_mhz"]
        return outcome, verdict


# STUDY

def storage(folder):
    import optuna
    from optuna.storages.journal import JournalFileBackend
    return optuna.storages.JournalStorage(JournalFileBackend(str(Path(folder) / "study.log")))


def sampler(name, seed):
    import optuna
    if name == "tpe":
        # Constraints in TPE are marked experimental in Optuna 4, and its warning would break the progress bar.
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            return optuna.samplers.TPESampler(seed=seed, multivariate=True,
                                              constraints_func=lambda trial: trial.user_attrs["constraints"])
    return optuna.samplers.RandomSampler(seed=seed)


def study_name(sampler_name, seed, span=SPAN, round_=1):
    return f"ota1-{sampler_name}-seed{seed}-" + (f"span{span:g}" if span else "bounds") + (f"-round{round_}" if round_ > 1 else "")


# MARGINS

def read_margins(path):
    """The round and the nominal margin of each row that the claim stage wrote from its samples."""
    data = read_toml(path)
    unknown = sorted(set(data) - {"round", "margin"})
    if unknown:
        raise InputError(path, unknown[0], "is not a key of a margins file")
    round_ = data.get("round")
    if isinstance(round_, bool) or not isinstance(round_, int) or round_ < 2:
        raise InputError(path, "round", f"must be a whole number from 2, the round these margins are for, not {shown(round_)}")
    found = data.get("margin")
    if not isinstance(found, dict):
        raise InputError(path, "margin", f"must be a table of the rows' margins, not {shown(found)}")
    for row in FIGURE:
        if row not in found:
            raise InputError(path, f"margin.{row}", "is missing")
    for row, value in found.items():
        if row not in FIGURE:
            raise InputError(path, f"margin.{row}", "is not a binding row")
        least = 0.0 if row in OFFSETS else 1.0
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
            raise InputError(path, f"margin.{row}", f"must be a number from {least:g}, not {shown(value)}")
    return round_, {row: float(value) for row, value in found.items()}


class Progress:
    """A bar of the trials done and the best so far, drawn on stderr when it is a terminal."""

    def __init__(self, total, stream=None, width=30):
        self.total, self.width = total, width
        self.stream = stream or sys.stderr
        self.shown = self.stream.isatty()
        self.lock = threading.Lock()
        self.started = time.monotonic()

    def show(self, done, best_trial, runs):
        if not self.shown:
            return
        with self.lock:
            filled = self.width * done // max(self.total, 1)
            text = "none feasible" if best_trial is None else f"best {best_trial.current:.3f} uA (trial {best_trial.number})"
            self.stream.write(f"\rrefine [{'#' * filled}{'.' * (self.width - filled)}] {done}/{self.total} trials, {text}, "
                              f"{runs} ngspice runs, {time.monotonic() - self.started:.0f} s" + ("\n" if done == self.total else ""))
            self.stream.flush()

    def end(self, done):
        if self.shown and done != self.total:
            self.stream.write("\n")
            self.stream.flush()


def outcome_of(frozen):
    """A finished trial of the storage as an Outcome."""
    attrs = frozen.user_attrs
    failure = attrs.get("failure") or ("the trial did not finish" if frozen.state.name == "FAIL" else "")
    return Outcome(frozen.number, bool(attrs.get("feasible")) and not failure, attrs.get("current", math.nan),
                   attrs.get("runs", 0), attrs.get("records", []),
                   {float(key): value for key, value in attrs.get("halved", {}).items()}, attrs.get("misses", []), failure,
                   attrs.get("folder", ""), attrs.get("saturation", math.nan), attrs.get("refused", ""))


def check_request(trials, seed, workers, sampler_name, corners, span=SPAN, where="(command line)"):
    if isinstance(span, bool) or not isinstance(span, (int, float)) or not (span == 0 or 1 < span <= 64):
        raise InputError(where, "--span", f"must be 0 for the whole bounds or a factor above 1 and at most 64, not {shown(span)}")
    for field_name, value, least in (("--trials", trials, 1), ("--seed", seed, 0), ("--workers", workers, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise InputError(where, field_name, f"must be a whole number from {least}, not {shown(value)}")
    if seed > SEED_MOST:
        raise InputError(where, "--seed", f"must be a whole number from 0 to {SEED_MOST}, not {seed}")
    if sampler_name not in SAMPLERS:
        raise InputError(where, "--sampler", f"must be one of {', '.join(SAMPLERS)}, not {shown(sampler_name)}")
    for index, corner in enumerate(corners):
        if corner not in CORNERS:
            raise InputError(where, "--corner", f"{corner!r} is not one of {', '.join(CORNERS)}")
        if corner in corners[:index]:
            raise InputError(where, "--corner", f"{corner!r} is given twice")
    if not corners:
        raise InputError(where, "--corner", "names no corner")


# STUDY FOLDER

JOURNAL_OPERATIONS = range(10)  # CREATE_STUDY to SET_TRIAL_SYSTEM_ATTR of Optuna's journal


def check_journal(path, name):
    """A study journal that the search can go on from: whole lines, each an operation of an Optuna journal, the first
    creating the study of this folder."""
    path = Path(path)
    problem = "so the study cannot go on from it; give another --out"
    try:
        text = path.read_bytes().decode()
    except UnicodeDecodeError:
        raise InputError(path, "(file)", "is not text, so no study can go on from it as an Optuna journal; give another "
                                         "--out") from None
    except OSError as error:
        raise InputError(path, "(file)", f"cannot be read ({error.strerror})") from None
    if not text:
        return
    lines = text.split("\n")
    if lines[-1]:
        raise InputError(path, f"line {len(lines)}", f"is cut short ({shown(lines[-1])}), {problem}")
    for number, line in enumerate(lines[:-1], 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise InputError(path, f"line {number}", f"is not a record of an Optuna journal ({error.msg}: {shown(line)}), "
                                                     f"{problem}") from None
        operation = record.get("op_code") if isinstance(record, dict) else None
        if isinstance(operation, bool) or operation not in JOURNAL_OPERATIONS or not isinstance(record.get("worker_id"), str):
            raise InputError(path, f"line {number}", f"is not an operation of an Optuna journal ({shown(line)}), {problem}")
        if number == 1 and (operation != 0 or record.get("study_name") != name):
            raise InputError(path, "line 1", f"does not create the study {name} of this folder ({shown(line)}), {problem}")


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def study_options(start, integrators, limits_path, margins, corners, span, sampler_name, seed, kit, table_folder):
    """What every trial of a study is drawn from and judged by. A study goes on only with the same, so that its trials
    compare."""
    return {"start": [str(start), digest(start)], "parameters": sorted(start_params(read_start(start))),
            "integrators": [str(integrators), digest(integrators)],
            "limits": [str(limits_path), digest(limits_path)],
            "margins": [str(margins), digest(margins)] if margins else ["none", ""],
            "corners": list(corners), "span": span, "sampler": sampler_name, "seed": seed, "kit": kit,
            "headroom": str(Path(table_folder).resolve()) if table_folder else "none", "wiring_pf": WIRING_PF}


def check_options(found, options, trials, path):
    """Refuses a study that the same options did not make, naming the first that differs."""
    if not trials:
        return
    if found is None:
        raise InputError(path, "options", f"its {trials} trials were made by an earlier spuds that recorded no start "
                                          "and options, so new trials would not compare with them; give another --out")
    for key, value in options.items():
        if key not in found:
            raise InputError(path, f"options.{key}", "is not recorded, so new trials would not compare with the study's; "
                                                     "give another --out")
        old = found[key]
        if isinstance(value, list) and key not in ("corners", "parameters"):
            same, told = old[1] == value[1], (f"{old[0]} (sha256 {old[1][:12]})", f"{value[0]} (sha256 {value[1][:12]})")
        else:
            same, told = old == value, (shown(old), shown(value))
        if not same:
            raise InputError(path, f"options.{key}", f"the study's {trials} trials were judged with {told[0]}, not "
                                                     f"{told[1]}; give another --out, or the options of the study")


def open_study(folder, name):
    """The study of a folder whose journal has been checked, read without writing to it."""
    import optuna
    try:
        return optuna.load_study(study_name=name, storage=storage(folder))
    except (KeyError, ValueError, TypeError) as error:
        raise InputError(Path(folder) / "study.log", "(file)", f"cannot be read as an Optuna journal ({shown(error)}); "
                                                               "give another --out") from None


def stopped_trials(study, requeued):
    """Trials that a stop left unfinished: still running, or failed by Ctrl-C."""
    return [frozen for frozen in study.get_trials(deepcopy=False) if frozen.number not in requeued and
            (frozen.state.name == "RUNNING" or (frozen.state.name == "FAIL" and frozen.user_attrs.get("interrupted")))]


def requeue(study):
    """Queues every trial that a stop left unfinished to run again with its parameters, the start among them, and
    returns the numbers of every trial so replaced."""
    import optuna
    requeued = set(study.user_attrs.get("requeued", []))
    for frozen in stopped_trials(study, requeued):
        if frozen.state == optuna.trial.TrialState.RUNNING:
            study.tell(frozen.number, state=optuna.trial.TrialState.FAIL)
        study.enqueue_trial(frozen.system_attrs.get("fixed_params") or frozen.params, user_attrs={"rerun_of": frozen.number})
        requeued.add(frozen.number)
        study.set_user_attr("requeued", sorted(requeued))
    return requeued


def refine(trials, seed=1, workers=1, sampler_name="tpe", start=START, out=FOLDER, corners=CORNERS, integrators=INTEGRATORS,
           limits_path=LIMITS, kit="sky130A", ngspice=("ngspice",), progress=True, span=SPAN, margins=None,
           table_folder=tables.FOLDER):
    """The search stage: trials of the signal path, the bias core, its mirrors and the resistor counts, judged by
    ngspice on the schematic with the wiring estimate, the study kept in out so that a stopped run goes on."""
    import optuna
    check_request(trials, seed, workers, sampler_name, tuple(corners), span)
    bias.model_lines("tt", "nom", kit)
    out = Path(out)
    round_, found_margins = read_margins(margins) if margins else (1, None)
    name = study_name(sampler_name, seed, span, round_)
    study_folder = out / name
    files.check_built(out, "--out", ROOT)
    files.check_apart([(out, "--out", "folder")],
                      [(start, "--start"), (integrators, "--integrators"), (limits_path, "limits"),
                       *[(benchrun.BENCHES / f"{bench}.sp", "bench") for bench in benchrun.FIGURES],
                       *([(margins, "--margins")] if margins else []), *([(table_folder, "--tables")] if table_folder else [])])
    files.check_folder(study_folder, "--out")
    files.check(out / "candidates.toml", "--out")
    limits = size.read_limits(limits_path)
    spec.load(integrators)
    conditions = size.conditions_by_name(tuple(corners))
    runner = Runner(start, study_folder, limits, conditions, workers, integrators, kit, ngspice, margins=found_margins)
    # The headroom check needs the full tables, which CI lacks, so its short searches pass no table folder.
    if table_folder:
        runner.saturation = Saturation(table_folder, runner.start, study_folder / "passives", workers, kit, ngspice, integrators,
                                       limits_path)
    options = study_options(start, integrators, limits_path, margins, corners, span, sampler_name, seed, kit, table_folder)

    # A failed trial is counted and kept with its reason, so Optuna's own warning of it is not printed.
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    journal = study_folder / "study.log"
    with files.Lock(study_folder / "study.lock", "--out", f"spuds refine ota1 into {study_folder}") as lock:
        if journal.exists():
            check_journal(journal, name)
            found = open_study(study_folder, name)
            check_options(found.user_attrs.get("options"), options, len(found.trials), journal)
        lock.hold()
        try:
            return search(trials, runner, study_folder, name, options, sampler_name, seed, span, start, margins, out,
                          progress)
        except KeyboardInterrupt:
            raise Stopped(f"refine ota1: stopped by Ctrl-C outside a trial; the same command goes on from {study_folder}") from None


def search(trials, runner, study_folder, name, options, sampler_name, seed, span, start, margins, out, progress):
    """The trials of one locked study folder, those that a stop left unfinished run again first."""
    import optuna
    study = optuna.create_study(study_name=name, storage=storage(study_folder), sampler=sampler(sampler_name, seed),
                                direction="minimize", load_if_exists=True)
    if study.user_attrs.get("options") != options:
        study.set_user_attr("options", options)
    requeued = requeue(study)
    if not study.trials:
        study.enqueue_trial(start_params(runner.start))
    done = (optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL, optuna.trial.TrialState.PRUNED)

    def finished_trials():
        return [outcome_of(frozen) for frozen in study.get_trials(deepcopy=False, states=done) if frozen.number not in requeued]

    finished = finished_trials()
    runner.runs = sum(outcome.runs for outcome in finished)
    bar = Progress(trials) if progress else None
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    running = []

    def objective(trial):
        running[:] = [trial.number]
        try:
            return judged(trial)
        except KeyboardInterrupt:
            trial.set_user_attr("interrupted", True)
            raise

    def judged(trial):
        try:
            outcome, verdict = runner.evaluate(trial.number, suggest(trial, runner.start, span))
        except OutOfBounds as error:
            outcome, verdict = runner.refused(Outcome(trial.number, False, math.nan, 0), "bounds",
                                              ("bounds", str(error), "", 0.0, error.excess, 0.0), error.excess)
        except TrialFailed as error:
            trial.set_user_attr("failure", str(error))
            trial.set_user_attr("runs", 0)
            raise
        for key, value in (("feasible", outcome.feasible), ("current", outcome.current), ("runs", outcome.runs),
                           ("records", outcome.records), ("halved", {f"{key:g}": value for key, value in outcome.halved.items()}),
                           ("misses", [list(miss) for miss in outcome.misses]), ("failure", outcome.failure),
                           ("folder", outcome.folder), ("saturation", outcome.saturation), ("refused", outcome.refused),
                           ("constraints", [max(verdict.violations.get(key, -math.inf), -1.0) for key in CONSTRAINTS])):
            trial.set_user_attr(key, value)
        if outcome.failure:
            # The sampler is told that a trial whose run failed lies far outside every row, so that it learns to
            # leave the region, while the study's record keeps the trial as failed with its reason.
            trial.set_user_attr("constraints", [FAILED_VIOLATION] * len(CONSTRAINTS))
            return math.inf
        return outcome.current if math.isfinite(outcome.current) else math.inf

    def count(study_, frozen):
        # A stop between trials must not name the trial that has just finished as the one to run again.
        running.clear()
        finished.append(outcome_of(frozen))
        if bar:
            bar.show(len(finished), best(finished), runner.runs)

    left = trials - len(finished)
    if bar:
        bar.show(len(finished), best(finished), runner.runs)
    try:
        if left > 0:
            study.optimize(objective, n_trials=left, catch=(TrialFailed,), callbacks=[count])
    except KeyboardInterrupt:
        where = f"in trial {running[0]}" if running else "between trials"
        again = f", which runs trial {running[0]} again with its sizes" if running else ""
        raise Stopped(f"refine ota1: stopped by Ctrl-C {where}, with {len(finished)} of {trials} trials finished; the same "
                      f"command goes on from {study_folder}{again}") from None
    finally:
        if bar:
            bar.end(len(finished))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = max(0.0, cpu.ru_utime + cpu.ru_stime - cpu_before.ru_utime - cpu_before.ru_stime)

    outcomes = finished_trials()
    text = render_candidates(outcomes, sampler_name, seed, len(outcomes), start, span, margins, out, study_folder)
    files.write_all([(out / "candidates.toml", text, "--out")])
    return Result(outcomes, runner.runs, seconds, out / "candidates.toml")


@dataclass
class Result:
    outcomes: list
    runs: int
    seconds: float  # CPU time of the ngspice runs of this call
    candidates: Path


# CANDIDATES

def candidates(outcomes, count=CANDIDATES):
    """The feasible trials with the least worst-corner current, the earlier one first on a tie."""
    return sorted((outcome for outcome in outcomes if outcome.feasible), key=lambda outcome: (outcome.current, outcome.number))[:count]


def _value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def refusals(outcomes, *reasons):
    """The count of trials refused before any run for one of the reasons."""
    return sum(outcome.refused in reasons for outcome in outcomes)


def relative(path, folder):
    """A path as the candidates file gives it, from the folder that holds the file."""
    return os.path.relpath(Path(path).resolve(), Path(folder).resolve())


def render_candidates(outcomes, sampler_name, seed, count, start, span, margins, out, study_folder):
    picked = candidates(outcomes)
    given = f" --margins {margins}" if margins else ""
    lines = [f"# Written by {GENERATOR} --sampler {sampler_name} --seed {seed} --span {span:g}{given}, {count} trials. Do not edit.",
             "# Paths are given from the folder of this file.",
             f"start = {_value(relative(start, out))}", f"trials = {count}",
             f"feasible = {sum(outcome.feasible for outcome in outcomes)}",
             f"headroom_refused = {refusals(outcomes, 'window', 'saturation')}  # no vcm window or short of saturation margin",
             f"bounds_refused = {refusals(outcomes, 'bounds')}  # a branch's ratio outside its bounds",
             f"runs = {sum(outcome.runs for outcome in outcomes)}"]
    for outcome in picked:
        folder = relative(Path(study_folder) / f"trial-{outcome.number:04d}", out)
        lines += ["", "[[candidate]]", f"trial = {outcome.number}", f"current_ua = {_value(outcome.current)}",
                  f"folder = {_value(folder)}", f"sizes = {_value(str(Path(folder) / 'sizes.toml'))}",
                  "halved_ugf_mhz = {" + ", ".join(f'"{dcm:g}" = {_value(value)}' for dcm, value in outcome.halved.items()) + "}",
                  f"halved_folder = {_value(str(Path(folder) / 'halved'))}"]
        if math.isfinite(outcome.saturation):
            lines.append(f"saturation_mv = {_value(outcome.saturation * 1e3)}")
        for row in outcome.records:
            figures = ", ".join(f"{name} = {_value(value)}" for name, value in row["figures"].items())
            lines += ["[[candidate.run]]", f"bench = {_value(row['bench'])}", f"condition = {_value(row['condition'])}",
                      f"view = {_value(row['view'])}", f"dcm = {_value(float(row['dcm']))}", f"figures = {{{figures}}}"]
    return "\n".join(lines) + "\n"
